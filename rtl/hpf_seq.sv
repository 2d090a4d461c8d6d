// ============================================================================
// hpf_seq.sv  Wake-up sequencer with gated settle counter
// ============================================================================

`timescale 1ns / 1ps

module hpf_seq #(
    parameter int SETTLE_CYCLES = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic pd,
    output logic hold,
    output logic ready
);

    localparam int COUNT_BITS = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(SETTLE_CYCLES - 1);

    logic                  clear_n;
    logic                  gated_clk;
    logic [1:0]            wake_sync;
    logic                  awake;
    logic [COUNT_BITS-1:0] count;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // WAKE enables the gate until READY. A count can only run while WAKE is
    // high, because WAKE low clears it, so every flop below is unclocked in
    // power-down and once awake, and only the gate's own clock pin toggles
    // where the filter is working. READY low opens the gate again only
    // after WAKE low has cleared it.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (wake & ~ready),
        .CLK  (clk),
        .GCLK (gated_clk)
    );

    // ------------------------------------------------------------------------
    // Wake synchroniser
    // ------------------------------------------------------------------------

    // The synchroniser sits behind the gate. It is held clear while WAKE is
    // low, so it needs no clock there, and the gate opens on WAKE itself.
    // WAKE reaches the gate's latch asynchronously, so a short first GCLK
    // pulse can occur. Only the first stage can go metastable on it, because
    // its D is tied high and every later flop sees D equal to Q or is in reset.
    assign clear_n = rst_n & wake;

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            wake_sync <= 2'b00;
        end else begin
            wake_sync <= {wake_sync[0], 1'b1};
        end
    end

    assign awake = wake_sync[1];

    // ------------------------------------------------------------------------
    // Settle counter
    // ------------------------------------------------------------------------

    // The synchronised wake is also the counter's reset, so the count and
    // READY are cleared at once by WAKE low and released on a clock edge.
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (count == LAST_COUNT) begin
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign pd   = ~awake;
    assign hold = ~ready;

endmodule
