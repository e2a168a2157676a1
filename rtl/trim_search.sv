// ============================================================================
// trim_search.sv    start-up offset trim search
// ============================================================================

// ngspice d_cosim steps Icarus in ticks of this time scale. Without one,
// Icarus falls back to 1 s and the co-simulation stalls.
`timescale 1ps/1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       test_en,
    output logic [4:0] trim,
    output logic       cmp_req,
    output logic       trim_done
);

    localparam logic [4:0] TRIM_MID = 5'b10000;

    logic [1:0] release_sync;
    logic [1:0] settle;
    logic [4:0] trial;
    logic       running;
    logic       settled;

    assign running = release_sync[1];
    assign settled = &settle;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    // Every flop is cleared by the pin itself. Until the synchroniser has
    // released, the other flops load their reset values, so a recovery
    // violation on rst_n can only disturb release_sync[0].

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    // ------------------------------------------------------------------------
    // Settle count
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                   settle <= 2'd0;
        else if (running && !settled) settle <= settle + 2'd1;

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------
    // The MSB trial equals the reset code, so the first decision is taken on
    // the edge after the settle count ends.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trial     <= TRIM_MID;
            trim      <= TRIM_MID;
            trim_done <= 1'b0;
        end else if (settled && !trim_done) begin
            trim      <= (dec ? trim : trim & ~trial) | (trial >> 1);
            trial     <= trial >> 1;
            trim_done <= trial[0];
        end

    // ------------------------------------------------------------------------
    // Comparator enable
    // ------------------------------------------------------------------------
    // It follows rst_n directly rather than the synchroniser, so the
    // comparator is requested as soon as the pin rises.

    assign cmp_req = rst_n & (trim_done ? test_en : 1'b1);

endmodule
