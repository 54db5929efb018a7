// Stand-in of the analog macro that says when 4f0 has settled after a wake-up.
`timescale 1ps / 1ps

module macro_standin #(
    parameter time T_SETTLE     = 11010,
    parameter time T_CHARGE_MIN = 10000
) (
    input  logic bias_en,
    input  logic fast_charge,
    output logic settled
);

    int unsigned episode = 0;
    time         charge_total;
    time         charge_start;

    initial settled = 1'b0;

    // BIAS EPISODES
    always @(posedge bias_en) begin
        episode++;
        charge_total = 0;
        charge_start = $time;
        fork
            settle(episode);
        join_none
    end

    always @(negedge bias_en) begin
        episode++;
        settled = 1'b0;
    end

    // FAST CHARGE TIME
    always @(posedge fast_charge)
        charge_start = $time;

    always @(negedge fast_charge)
        if (bias_en)
            charge_total += $time - charge_start;

    // Settles T_SETTLE after bias_en rises, or later if fast charge is still short of
    // T_CHARGE_MIN then; with fast charge over and short, not before bias_en falls.
    task automatic settle(input int unsigned id);
        time charged;
        #(T_SETTLE);
        while (id == episode) begin
            charged = charge_total + (fast_charge ? $time - charge_start : 0);
            if (charged >= T_CHARGE_MIN) begin
                settled = 1'b1;
                return;
            end
            if (fast_charge)
                #(T_CHARGE_MIN - charged);
            else
                @(fast_charge or episode);
        end
    endtask

endmodule
