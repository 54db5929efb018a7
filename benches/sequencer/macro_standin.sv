// Stand-in of the analog macro that says when 4f0 has settled after a wake-up.
`timescale 1ps / 1ps

module macro_standin #(
    parameter time T_SETTLE          = 11010,
    parameter time T_CHARGE_MIN      = 10000,
    parameter time T_CHARGE_FLAG_MIN = 7500
) (
    input  logic bias_en,
    input  logic fast_charge,
    input  logic iref_ok,
    output logic settled
);

    localparam time NEVER = '1;

    int unsigned episode        = 0;
    time         reference_time = NEVER;
    time         charge_total   = 0;
    time         charge_flag    = 0;
    time         last_change    = 0;
    logic        charging       = 1'b0;
    logic        flag_charging  = 1'b0;
    event        changed;

    initial settled = 1'b0;

    // FAST CHARGE TIME
    // Counted in all and while the flag is up, since the bias generator passes fast
    // charge on only while the reference is present.
    function automatic time charge_running();
        return charging ? $time - last_change : 0;
    endfunction

    function automatic time flag_charge_running();
        return flag_charging ? $time - last_change : 0;
    endfunction

    always @(bias_en or fast_charge or iref_ok) begin
        charge_total += charge_running();
        charge_flag  += flag_charge_running();
        last_change   = $time;
        charging      = bias_en && fast_charge;
        flag_charging = bias_en && fast_charge && iref_ok;
        if (bias_en && iref_ok && reference_time == NEVER)
            reference_time = $time;
        -> changed;
    end

    // BIAS EPISODES
    always @(posedge bias_en) begin
        episode++;
        charge_total   = 0;
        charge_flag    = 0;
        fork
            settle(episode);
        join_none
    end

    always @(negedge bias_en) begin
        episode++;
        settled        = 1'b0;
        reference_time = NEVER;
    end

    // Settles T_SETTLE after both bias_en and the reference have arrived, once fast charge
    // has lasted T_CHARGE_MIN in all and T_CHARGE_FLAG_MIN with the reference present; with
    // fast charge over and short, not before bias_en falls.
    task automatic settle(input int unsigned id);
        time wait_time;
        time charged;
        while (id == episode) begin
            if (reference_time == NEVER) begin
                @(changed);
                continue;
            end
            wait_time = 0;
            if (reference_time + T_SETTLE > $time)
                wait_time = reference_time + T_SETTLE - $time;
            charged = charge_total + charge_running();
            if (charged < T_CHARGE_MIN) begin
                if (!(bias_en && fast_charge)) begin
                    @(changed);
                    continue;
                end
                if (T_CHARGE_MIN - charged > wait_time)
                    wait_time = T_CHARGE_MIN - charged;
            end
            charged = charge_flag + flag_charge_running();
            if (charged < T_CHARGE_FLAG_MIN) begin
                if (!(bias_en && fast_charge && iref_ok)) begin
                    @(changed);
                    continue;
                end
                if (T_CHARGE_FLAG_MIN - charged > wait_time)
                    wait_time = T_CHARGE_FLAG_MIN - charged;
            end
            if (wait_time == 0) begin
                settled = 1'b1;
                return;
            end
            #(wait_time);
        end
    endtask

endmodule
