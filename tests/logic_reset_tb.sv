`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int RESET_CLOCKS = 4;
    localparam int IDLE_CLOCKS = 4;
    localparam int SEQUENCE_CLOCKS = 212;   // a whole sequence, its hold and the exit

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [3:0] code = 'x;
    logic       test;
    logic [6:0] dac;
    logic       tdo;
    logic       done;

    int unknown_outputs = 0;
    int checks = 0;

    rhiqcol_sequencer dut (.*);

    // Counts every output bit that is x or z
    task automatic check_outputs(input string when);
        logic [9:0] outputs;
        outputs = {test, dac, tdo, done};
        checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN %s: {test, dac, tdo, done} = %b at %0t", when, outputs, $time);
            end
    endtask

    initial begin
        // reset asserted from x, every other input still unknown
        #5 rst_n = 1'b0;
        #1 check_outputs("reset asserted, clock unknown");

        // clock running under reset, start and code unknown
        clk = 1'b0;
        repeat (RESET_CLOCKS) begin
            #12.5 clk = 1'b1;
            #1 check_outputs("in reset, clock high");
            #11.5 clk = 1'b0;
            #1 check_outputs("in reset, clock low");
            #11.5;
        end

        // release with start low, the code still unknown
        start = 1'b0;
        #6.25 rst_n = 1'b1;
        #1 check_outputs("reset released");
        #5.25;
        repeat (IDLE_CLOCKS) begin
            clk = 1'b1;
            #1 check_outputs("idle, code unknown");
            #11.5 clk = 1'b0;
            #12.5;
        end

        // a whole sequence with the code unknown throughout
        start = 1'b1;
        for (int n = 0; n < SEQUENCE_CLOCKS; n++) begin
            if (n == SEQUENCE_CLOCKS - 4)
                start = 1'b0;
            clk = 1'b1;
            #1 check_outputs("sequence, code unknown");
            #11.5 clk = 1'b0;
            #12.5;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
