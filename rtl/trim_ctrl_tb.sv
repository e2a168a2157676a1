// ============================================================================
// trim_ctrl_tb.sv    self-checking bench for trim_ctrl
// ============================================================================

`timescale 1ns/1ps

module trim_ctrl_tb;

    localparam logic [5:0] WEIGHT_TRIM    = 6'b011111;
    localparam logic [4:0] TRIM_MID       = 5'b10000;
    localparam int         DONE_EDGE      = 10;
    localparam int         FIRST_DECISION = DONE_EDGE - 4;
    localparam int         SETTLE_PERIODS = 4;
    localparam int         HALF_RANGE     = 62;
    localparam int         STEP           = 4;
    localparam int         SWEEP_LIMIT    = 80;
    localparam realtime    WATCHDOG       = 1.0e6;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       dec;
    logic       test_en = 1'b0;
    logic [5:0] w_pin   = 6'b000000;
    logic [5:0] w_core;
    logic [4:0] trim;
    logic       cmp_req;
    logic       trim_done;

    trim_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .dec       (dec),
        .test_en   (test_en),
        .w_pin     (w_pin),
        .w_core    (w_core),
        .trim      (trim),
        .cmp_req   (cmp_req),
        .trim_done (trim_done)
    );

    // Four taps on one node, sharing DEC
    logic [3:0]  node_rst_n   = 4'b1111;
    logic        node_dec;
    logic        node_test_en = 1'b0;
    logic [23:0] node_w_pin   = '0;
    logic [23:0] node_w_core;
    logic [19:0] node_trim;
    logic [3:0]  node_cmp_req;
    logic [3:0]  node_trim_done;

    trim_ctrl4 node (
        .clk       (clk),
        .rst_n     (node_rst_n),
        .dec       (node_dec),
        .test_en   (node_test_en),
        .w_pin     (node_w_pin),
        .w_core    (node_w_core),
        .trim      (node_trim),
        .cmp_req   (node_cmp_req),
        .trim_done (node_trim_done)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    realtime period   = 10.0;
    bit      clock_on = 1'b0;

    always begin
        #(period / 2.0);
        if (clock_on) clk = ~clk;
    end

    int rising_edges = 0;

    always @(posedge clk) rising_edges++;

    // ------------------------------------------------------------------------
    // Analog loop model
    // ------------------------------------------------------------------------
    // Offsets are in quarter trim steps, referred to SUMP - SUMN with no trim
    // current, so trim code c adds (15.5 - c) steps. The comparator decides on
    // the falling edge and its latch holds the decision while it is isolated.
    // It reads x when the core has seen +31 for less than the settle time.

    int         offset_q     = 0;
    realtime    weight_since = 0.0;
    bit         scripted     = 1'b0;
    logic [4:0] script       = 5'b00000;

    always @(w_core)
        if (w_core === WEIGHT_TRIM) weight_since = $realtime;

    function automatic int difference(int offset, logic [4:0] code);
        return offset + HALF_RANGE - STEP * int'(code);
    endfunction

    // A scripted comparator ignores the offset and answers the script's bit
    // at the trial position, which is the lowest set bit of the code.
    function automatic bit answer(int offset, logic [4:0] code);
        if (scripted) begin
            for (int b = 0; b < 5; b++)
                if (code[b]) return script[b];
            return 1'b0;
        end
        return difference(offset, code) > 0;
    endfunction

    always @(negedge clk)
        if (cmp_req === 1'b1) begin
            if (w_core === WEIGHT_TRIM && !$isunknown(trim)
                    && $realtime - weight_since >= SETTLE_PERIODS * period)
                dec <= answer(offset_q, trim);
            else
                dec <= 1'bx;
        end else if (cmp_req !== 1'b0) begin
            dec <= 1'bx;
        end

    // ------------------------------------------------------------------------
    // Node model
    // ------------------------------------------------------------------------
    // The node adds the taps. A tap at weight 0 dumps all of its current, trim
    // current included, so it adds nothing. Any weight other than 0 or +31
    // is not modelled and gives an unknown decision. The comparator runs
    // while the OR of the requests is high.

    int      tap_offset_q[4];
    realtime tap_weight_since[4];

    for (genvar tap = 0; tap < 4; tap++) begin : node_taps
        always @(node_w_core[6 * tap +: 6])
            if (node_w_core[6 * tap +: 6] === WEIGHT_TRIM) tap_weight_since[tap] = $realtime;
    end

    function automatic logic node_answer();
        int         sum;
        bit         known;
        logic [5:0] weight;
        logic [4:0] code;

        sum   = 0;
        known = 1'b1;
        for (int tap = 0; tap < 4; tap++) begin
            weight = node_w_core[6 * tap +: 6];
            code   = node_trim[5 * tap +: 5];
            if (weight === WEIGHT_TRIM && !$isunknown(code)
                    && $realtime - tap_weight_since[tap] >= SETTLE_PERIODS * period)
                sum += difference(tap_offset_q[tap], code);
            else if (weight !== 6'b000000)
                known = 1'b0;
        end
        return known ? logic'(sum > 0) : 1'bx;
    endfunction

    always @(negedge clk)
        if ((|node_cmp_req) === 1'b1)
            node_dec <= node_answer();
        else if ((|node_cmp_req) !== 1'b0)
            node_dec <= 1'bx;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // Highest code at which SUMP is still above SUMN
    function automatic int expected_code(int offset);
        int code = 0;
        for (int c = 1; c <= 31; c++)
            if (difference(offset, 5'(c)) > 0) code = c;
        return code;
    endfunction

    // Code after a given rising edge, counted from the rise of rst_n
    function automatic logic [4:0] expected_trim(int offset, int edge_count);
        logic [4:0] code = TRIM_MID;
        for (int step = 0; step < 5 && FIRST_DECISION + step <= edge_count; step++) begin
            if (!answer(offset, code)) code[4 - step] = 1'b0;
            if (step < 4) code[3 - step] = 1'b1;
        end
        return code;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures       = 0;
    int reset_unknowns = 0;
    int done_edges[$];
    bit reached[32];
    int final_codes    = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic count_unknowns(input string when);
        logic [64:0] outputs = {w_core, trim, cmp_req, trim_done,
                                node_w_core, node_trim, node_cmp_req, node_trim_done};
        int          unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        if (unknown != 0)
            $display("FAIL at %0.1f ns: %0d unknown output bits %s", $realtime, unknown, when);
        reset_unknowns += unknown;
    endtask

    task automatic check_reset(input string when);
        check(w_core === 6'b000000, $sformatf("w_core %b %s", w_core, when));
        check(trim === TRIM_MID,    $sformatf("trim %b %s", trim, when));
        check(cmp_req === 1'b0,      $sformatf("cmp_req %b %s", cmp_req, when));
        check(trim_done === 1'b0,   $sformatf("trim_done %b %s", trim_done, when));
    endtask

    task automatic check_edge(input int offset, input int edge_count, input string label);
        bit         done = edge_count >= DONE_EDGE;
        logic [4:0] code = expected_trim(offset, edge_count);
        string      where = $sformatf("%s, offset %0d/4, edge %0d", label, offset, edge_count);
        check(trim === code,
              $sformatf("%s: trim %b, expected %b", where, trim, code));
        check(trim_done === done,
              $sformatf("%s: trim_done %b", where, trim_done));
        check(w_core === (done ? w_pin : WEIGHT_TRIM),
              $sformatf("%s: w_core %b with w_pin %b", where, w_core, w_pin));
        check(cmp_req === (done ? test_en : 1'b1),
              $sformatf("%s: cmp_req %b with test_en %b", where, cmp_req, test_en));
    endtask

    task automatic check_result(input int offset, input string label);
        int code     = expected_code(offset);
        int residual = difference(offset, trim);
        if (scripted) begin
            check(trim === script,
                  $sformatf("%s: code %b after the answers %b", label, trim, script));
            return;
        end
        if (!$isunknown(trim)) reached[trim] = 1'b1;
        check(trim === 5'(code),
              $sformatf("%s, offset %0d/4: code %0d, expected %0d", label, offset, trim, code));
        if (offset >= -HALF_RANGE && offset <= HALF_RANGE)
            check(residual >= 0 && residual <= STEP,
                  $sformatf("%s, offset %0d/4: residual %0d/4 steps", label, offset, residual));
        else
            check(trim === (offset > 0 ? 5'd31 : 5'd0),
                  $sformatf("%s, offset %0d/4: code %0d not at the end of the range", label, offset, trim));
    endtask

    // ------------------------------------------------------------------------
    // Short reset pulse
    // ------------------------------------------------------------------------

    task automatic short_pulse(input int offset, input realtime width, input string label);
        int edges_before = rising_edges;

        rst_n = 1'b0;
        #(0.01) check_reset({label, ", short pulse asserted"});
        #(width - 0.02) check_reset({label, ", end of the short pulse"});
        rst_n = 1'b1;
        #(0.01) check_edge(offset, 0, {label, ", short pulse released"});
        check(rising_edges == edges_before,
              $sformatf("%s: the %0.2f ns pulse spans a rising edge", label, width));
    endtask

    // ------------------------------------------------------------------------
    // One start-up trim
    // ------------------------------------------------------------------------
    // rst_n is asserted and released phase ns after a rising edge. A nonzero
    // abort_edge pulls rst_n low again after that edge. A nonzero restart_edge
    // pulls rst_n low for pulse ns, phase ns after that edge and before the
    // next one, and then checks a whole new trim counted from that pulse.
    // pause_edge >= 0 stops the clock after that edge (0 is right after the
    // release) for pause ns. toggle_test_en drives a random test_en on every
    // edge.

    task automatic run_trim(input int      offset,
                            input realtime phase,
                            input int      edges,
                            input int      abort_edge,
                            input int      restart_edge,
                            input realtime pulse,
                            input int      pause_edge,
                            input realtime pause,
                            input bit      toggle_test_en,
                            input bit      show,
                            input string   label);
        int done_edge = 0;
        bit restarted = 1'b0;

        @(posedge clk);
        #(phase) rst_n = 1'b0;
        #(0.01) check_reset({label, ", rst_n asserted"});
        repeat (2) @(posedge clk);
        offset_q = offset;
        #(phase) rst_n = 1'b1;

        for (int edge_count = 0; edge_count <= edges; edge_count++) begin
            if (edge_count > 0) begin
                @(posedge clk);
                #(period / 10.0);
                check_edge(offset, edge_count, label);
                if (trim_done === 1'b1 && done_edge == 0) done_edge = edge_count;
                if (show)
                    $display("  %4d  %5b  %9b  %6b  %6b", edge_count, trim, trim_done, w_core, cmp_req);
            end

            if (edge_count == pause_edge) begin
                logic [4:0] held = trim;
                clock_on = 1'b0;
                for (int i = 0; i < 8; i++) begin
                    w_pin = 6'($urandom);
                    #(pause / 8.0);
                    check(trim === held && trim_done === (edge_count >= DONE_EDGE),
                          $sformatf("%s: trim %b trim_done %b with the clock stopped", label, trim, trim_done));
                    check(w_core === (edge_count >= DONE_EDGE ? w_pin : WEIGHT_TRIM),
                          $sformatf("%s: w_core %b with the clock stopped", label, w_core));
                end
                clock_on = 1'b1;
            end

            if (edge_count == abort_edge && abort_edge > 0) begin
                #(phase / 2.0) rst_n = 1'b0;
                #(0.01) check_reset({label, ", restarted"});
                return;
            end

            if (edge_count == restart_edge && restart_edge > 0 && !restarted) begin
                #(phase - period / 10.0);
                short_pulse(offset, pulse, label);
                restarted  = 1'b1;
                edge_count = 0;
                done_edge  = 0;
            end

            w_pin = 6'($urandom);
            if (toggle_test_en) test_en = 1'($urandom);
        end

        check_result(offset, label);
        check(done_edge == DONE_EDGE,
              $sformatf("%s: trim_done on edge %0d, expected %0d", label, done_edge, DONE_EDGE));
        done_edges.push_back(done_edge);
    endtask

    // ------------------------------------------------------------------------
    // Weight pins and test mode after the trim
    // ------------------------------------------------------------------------

    task automatic check_pass_through(input string label);
        for (int code = 0; code < 64; code++) begin
            w_pin = 6'(code);
            #1;
            check(w_core === w_pin, $sformatf("%s: w_core %b with w_pin %b", label, w_core, w_pin));
        end
        for (int level = 0; level < 4; level++) begin
            test_en = level[0];
            #1;
            check(cmp_req === test_en, $sformatf("%s: cmp_req %b with test_en %b", label, cmp_req, test_en));
        end
    endtask

    // ------------------------------------------------------------------------
    // Taps trimming in turn on one node
    // ------------------------------------------------------------------------
    // Every tap starts in reset and is released when the one before it is
    // done. A tap already trimmed keeps W = 0 and TEST_EN low.

    int         tap_order[4];
    int         turn_of[4];
    logic [4:0] final_code[4];
    int         node_trims = 0;

    task automatic trim_in_turn(input string label);
        int         tap;
        bit         done;
        logic [5:0] weight;
        logic [4:0] code;
        logic       request;
        logic       ready;
        string      where;

        node_rst_n   = 4'b0000;
        node_w_pin   = '0;
        node_test_en = 1'b0;
        repeat (2) @(posedge clk);
        for (int turn = 0; turn < 4; turn++) turn_of[tap_order[turn]] = turn;

        for (int turn = 0; turn < 4; turn++) begin
            tap = tap_order[turn];
            @(posedge clk);
            #(2.0) node_rst_n[tap] = 1'b1;

            for (int edge_count = 1; edge_count <= DONE_EDGE + 2; edge_count++) begin
                @(posedge clk);
                #(period / 10.0);
                done = edge_count >= DONE_EDGE;

                for (int other = 0; other < 4; other++) begin
                    weight  = node_w_core[6 * other +: 6];
                    code    = node_trim[5 * other +: 5];
                    request = node_cmp_req[other];
                    ready   = node_trim_done[other];
                    where   = $sformatf("%s, tap %0d at edge %0d of tap %0d", label, other, edge_count, tap);
                    if (other == tap) begin
                        check(code === expected_trim(tap_offset_q[tap], edge_count) && ready === done,
                              $sformatf("%s: trim %b trim_done %b", where, code, ready));
                        check(weight === (done ? 6'b000000 : WEIGHT_TRIM) && request === !done,
                              $sformatf("%s: w_core %b cmp_req %b", where, weight, request));
                    end else if (turn_of[other] < turn) begin
                        check(code === final_code[other] && ready === 1'b1,
                              $sformatf("%s, trimmed: trim %b trim_done %b", where, code, ready));
                        check(weight === 6'b000000 && request === 1'b0,
                              $sformatf("%s, trimmed: w_core %b cmp_req %b", where, weight, request));
                    end else begin
                        check(code === TRIM_MID && ready === 1'b0 && weight === 6'b000000 && request === 1'b0,
                              $sformatf("%s, in reset: trim %b trim_done %b w_core %b cmp_req %b",
                                        where, code, ready, weight, request));
                    end
                end
            end

            final_code[tap] = node_trim[5 * tap +: 5];
            check(final_code[tap] === 5'(expected_code(tap_offset_q[tap])),
                  $sformatf("%s, tap %0d at offset %0d/4: code %0d, expected %0d", label, tap,
                            tap_offset_q[tap], final_code[tap], expected_code(tap_offset_q[tap])));
            node_trims++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int seed = 20260101;

    initial begin
        void'($urandom(seed));

        // Reset test
        w_pin = 6'b101010;
        #1 rst_n = 1'b0;
        node_rst_n = 4'b0000;
        #1 count_unknowns("after rst_n asserted, before any clock edge");
        check_reset("before any clock edge");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #1 count_unknowns("after three clock edges in reset");
        check_reset("after three clock edges in reset");

        // Cycle timing
        $display("Trim at offset +5.25 steps, 100 MHz, edges counted from the rise of rst_n");
        $display("  edge   trim  trim_done  w_core  cmp_req");
        run_trim(21, 2.0, 12, 0, 0, 0, -1, 0, 1'b0, 1'b1, "timing");

        // Offset sweep, both signs and beyond the range
        for (int offset = -SWEEP_LIMIT; offset <= SWEEP_LIMIT; offset++)
            run_trim(offset, 1.0 + (offset + SWEEP_LIMIT) % 9, 12, 0, 0, 0, -1, 0, 1'b0, 1'b0, "sweep");

        // Restart by rst_n mid-trim
        for (int abort = 1; abort < DONE_EDGE; abort++) begin
            run_trim(-37, 3.0, DONE_EDGE, abort, 0, 0, -1, 0, 1'b0, 1'b0, "aborted");
            run_trim(45, 3.0, 12, 0, 0, 0, -1, 0, 1'b0, 1'b0, "after restart");
        end

        // Restart by a short rst_n pulse, during the trim and after it
        for (int restart = 1; restart <= DONE_EDGE + 2; restart++) begin
            run_trim(-37, 3.0, 12, 0, restart, 3.0, -1, 0, 1'b0, 1'b0, "3 ns pulse");
            run_trim(45, 6.0, 12, 0, restart, 1.0, -1, 0, 1'b0, 1'b0, "1 ns pulse");
            run_trim(21, 1.5, 16, 0, restart, 8.0, -1, 0, 1'b1, 1'b0, "8 ns pulse");
        end

        // Test mode during and after the trim
        for (int offset = -70; offset <= 70; offset += 7)
            run_trim(offset, 4.0, 16, 0, 0, 0, -1, 0, 1'b1, 1'b0, "test_en toggled");
        check_pass_through("clock running");

        // Stopped clock
        run_trim(13, 2.0, 12, 0, 0, 0, 0, 1000.0, 1'b0, 1'b0, "clock stopped at release");
        run_trim(-29, 2.0, 12, 0, 0, 0, 7, 500.0, 1'b0, 1'b0, "clock stopped mid-trim");
        run_trim(50, 2.0, 12, 0, 0, 0, 11, 200.0, 1'b0, 1'b0, "clock stopped after trim");
        @(posedge clk);
        #1 clock_on = 1'b0;
        check_pass_through("clock stopped");
        rst_n = 1'b0;
        #1 check_reset("rst_n asserted with the clock stopped");
        rst_n = 1'b1;
        #100;
        check(w_core === WEIGHT_TRIM && cmp_req === 1'b1 && trim === TRIM_MID && trim_done === 1'b0,
              "released with the clock stopped: weight not held at +31");
        clock_on = 1'b1;

        // Both decision polarities, each answer pattern and its opposite
        scripted = 1'b1;
        for (int pattern = 0; pattern < 32; pattern++) begin
            logic [4:0] code;
            script = 5'(pattern);
            run_trim(0, 2.5, 12, 0, 0, 0, -1, 0, 1'b0, 1'b0, "scripted answers");
            code = trim;
            script = ~5'(pattern);
            run_trim(0, 2.5, 12, 0, 0, 0, -1, 0, 1'b0, 1'b0, "opposite answers");
            check(trim === ~code, $sformatf("opposite answers to %b: code %b after %b", script, trim, code));
        end
        scripted = 1'b0;

        // Every code reached as a final code
        foreach (reached[code]) begin
            check(reached[code], $sformatf("code %0d never reached as a final code", code));
            final_codes += reached[code];
        end

        // Four taps on one node
        tap_offset_q = '{21, -37, 0, 58};
        tap_order    = '{0, 1, 2, 3};
        trim_in_turn("node, taps in order");
        tap_offset_q = '{-5, 44, 13, -60};
        tap_order    = '{3, 1, 0, 2};
        trim_in_turn("node, taps out of order");

        // Maximum clock rate
        period = 5.0;
        for (int offset = -66; offset <= 66; offset += 11)
            run_trim(offset, 0.5 + (offset + 66) % 4, 12, 0, 0, 0, -1, 0, 1'b0, 1'b0, "200 MHz");

        // Summary
        foreach (done_edges[i])
            if (done_edges[i] != DONE_EDGE) $display("trim %0d finished on edge %0d", i, done_edges[i]);
        $display("trims = %0d", done_edges.size());
        $display("node_trims = %0d", node_trims);
        $display("final_codes = %0d", final_codes);
        $display("trim_done_edge = %0d", done_edges[0]);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        // Failed checks end the run normally, because signoff reads no figure
        // from a command that stops with an error.
        if (failures != 0 || reset_unknowns != 0)
            $display("trim_ctrl bench failed");
        $finish;
    end

    initial begin
        #(WATCHDOG);
        failures++;
        $display("failures = %0d", failures);
        $fatal(1, "watchdog: the bench did not finish within %0.0f ns", WATCHDOG);
    end

endmodule
