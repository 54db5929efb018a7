// Self-checking bench of the wake-up sequencer with a stand-in of the analog macro.
`timescale 1ps / 1ps

module wake_sequencer_tb #(
    // T_SETTLE: latest 4f0 settling in the transistor wake-up runs of the whole macro,
    // 11.006 ns at the slow corner, the latest of the four corners of the wake-up bench.
    // T_CHARGE_MIN: the sequencer's shortest fast charge, 10.0 ns; the shortest in those
    // runs was 10.17 ns (enable 0.05 ns before a rising clock edge, at slow).
    // T_CHARGE_FLAG_MIN: the sequencer's shortest fast charge after iref_ok rises, 7.5 ns,
    // with the flag just before the edge that samples it. The wake-up runs with a late
    // reference are what show that the macro settles with it.
    parameter time T_SETTLE          = 11010,
    parameter time T_CHARGE_MIN      = 10000,
    parameter time T_CHARGE_FLAG_MIN = 7500,
    parameter int  EPISODES          = 2400,
    parameter int  SEED              = 1222
);

    // BUDGETS
    localparam time CLOCK_PERIOD  = 2500;
    localparam time T_ASYNC       = 1;
    localparam time T_RELEASE     = 7500;
    localparam time T_OFF         = 2500;
    localparam time T_READY       = 22500;
    localparam time T_FLAG_READY  = 20000;
    localparam time NEVER         = '1;
    localparam int  PRINT_LIMIT   = 10;

    // The synchronizer releases on the second gated edge, or on the first later one
    // with iref_ok up before it. The counter counts from the next edge, and
    // charge_done is set CHARGE_CYCLES edges after that first counting edge.
    localparam int  CHARGE_CYCLES = 2;
    localparam int  RELEASE_EDGE  = 2;
    localparam int  CHARGE_EDGE   = RELEASE_EDGE + 1 + CHARGE_CYCLES;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic iref_ok = 1'b0;
    logic bias_en;
    logic fast_charge;
    logic ready;
    logic settled;

    wake_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .iref_ok(iref_ok),
        .bias_en(bias_en),
        .fast_charge(fast_charge),
        .ready(ready)
    );

    macro_standin #(
        .T_SETTLE(T_SETTLE),
        .T_CHARGE_MIN(T_CHARGE_MIN),
        .T_CHARGE_FLAG_MIN(T_CHARGE_FLAG_MIN)
    ) macro (
        .bias_en(bias_en),
        .fast_charge(fast_charge),
        .iref_ok(iref_ok),
        .settled(settled)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // FAILURES
    int failures = 0;
    int check_failures [0:8];

    task automatic fail(input int check, input string reason);
        failures++;
        check_failures[check]++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL check %0d at %0t ps: %s", check, $time, reason);
    endtask

    // COVERAGE COUNTS
    int    charge_ends         = 0;
    int    ready_rises         = 0;
    int    ready_checks        = 0;
    int    short_pulses        = 0;
    int    falls_synchronizing = 0;
    int    falls_charging      = 0;
    int    falls_waiting       = 0;
    int    falls_flag          = 0;
    int    waiting_checks      = 0;
    int    late_releases       = 0;
    int    late_readies        = 0;
    int    flags_before_edge   = 0;
    int    flags_after_edge    = 0;
    int    flag_kinds [0:4];
    int    resets [0:5];
    string state_names [0:5]   = '{"idle", "synchronizing", "waiting for iref_ok", "charging", "waiting",
                                   "ready"};
    string flag_names [0:4]    = '{"with enable", "within a period", "late", "next to a clock edge",
                                   "never"};

    // WAKE-UP MODEL
    // Rising edges of the sequencer's gated clock are counted from each rise of
    // rst_n & enable. A gate that lets a runt through on the wake-up edge gives the
    // first edge there; one that holds the clock high gives none until clk rises.
    logic        awake_seen   = 1'b0;
    logic        gate_seen    = 1'b0;
    int unsigned wake         = 0;
    time         wake_time;
    int          gated_edges  = 0;
    time         edge_time;
    int          release_edge;
    logic        charge_ended;
    time         ready_time;
    time         enable_fall  = 0;
    logic        checking     = 1'b0;
    time         input_change = 0;
    time         flag_time;
    int          flag_edge;

    always @(dut.gated_clk or rst_n or enable) begin
        if ((rst_n && enable) && !awake_seen) begin
            awake_seen   = 1'b1;
            wake++;
            wake_time    = $time;
            gated_edges  = 0;
            release_edge = -1;
            charge_ended = 1'b0;
            flag_time    = iref_ok ? $time : NEVER;
            flag_edge    = -1;
            if (checking)
                fork
                    check_wake(wake);
                    check_ready_time(wake);
                join_none
        end else if (!(rst_n && enable) && awake_seen) begin
            awake_seen = 1'b0;
            wake++;
        end
        if (dut.gated_clk === 1'b1 && gate_seen !== 1'b1 && awake_seen) begin
            gated_edges++;
            edge_time = $time;
            if (gated_edges >= RELEASE_EDGE && flag_edge < 0 && iref_ok === 1'b1)
                flag_edge = gated_edges;
            if (checking && flag_edge < 0)
                fork
                    check_flag_wait(wake);
                join_none
        end
        gate_seen = dut.gated_clk;
    end

    always @(iref_ok)
        if (awake_seen && flag_edge < 0)
            flag_time = iref_ok ? $time : NEVER;

    // CHECK 1: BIAS AND FAST CHARGE RISE WITH ENABLE
    task automatic check_wake(input int unsigned id);
        #(T_ASYNC);
        if (input_change != $time && id == wake && !(bias_en === 1'b1 && fast_charge === 1'b1))
            fail(1, $sformatf("bias_en %b fast_charge %b %0d ps after wake-up", bias_en, fast_charge, T_ASYNC));
    endtask

    // LEVEL CHECKS
    always @(rst_n or enable or bias_en or fast_charge or ready)
        if (checking)
            fork
                check_levels();
            join_none

    // An input that changes in the same step is left to the check it starts.
    task automatic check_levels();
        #(T_ASYNC);
        if (input_change == $time)
            return;
        if ((^{bias_en, fast_charge, ready}) === 1'bx)
            fail(6, $sformatf("unknown output: bias_en %b fast_charge %b ready %b", bias_en, fast_charge, ready));
        if (fast_charge && !bias_en)
            fail(1, "fast_charge high without bias_en");
        if (bias_en && !(rst_n && enable))
            if (!rst_n || $time - enable_fall >= T_OFF)
                fail(rst_n ? 5 : 6, "bias_en high while asleep");
        if (ready && !bias_en)
            fail(4, "ready high without bias_en");
        if (!rst_n && (bias_en || fast_charge || ready))
            fail(6, $sformatf("reset low, bias_en %b fast_charge %b ready %b", bias_en, fast_charge, ready));
    endtask

    // CHECK 2: SYNCHRONISER RELEASE AND END OF FAST CHARGE
    always @(posedge dut.released) begin
        if (rst_n && enable) begin
            release_edge = gated_edges;
            if (flag_edge > RELEASE_EDGE)
                late_releases++;
            if (flag_edge < 0)
                fail(8, $sformatf("synchronizer released on gated edge %0d before iref_ok was seen", gated_edges));
            else if (gated_edges != flag_edge || edge_time != $time)
                fail(2, $sformatf("synchronizer released on gated edge %0d, iref_ok seen on edge %0d",
                                  gated_edges, flag_edge));
            else if ($time - (flag_time > wake_time ? flag_time : wake_time) > T_RELEASE)
                fail(2, $sformatf("synchronizer released %0d ps after wake-up", $time - wake_time));
        end
    end

    always @(negedge fast_charge) begin
        if (rst_n && enable) begin
            charge_ended = 1'b1;
            charge_ends++;
            if (flag_edge < 0)
                fail(8, "fast_charge fell before iref_ok was seen");
            else if (release_edge < 0)
                fail(2, "fast_charge fell before the synchronizer released");
            else if (gated_edges - release_edge != CHARGE_EDGE - RELEASE_EDGE || edge_time != $time)
                fail(2, $sformatf("fast_charge fell %0d gated edges after release, not on edge %0d",
                                  gated_edges - release_edge, CHARGE_EDGE - RELEASE_EDGE));
        end
    end

    // CHECK 3: READY AFTER FAST CHARGE AND SETTLING
    always @(posedge ready) begin
        ready_rises++;
        ready_time = $time;
        if (fast_charge || !charge_ended)
            fail(3, "ready rose before fast_charge fell");
        if (!settled)
            fail(3, $sformatf("ready rose %0d ps after wake-up, macro not settled", $time - wake_time));
        if (rst_n && enable && flag_edge < 0)
            fail(8, "ready rose before iref_ok was seen");
    end

    // CHECK 5: ENABLE FALLING
    always @(negedge enable) begin
        enable_fall = $time;
        if (rst_n) begin
            if (!dut.sync[1])
                falls_synchronizing++;
            else if (!dut.released)
                falls_flag++;
            else if (fast_charge)
                falls_charging++;
            else if (!ready)
                falls_waiting++;
        end
        fork
            check_enable_fall(enable_fall);
        join_none
    end

    task automatic check_enable_fall(input time fall);
        #(T_OFF);
        if (input_change != $time && !enable && enable_fall == fall && (bias_en || fast_charge || ready))
            fail(5, $sformatf("bias_en %b fast_charge %b ready %b %0d ps after enable fell",
                              bias_en, fast_charge, ready, T_OFF));
    endtask

    // CHECK 7: READY IN TIME
    // T_READY after wake-up, or T_FLAG_READY after a later iref_ok
    task automatic check_ready_time(input int unsigned id);
        time deadline;
        #(T_READY + T_ASYNC);
        wait (id != wake || flag_edge >= 0);
        if (id != wake)
            return;
        deadline = wake_time + T_READY;
        if (flag_time + T_FLAG_READY > deadline)
            deadline = flag_time + T_FLAG_READY;
        if (deadline + T_ASYNC > $time)
            #(deadline + T_ASYNC - $time);
        if (input_change != $time && id == wake) begin
            ready_checks++;
            if (flag_edge > RELEASE_EDGE)
                late_readies++;
            if (ready !== 1'b1 || ready_time > deadline)
                fail(7, $sformatf("no ready %0d ps after wake-up, %0d ps after iref_ok", $time - wake_time,
                                  $time - flag_time));
        end
    endtask

    // CHECK 8: FAST CHARGE AND READY WAIT FOR IREF_OK
    task automatic check_flag_wait(input int unsigned id);
        #(T_ASYNC);
        if (input_change == $time || id != wake || flag_edge >= 0)
            return;
        waiting_checks++;
        if (!(bias_en === 1'b1 && fast_charge === 1'b1 && ready === 1'b0 && dut.released === 1'b0))
            fail(8, $sformatf("bias_en %b fast_charge %b ready %b without iref_ok", bias_en, fast_charge, ready));
    endtask

    // COVERAGE
    task automatic count_coverage(input string what, input int count);
        $display("  %-34s %0d", what, count);
        if (count == 0) begin
            failures++;
            check_failures[0]++;
            $display("FAIL coverage: no %s", what);
        end
    endtask

    // STIMULUS
    function automatic time pick(input time low, input time high);
        return $urandom_range(int'(high), int'(low));
    endfunction

    function automatic time high_length();
        int unsigned kind = $urandom_range(99, 0);
        if (kind < 20)
            return pick(100, 1200);    // shorter than any synchronizer release
        if (kind < 35)
            return pick(1200, 3800);
        if (kind < 55)
            return pick(3800, 11300);
        if (kind < 65)
            return pick(11300, 22500);
        if (kind < 90)
            return pick(22500, 40000);
        return pick(100, 40000);
    endfunction

    function automatic time low_length();
        if ($urandom_range(99, 0) < 30)
            return pick(100, 2500);
        return pick(100, 40000);
    endfunction

    // REFERENCE FLAG
    // iref_ok follows bias_en: it rises once the reference of the enable episode is back,
    // or soon after bias_en when it already is, and falls soon after bias_en. A power-down
    // shorter than its fall leaves it up. It never changes on a rising clock edge.
    time         flag_target = NEVER;
    int unsigned flag_id     = 0;

    always @(posedge bias_en) begin
        flag_id++;
        fork
            flag_rise(flag_id);
        join_none
    end

    always @(negedge bias_en) begin
        flag_id++;
        fork
            flag_fall(flag_id);
        join_none
    end

    function automatic time off_edge(input time at);
        return (at % CLOCK_PERIOD == CLOCK_PERIOD / 2) ? at + 1 : at;
    endfunction

    task automatic flag_rise(input int unsigned id);
        time at;
        time phase;
        if (iref_ok || flag_target == NEVER)
            return;
        at = off_edge(flag_target >= $time ? flag_target : $time + pick(0, 2400));
        #(at - $time);
        if (id != flag_id || !bias_en)
            return;
        phase = (at + CLOCK_PERIOD / 2) % CLOCK_PERIOD;
        if (phase >= CLOCK_PERIOD - 10)
            flags_before_edge++;
        else if (phase <= 10)
            flags_after_edge++;
        iref_ok = 1'b1;
    endtask

    task automatic flag_fall(input int unsigned id);
        #(pick(0, 1500));
        if (id == flag_id)
            iref_ok = 1'b0;
    endtask

    // the reference's delay from enable for one episode, NEVER if it stays away
    task automatic draw_flag(input time wake_at, output time delay, output int kind);
        int unsigned draw = $urandom_range(99, 0);
        time         edge_at;
        time         offsets [0:5] = '{1, 2, 10, -1, -2, -10};
        if (draw < 10) begin
            kind  = 0;
            delay = 0;
        end else if (draw < 45) begin
            kind  = 1;
            delay = pick(1, 2400);
        end else if (draw < 70) begin
            kind = 2;
            case ($urandom_range(3, 0))
                0: delay = pick(15000, 17500);
                1: delay = pick(30000, 32500);
                2: delay = pick(100000, 102500);
                default: delay = pick(2500, 40000);
            endcase
        end else if (draw < 85) begin
            kind    = 3;
            edge_at = wake_at + pick(2500, 40000);
            edge_at = edge_at - (edge_at + CLOCK_PERIOD / 2) % CLOCK_PERIOD + CLOCK_PERIOD;
            delay   = edge_at + offsets[$urandom_range(5, 0)] - wake_at;
        end else begin
            kind  = 4;
            delay = NEVER;
        end
    endtask

    task automatic set_inputs(input logic reset_level, input logic enable_level);
        input_change = $time;
        rst_n        = reset_level;
        enable       = enable_level;
    endtask

    task automatic pulse_reset(input time offset, input time width);
        int state;
        #(offset);
        if (!rst_n)
            return;
        if (!enable)
            state = 0;
        else if (!dut.sync[1])
            state = 1;
        else if (!dut.released)
            state = 2;
        else if (fast_charge)
            state = 3;
        else if (!ready)
            state = 4;
        else
            state = 5;
        resets[state]++;
        set_inputs(1'b0, enable);
        #(width);
        set_inputs(1'b1, enable);
    endtask

    int  seed;
    time low;
    time high;
    time delay;
    int  kind;

    initial begin
        seed = SEED;
        void'($urandom(seed));
        foreach (resets[state])
            resets[state] = 0;
        foreach (flag_kinds[kind])
            flag_kinds[kind] = 0;
        foreach (check_failures[check])
            check_failures[check] = 0;

        // The RTL's flops clear on a falling clear_n alone, so the bench begins with one.
        rst_n  = 1'b1;
        enable = 1'b1;
        #(T_ASYNC);
        rst_n  = 1'b0;
        enable = 1'b0;
        #(2 * CLOCK_PERIOD);
        rst_n    = 1'b1;
        checking = 1'b1;

        for (int episode = 0; episode < EPISODES; episode++) begin
            low  = low_length();
            high = high_length();
            draw_flag($time + low, delay, kind);
            flag_kinds[kind]++;
            if (kind == 4 && $urandom_range(99, 0) < 50)
                high = pick(40000, 120000);
            else if ((kind == 2 || kind == 3) && $urandom_range(99, 0) < 80)
                high += delay;
            if (high <= 1200)
                short_pulses++;
            if ($urandom_range(99, 0) < 40)
                fork
                    pulse_reset(pick(0, low + high), pick(100, 8000));
                join_none
            #(low);
            flag_target = (delay == NEVER) ? NEVER : $time + delay;
            set_inputs(rst_n, 1'b1);
            #(high);
            set_inputs(rst_n, 1'b0);
        end
        #(T_READY + 10000);

        // REPORT
        $display("coverage");
        count_coverage("enable episodes", EPISODES);
        count_coverage("short pulses", short_pulses);
        count_coverage("falls while synchronizing", falls_synchronizing);
        count_coverage("falls while waiting for iref_ok", falls_flag);
        count_coverage("falls during fast charge", falls_charging);
        count_coverage("falls while waiting", falls_waiting);
        count_coverage("ends of fast charge", charge_ends);
        count_coverage("ready rises", ready_rises);
        count_coverage("ready time checks", ready_checks);
        count_coverage("releases on a late iref_ok", late_releases);
        count_coverage("ready time checks after a late iref_ok", late_readies);
        count_coverage("clock edges before iref_ok was seen", waiting_checks);
        count_coverage("iref_ok just before a clock edge", flags_before_edge);
        count_coverage("iref_ok just after a clock edge", flags_after_edge);
        foreach (flag_kinds[kind])
            count_coverage({"episodes with iref_ok ", flag_names[kind]}, flag_kinds[kind]);
        foreach (resets[state])
            count_coverage({"resets while ", state_names[state]}, resets[state]);
        $display("failures by check");
        for (int check = 1; check <= 8; check++)
            $display("  check %0d: %0d", check, check_failures[check]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
