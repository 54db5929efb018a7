// Reset test of the synthesised wake-up sequencer for unknown outputs from unknown flops.
`timescale 1ps / 1ps

// The gate-level netlist on the kit's cell models is the object here: their flops clear
// while RESET_B is low. The RTL clears on a falling clear_n alone, so RTL flops that start
// at x with enable at 0 see no falling edge and keep x after reset.
module reset_tb;

    localparam time CLOCK_PERIOD = 2500;
    localparam int  WAKE_CYCLES  = 10;
    localparam int  PRINT_LIMIT  = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    // enable holds its first level from before time 0, as from a tied pin
    logic [2:0] enable = 3'b10x;
    logic [2:0] iref_ok = 3'b0x1;
    wire  [2:0] bias_en;
    wire  [2:0] fast_charge;
    wire  [2:0] ready;

    // Each copy starts from its own unknown flops and takes the enable levels in another order.
    for (genvar copy = 0; copy < 3; copy++) begin : copies
        wake_sequencer dut (
            .clk(clk),
            .rst_n(rst_n),
            .enable(enable[copy]),
            .iref_ok(iref_ok[copy]),
            .bias_en(bias_en[copy]),
            .fast_charge(fast_charge[copy]),
            .ready(ready[copy])
        );
    end

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int         unknown_outputs = 0;
    int         samples = 0;
    logic [2:0] levels = 3'b10x;

    task automatic sample(input string when);
        samples++;
        for (int copy = 0; copy < 3; copy++) begin
            if ($isunknown(bias_en[copy]) || $isunknown(fast_charge[copy]) || $isunknown(ready[copy])) begin
                unknown_outputs += $isunknown(bias_en[copy]) + $isunknown(fast_charge[copy])
                                   + $isunknown(ready[copy]);
                if (unknown_outputs <= PRINT_LIMIT)
                    $display("UNKNOWN copy %0d at %0t ps, %s: bias_en %b fast_charge %b ready %b",
                             copy, $time, when, bias_en[copy], fast_charge[copy], ready[copy]);
            end
        end
    endtask

    initial begin
        #(2 * CLOCK_PERIOD + 300);

        for (int round = 0; round < 3; round++) begin
            // RESET WITH ENABLE AT 0, 1 OR X
            // iref_ok takes the levels in yet another order
            for (int copy = 0; copy < 3; copy++) begin
                enable[copy]  = levels[(copy + round) % 3];
                iref_ok[copy] = levels[(copy + round + 1) % 3];
            end
            rst_n = 1'b0;
            #(2 * CLOCK_PERIOD);
            sample("in reset");
            enable  = 3'b000;
            iref_ok = 3'b000;
            #(CLOCK_PERIOD / 2);
            rst_n = 1'b1;
            #(CLOCK_PERIOD / 2);
            sample("after reset");

            // WAKE-UP
            // enable rises in the high phase of clk in one round, in the low phase in others.
            // iref_ok comes with enable in one copy, three cycles later in another and not at
            // all in the third.
            #(round * 900);
            enable = 3'b111;
            iref_ok[round] = 1'b1;
            fork
                begin
                    #(3 * CLOCK_PERIOD + 300);
                    iref_ok[(round + 1) % 3] = 1'b1;
                end
            join_none
            repeat (WAKE_CYCLES) begin
                @(posedge clk);
                #1;
                sample("after a rising clock edge");
                @(negedge clk);
                #1;
                sample("after a falling clock edge");
            end
            enable  = 3'b000;
            iref_ok = 3'b000;
            #(CLOCK_PERIOD);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
