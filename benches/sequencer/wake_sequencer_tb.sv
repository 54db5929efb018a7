// Self-checking bench of the wake-up sequencer with a stand-in of the analog macro.
`timescale 1ps / 1ps

module wake_sequencer_tb #(
    // T_SETTLE: latest 4f0 settling in the transistor wake-up runs of the whole macro,
    // 11.006 ns at the slow corner, the latest of the four corners of the wake-up bench.
    // T_CHARGE_MIN: the sequencer's shortest fast charge, 10.0 ns; the shortest in those
    // runs was 10.17 ns (enable 0.05 ns before a rising clock edge, at slow).
    parameter time T_SETTLE     = 11010,
    parameter time T_CHARGE_MIN = 10000,
    parameter int  EPISODES     = 2400,
    parameter int  SEED         = 1222
);

    // BUDGETS
    localparam time CLOCK_PERIOD  = 2500;
    localparam time T_ASYNC       = 1;
    localparam time T_RELEASE     = 7500;
    localparam time T_OFF         = 2500;
    localparam time T_READY       = 22500;
    localparam int  PRINT_LIMIT   = 10;

    // The synchronizer releases on the second gated edge, the counter counts from the
    // next one, and charge_done is set CHARGE_CYCLES edges after that first
    // counting edge.
    localparam int  CHARGE_CYCLES = 2;
    localparam int  RELEASE_EDGE  = 2;
    localparam int  CHARGE_EDGE   = RELEASE_EDGE + 1 + CHARGE_CYCLES;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic bias_en;
    logic fast_charge;
    logic ready;
    logic settled;

    wake_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .bias_en(bias_en),
        .fast_charge(fast_charge),
        .ready(ready)
    );

    macro_standin #(
        .T_SETTLE(T_SETTLE),
        .T_CHARGE_MIN(T_CHARGE_MIN)
    ) macro (
        .bias_en(bias_en),
        .fast_charge(fast_charge),
        .settled(settled)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // FAILURES
    int failures = 0;
    int check_failures [0:7];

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
    int    resets [0:4];
    string state_names [0:4]   = '{"idle", "synchronizing", "charging", "waiting", "ready"};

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

    always @(dut.gated_clk or rst_n or enable) begin
        if ((rst_n && enable) && !awake_seen) begin
            awake_seen   = 1'b1;
            wake++;
            wake_time    = $time;
            gated_edges  = 0;
            release_edge = -1;
            charge_ended = 1'b0;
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
        end
        gate_seen = dut.gated_clk;
    end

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
            if (gated_edges != RELEASE_EDGE || edge_time != $time)
                fail(2, $sformatf("synchronizer released on gated edge %0d", gated_edges));
            if ($time - wake_time > T_RELEASE)
                fail(2, $sformatf("synchronizer released %0d ps after wake-up", $time - wake_time));
        end
    end

    always @(negedge fast_charge) begin
        if (rst_n && enable) begin
            charge_ended = 1'b1;
            charge_ends++;
            if (release_edge < 0)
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
    end

    // CHECK 5: ENABLE FALLING
    always @(negedge enable) begin
        enable_fall = $time;
        if (rst_n) begin
            if (!dut.released)
                falls_synchronizing++;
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
    task automatic check_ready_time(input int unsigned id);
        #(T_READY + T_ASYNC);
        if (input_change != $time && id == wake) begin
            ready_checks++;
            if (ready !== 1'b1 || ready_time - wake_time > T_READY)
                fail(7, $sformatf("no ready %0d ps after wake-up", T_READY));
        end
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
        else if (!dut.released)
            state = 1;
        else if (fast_charge)
            state = 2;
        else if (!ready)
            state = 3;
        else
            state = 4;
        resets[state]++;
        set_inputs(1'b0, enable);
        #(width);
        set_inputs(1'b1, enable);
    endtask

    int  seed;
    time low;
    time high;

    initial begin
        seed = SEED;
        void'($urandom(seed));
        foreach (resets[state])
            resets[state] = 0;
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
            if (high <= 1200)
                short_pulses++;
            if ($urandom_range(99, 0) < 40)
                fork
                    pulse_reset(pick(0, low + high), pick(100, 8000));
                join_none
            #(low);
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
        count_coverage("falls during fast charge", falls_charging);
        count_coverage("falls while waiting", falls_waiting);
        count_coverage("ends of fast charge", charge_ends);
        count_coverage("ready rises", ready_rises);
        count_coverage("ready time checks", ready_checks);
        foreach (resets[state])
            count_coverage({"resets while ", state_names[state]}, resets[state]);
        $display("failures by check");
        for (int check = 1; check <= 7; check++)
            $display("  check %0d: %0d", check, check_failures[check]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
