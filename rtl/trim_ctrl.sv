// ============================================================================
// trim_ctrl.sv    trim search and weight override of one tap
// ============================================================================

`timescale 1ps/1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       test_en,
    input  logic [5:0] w_pin,
    output logic [5:0] w_core,
    output logic [4:0] trim,
    output logic       cmp_req,
    output logic       trim_done
);

    localparam logic [5:0] WEIGHT_TRIM = 6'b011111;

    trim_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .dec       (dec),
        .test_en   (test_en),
        .trim      (trim),
        .cmp_req   (cmp_req),
        .trim_done (trim_done)
    );

    // ------------------------------------------------------------------------
    // Weight override
    // ------------------------------------------------------------------------
    // Combinational from rst_n, so the core starts to settle as soon as the
    // pin rises, and the pins take over without a clock once the trim is
    // done.

    always_comb
        if (!rst_n)         w_core = 6'b000000;
        else if (trim_done) w_core = w_pin;
        else                w_core = WEIGHT_TRIM;

endmodule
