// ------------------------------------------------------------------------
// rimreg_fsm_tb.sv    calibration FSM against comparator and DAC model
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module rimreg_fsm_tb;

    // ====================================================================
    // Constants
    // ====================================================================

    localparam real PERIOD      = 100.0;
    localparam real DECIDE      = 20.0;
    localparam real LAUNCH      = 30.0;
    localparam int  WAIT_EDGE   = 33;
    localparam int  READY_EDGE  = 39;
    localparam int  SKIP_WAIT   = 15;
    localparam int  SKIP_READY  = 21;
    localparam real FULL_SCALE  = 31.45;
    localparam real TOLERANCE   = 0.5;

    // ====================================================================
    // Clock, stimulus and DUT
    // ====================================================================

    logic       clk       = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n     = 1'b1;
    logic       en        = 1'b0;
    logic       cal_skip  = 1'b0;
    logic       dec       = 1'b0;
    logic       cal;
    logic       eq;
    logic       half;
    logic       soft_start;
    logic       ready;
    logic [5:0] trim;
    logic [5:0] code;

    int         failures = 0;
    real        offset   = 0.0;
    logic [5:0] found;

    // The clock only stops while low, so a restart keeps the phase.
    initial forever begin
        #(PERIOD / 2);
        if (clock_run) clk = ~clk;
    end

    rimreg_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cal_skip (cal_skip),
        .dec      (dec),
        .cal      (cal),
        .eq       (eq),
        .half     (half),
        .soft_start (soft_start),
        .ready    (ready),
        .trim     (trim),
        .code     (code)
    );

    // ====================================================================
    // Comparator and trim DAC model, in LSB
    // ====================================================================

    real dac_value;
    real residual;

    always @* begin
        dac_value = (trim[5] ? 1.0 : -1.0) * (real'(trim[4:0]) + (half ? 0.5 : 0.0));
        residual  = offset - dac_value;
    end

    always @(eq or cal or half)
        if (eq || !cal || half) dec = 1'b0;

    always @(negedge eq) begin
        #(DECIDE);
        if (!eq && cal && !half) dec = (residual > 0.0);
    end

    // ====================================================================
    // Check helpers
    // ====================================================================

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // {cal, eq, half, soft, ready} after edge n of a search
    function automatic logic [4:0] search_controls(input int n);
        if (n <= 2)               return 5'b10000;
        if (n <= 7)               return 5'b11000;
        if (n <= 25)              return {1'b1, (n - 8) % 3 != 2, 3'b000};
        if (n == 26)              return 5'b11100;
        if (n < WAIT_EDGE)        return 5'b00110;
        if (n < READY_EDGE)       return 5'b00100;
        return 5'b00101;
    endfunction

    // {cal, eq, half, soft, ready} after edge n of a skip enable
    function automatic logic [4:0] skip_controls(input int n, input logic half_run);
        if (n <= 2)               return 5'b10000;
        if (n <= 7)               return 5'b11000;
        if (n == 8)               return 5'b11100;
        if (n < SKIP_WAIT)        return {2'b00, half_run, 2'b10};
        if (n < SKIP_READY)       return {2'b00, half_run, 2'b00};
        return {2'b00, half_run, 2'b01};
    endfunction

    task automatic check_idle(input string when);
        check({cal, eq, half, soft_start, ready} === 5'b10000 && trim === 6'd0,
              $sformatf("%s: outputs not idle (cal eq half soft ready = %b, trim = %b)",
                        when, {cal, eq, half, soft_start, ready}, trim));
    endtask

    // Starts a sequence LAUNCH ns after a rising edge by raising en, or by
    // releasing rst_n when en is already high.
    task automatic launch(input bit by_reset);
        @(posedge clk);
        #(LAUNCH);
        if (by_reset) rst_n = 1'b1;
        else          en    = 1'b1;
    endtask

    // Follows a search edge by edge up to one cycle into regulation
    task automatic follow_search(input string name);
        logic [4:0] seen;

        for (int n = 1; n <= READY_EDGE + 1; n++) begin
            @(posedge clk);
            #1;
            seen = {cal, eq, half, soft_start, ready};
            check(seen === search_controls(n),
                  $sformatf("%s: edge %0d, cal eq half soft ready = %b, expected %b",
                            name, n, seen, search_controls(n)));
            if (n <= 10)
                check(trim === 6'd0,
                      $sformatf("%s: edge %0d, trim = %b before the first trial",
                                name, n, trim));
        end
    endtask

    task automatic follow_skip(input string name, input logic [5:0] stored,
                               input logic half_run);
        logic [4:0] seen;
        logic [4:0] expected;

        for (int n = 1; n <= SKIP_READY + 1; n++) begin
            @(posedge clk);
            #1;
            seen     = {cal, eq, half, soft_start, ready};
            expected = skip_controls(n, half_run);
            check(seen === expected,
                  $sformatf("%s: edge %0d, cal eq half soft ready = %b, expected %b",
                            name, n, seen, expected));
            if (n < 8)
                check(trim === 6'd0,
                      $sformatf("%s: edge %0d, trim = %b in settle", name, n, trim));
            else
                check(trim === stored,
                      $sformatf("%s: edge %0d, trim = %b, expected stored %b",
                                name, n, trim, stored));
        end
        check(code === stored,
              $sformatf("%s: code = %b, expected %b", name, code, stored));
    endtask

    task automatic check_result(input string name);
        logic [5:0]  full;
        logic [12:0] levels;

        full   = {offset > 0.0, 5'b11111};
        levels = {trim, code, half};
        check($countbits(levels, 1'bx, 1'bz) == 0,
              $sformatf("%s: unknown trim %b, code %b or half %b", name, trim, code, half));
        check(half === 1'b1, $sformatf("%s: half = %b in regulation", name, half));
        check(code === trim,
              $sformatf("%s: stored code %b differs from trim %b", name, code, trim));
        if ($abs(offset) <= FULL_SCALE)
            check($abs(residual) <= TOLERANCE,
                  $sformatf("%s: offset %.2f, trim %b, residual %.3f LSB",
                            name, offset, trim, residual));
        else
            check(trim === full,
                  $sformatf("%s: offset %.2f, trim %b, expected full scale %b",
                            name, offset, trim, full));
    endtask

    task automatic search(input real value, input string label);
        string name;

        name   = $sformatf("%s at %.2f LSB", label, value);
        offset = value;
        launch(1'b0);
        follow_search(name);
        check_result(name);
        found = trim;
        en = 1'b0;
        #1;
        check_idle({name, " after en fall"});
    endtask

    task automatic skip(input logic [5:0] stored, input logic half_run,
                        input string name);
        cal_skip = 1'b1;
        launch(1'b0);
        follow_skip(name, stored, half_run);
        en = 1'b0;
        cal_skip = 1'b0;
        #1;
        check_idle({name, " after en fall"});
    endtask

    // Stores the +10.3 LSB code, starts a -20.7 LSB search, drops en at the
    // given edge and delay, then checks what a skip enable applies.
    task automatic late_abort(input int edge_count, input real delay,
                              input bit flipped, input string name);
        logic [5:0] old_code;
        logic [5:0] new_code;

        search(10.3, {name, " old search"});
        old_code = found;
        new_code = 6'b010100;

        offset = -20.7;
        launch(1'b0);
        repeat (edge_count) @(posedge clk);
        #(delay);
        en = 1'b0;
        #1;
        check_idle({name, " abort"});

        repeat (3) @(posedge clk);
        skip(flipped ? new_code : old_code, 1'b1, {name, " skip"});
    endtask

    // ====================================================================
    // Sequence
    // ====================================================================

    initial begin
        int searches;

        $timeformat(-9, 1, " ns", 12);

        // Power-on reset
        rst_n = 1'b0;
        #(3 * PERIOD);
        check({cal, ready, code, trim} === {1'b1, 1'b0, 12'd0},
              "power-on reset: cal, ready, code or trim wrong");
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Offset sweep
        searches = 0;
        for (int k = -32; k <= 32; k++) begin
            search(k - 0.05, "sweep");
            search(k + 0.05, "sweep");
            searches += 2;
            if (k < 32) begin
                search(k + 0.45, "sweep");
                search(k + 0.55, "sweep");
                searches += 2;
            end
        end
        $display("sweep: %0d searches", searches);

        // Late aborts
        // Edges count from en rising. The stored code is {1, 01010} and the
        // search in progress would find {0, 10100}. The skip enable that
        // follows each abort must apply:
        //   edge 25 + 50 ns   last decision                  old code
        //   edge 26 + 99 ns   1 ns before the store edge     old code
        //   edge 27           on the store edge              old code
        //   edge 27 + 1 ns    written, select not flipped    old code
        //   edge 27 + 50 ns   first soft cycle               old code
        //   edge 28 + 50 ns   after the select flip          new code
        late_abort(25, 50.0, 1'b0, "abort in last decision");
        late_abort(26, 99.0, 1'b0, "abort 1 ns before store edge");
        late_abort(27,  0.0, 1'b0, "abort on store edge");
        late_abort(27,  1.0, 1'b0, "abort 1 ns after store edge");
        late_abort(27, 50.0, 1'b0, "abort in first soft cycle");
        late_abort(28, 50.0, 1'b1, "abort after select flip");

        // Skip after reset
        @(posedge clk);
        #(LAUNCH);
        rst_n = 1'b0;
        #1;
        check(code === 6'd0, "reset: code not cleared");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        skip(6'd0, 1'b0, "skip after reset");

        // Reset in regulation
        offset = 5.55;
        launch(1'b0);
        follow_search("regulation before reset");
        check_result("regulation before reset");
        repeat (4) @(posedge clk);
        #40;
        rst_n = 1'b0;
        #1;
        check(cal === 1'b1 && ready === 1'b0, "reset in regulation: cal or ready not forced");
        check(code === 6'd0, "reset in regulation: code not cleared");
        check_idle("reset in regulation");
        repeat (3) @(posedge clk);
        offset = -7.45;
        launch(1'b1);
        follow_search("search after reset");
        check_result("search after reset");
        en = 1'b0;
        #1;
        check_idle("search after reset, en fall");

        // Clock stop in the search
        offset = 12.3;
        launch(1'b0);
        repeat (12) @(posedge clk);
        @(negedge clk);
        #10;
        clock_run = 1'b0;
        for (int i = 0; i < 10; i++) begin
            #(500);
            check(cal === 1'b1 && ready === 1'b0,
                  $sformatf("clock stopped: cal = %b, ready = %b", cal, ready));
        end
        en = 1'b0;
        #1;
        check_idle("clock stopped, en low");
        clock_run = 1'b1;
        repeat (3) @(posedge clk);
        search(12.3, "after clock restart");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10ms;
        $fatal(1, "rimreg_fsm_tb did not reach its end");
    end

endmodule
