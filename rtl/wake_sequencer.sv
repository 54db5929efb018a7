// Korwa wake-up sequencer for the quadrupler bias.
`timescale 1ps / 1ps

module wake_sequencer #(
    parameter int CHARGE_CYCLES = 2,  // first counting edge to end of fast charge
    parameter int READY_CYCLES  = 6   // first counting edge to ready
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic iref_ok,      // the bias generator's reference-present flag, on vddd
    output logic bias_en,
    output logic fast_charge,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 2);

    logic                  clear_n;
    logic                  gated_clk;
    logic [1:0]            sync;
    logic                  iref_seen;
    logic                  released;
    logic [COUNT_BITS-1:0] count;
    logic                  charge_done;

    // ASYNCHRONOUS CONTROLS
    // Enable and reset reach the outputs without the clock. Charging starts
    // at once and power-down does not wait for an edge.
    assign clear_n     = rst_n & enable;
    assign bias_en     = clear_n;
    assign fast_charge = clear_n & ~charge_done;

    // CLOCK GATE
    // The clock is held high while enable or reset is low, so wake-up starts
    // on a whole rising edge and no runt reaches the synchronizer. The kit's
    // integrated clock gate still toggles its own clock inverters when gated,
    // about 5.6 uA from vddd at the fast corner, so a plain OR is used.
    sg13g2_or2_1 clock_gate (
        .X(gated_clk),
        .A(clk),
        .B(~clear_n)
    );

    // RESET SYNCHRONIZER
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // REFERENCE FLAG
    // iref_ok is asynchronous. One flop samples it from the edge that releases
    // the synchronizer on, so a flag that is up within a clock period of enable
    // starts the count on the same edge as before, and a later flag holds the
    // count, and with it the end of fast charge and ready. The enable keeps
    // the flop at its cleared value on the first edge, which may come too soon
    // after the clear is lifted. While the count is 0 only count[0] depends on
    // the flop, so a flop still unresolved at the next edge can move the first
    // count by one edge, and no other flop sees it.
    // A flag that falls again after the release does not stop the count.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            iref_seen <= 1'b0;
        else if (sync[0])
            iref_seen <= iref_seen | iref_ok;
    end

    assign released = sync[1] & iref_seen;

    // WAKE-UP COUNTER
    // These flops share the asynchronous clear with the synchronizer but hold
    // their cleared value until it releases, so a recovery violation on the
    // enable edge cannot disturb them.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            count       <= '0;
            charge_done <= 1'b0;
            ready       <= 1'b0;
        end else if (released && !ready) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(CHARGE_CYCLES))
                charge_done <= 1'b1;
            if (count == COUNT_BITS'(READY_CYCLES))
                ready <= 1'b1;
        end
    end

endmodule
