// ============================================================================
// trim_ctrl4.sv    four trim controllers for the four-tap bench
// ============================================================================

// One ngspice process runs one Icarus image, so the bench that trims four
// taps in turn on one node gets all four controllers in this one module.
`timescale 1ps/1ps

module trim_ctrl4 (
    input  logic        clk,
    input  logic [3:0]  rst_n,
    input  logic        dec,
    input  logic        test_en,
    input  logic [23:0] w_pin,
    output logic [23:0] w_core,
    output logic [19:0] trim,
    output logic [3:0]  cmp_req,
    output logic [3:0]  trim_done
);

    for (genvar tap = 0; tap < 4; tap++) begin : taps
        trim_ctrl controller (
            .clk       (clk),
            .rst_n     (rst_n[tap]),
            .dec       (dec),
            .test_en   (test_en),
            .w_pin     (w_pin[6 * tap +: 6]),
            .w_core    (w_core[6 * tap +: 6]),
            .trim      (trim[5 * tap +: 5]),
            .cmp_req   (cmp_req[tap]),
            .trim_done (trim_done[tap])
        );
    end

endmodule
