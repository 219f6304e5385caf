`timescale 1ns / 1ps

module logic_tb;

    // SEQUENCE, in clocks from the edge that sees start
    localparam int LEVELS = 15;
    localparam int WIDTH = 7;
    localparam int BITS = LEVELS * WIDTH;
    localparam int LAST_STEP = 80;
    localparam int NOT_REACHED = 127;
    localparam int SWEEP_EDGE = 16;
    localparam int SHIFT_EDGE = 100;
    localparam int DONE_EDGE = SHIFT_EDGE + BITS;
    localparam int HOLD_CLOCKS = 6;
    localparam int EARLY_START_FALL = 40;   // start dropped in the sweep
    localparam int LATENCY = 1;             // the quantizer's, sampling edge to d

    // QUANTIZER CONDITIONS
    localparam real PIXEL_UA = 32.0;        // on the column all through test mode

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] d;
    logic       test;
    logic [6:0] dac;
    logic       tdo;
    logic       done;
    logic [4:0] trim = 5'd16;
    real        column_ua = PIXEL_UA;

    int failures = 0;
    int checks = 0;

    rhiqcol_sequencer sequencer (.clk, .rst_n, .start, .code(d), .test, .dac, .tdo, .done);
    rhiqcol_model #(.LATENCY(LATENCY)) model (.column_ua, .clk, .trim, .test, .dac, .d);

    always #12.5 clk = ~clk;

    // CHECKING
    task automatic check(input string what, input logic [31:0] seen, input logic [31:0] want);
        checks++;
        if (seen !== want) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s: got %0d, expected %0d at %0t", what, seen, want, $time);
        end
    endtask

    task automatic check_idle(input string what);
        check({what, ": test"}, test, 0);
        check({what, ": dac"}, dac, 0);
        check({what, ": tdo"}, tdo, 0);
        check({what, ": done"}, done, 0);
    endtask

    // EXPECTED TABLE
    // Entry k is the first DAC code whose current exceeds T_k, both from the model's own
    // equations at the present trim code.
    function automatic int expected_entry(input int k);
        for (int step = 0; step <= LAST_STEP; step++)
            if (model.dac_ua(7'(step)) > model.threshold_ua(k))
                return step;
        return NOT_REACHED;
    endfunction

    function automatic int column_code();
        int code = 0;
        for (int k = 1; k <= LEVELS; k++)
            if (column_ua > model.threshold_ua(k))
                code = k;
        return code;
    endfunction

    task automatic check_case_levels();
        for (int k = 2; k <= LEVELS; k++)
            check($sformatf("thresholds rise at %0d", k),
                  model.threshold_ua(k) >= model.threshold_ua(k - 1), 1);
    endtask

    // One sequence, every output compared on every clock. start is lowered before edge
    // start_fall, which may lie in the sweep or after the hold.
    task automatic run_sequence(input string name, input int start_fall);
        logic [BITS-1:0] stream;
        int last_edge;
        int table_entry;
        string entries = "";

        @(negedge clk);
        check_idle({name, " before start"});
        start = 1'b1;
        last_edge = start_fall - 1 > DONE_EDGE ? start_fall - 1 : DONE_EDGE;

        for (int n = 0; n <= last_edge; n++) begin
            @(negedge clk);
            if (n == start_fall - 1)
                start = 1'b0;
            check($sformatf("%s test at %0d", name, n), test, 1);
            if (n >= SWEEP_EDGE && n <= SWEEP_EDGE + LAST_STEP)
                check($sformatf("%s dac at %0d", name, n), dac, n - SWEEP_EDGE);
            else
                check($sformatf("%s dac at %0d", name, n), dac, 0);
            check($sformatf("%s done at %0d", name, n), done, n >= DONE_EDGE);
            if (n >= SHIFT_EDGE && n < DONE_EDGE)
                stream[BITS - 1 - (n - SHIFT_EDGE)] = tdo;
            else
                check($sformatf("%s tdo at %0d", name, n), tdo, 0);
        end

        for (int k = 1; k <= LEVELS; k++) begin
            table_entry = stream[(LEVELS - k) * WIDTH +: WIDTH];
            check($sformatf("%s entry %0d", name, k), table_entry, expected_entry(k));
            entries = {entries, $sformatf(" %0d", table_entry)};
        end
        $display("%s table:%s", name, entries);

        // exit: test falls on the first edge that sees start low
        start = 1'b0;
        @(negedge clk);
        check_idle({name, " after exit"});
        check_column(name);
    endtask

    // The quantizer converts the column again LATENCY + 1 edges after test falls.
    task automatic check_column(input string name);
        repeat (LATENCY + 1) @(negedge clk);
        for (int n = 0; n < 3; n++) begin
            @(negedge clk);
            check($sformatf("%s column code %0d after exit", name, n), d, column_code());
            check_idle({name, " idle"});
        end
    endtask

    // Test mode left by reset after `clocks` clocks of a sequence
    task automatic reset_in_sequence(input string name, input int clocks);
        @(negedge clk);
        start = 1'b1;
        repeat (clocks) @(negedge clk);
        check($sformatf("%s test before reset", name), test, 1);
        #3 rst_n = 1'b0;
        #1;
        check_idle({name, " in reset"});
        start = 1'b0;
        @(negedge clk);
        check_idle({name, " in reset"});
        rst_n = 1'b1;
        check_column(name);
    endtask

    // RUN
    initial begin
        string scenario;
        int trim_code;

        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "logic_tb: no +scenario=NAME");
        if ($value$plusargs("trim=%d", trim_code))
            trim = 5'(trim_code);

        repeat (3) @(negedge clk);
        check_idle("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_idle("after reset");
        check_case_levels();

        if (scenario == "full") begin
            run_sequence("full", DONE_EDGE + HOLD_CLOCKS);
        end else if (scenario == "start_early") begin
            // start is read only while idle or holding, so the sequence runs to its end
            run_sequence("start dropped in the sweep", EARLY_START_FALL);
        end else if (scenario == "reset_sweep") begin
            reset_in_sequence("reset in the sweep", SWEEP_EDGE + 40);
            run_sequence("after reset", DONE_EDGE + HOLD_CLOCKS);
        end else if (scenario == "reset_shift") begin
            reset_in_sequence("reset in the shift", SHIFT_EDGE + 50);
            run_sequence("after reset", DONE_EDGE + HOLD_CLOCKS);
        end else begin
            $fatal(1, "logic_tb: unknown scenario %s", scenario);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
