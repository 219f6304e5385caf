// Harness that drives the quantizer model from a stimulus file and writes one code per conversion.
`timescale 1ns / 1ps

module rhiqcol_model_run;

    localparam int LATENCY = 1;
    localparam real DAC_DELAY_NS = 0.35;    // clock to dac, as the sequencer's pins in d_cosim

    // CLOCK
    real  period_ns = 25.0;
    real  first_edge_ns = 10.0;
    logic clk = 1'b0;

    // QUANTIZER
    real        column_ua = 0.0;
    logic [4:0] trim = 5'd16;
    logic       test = 1'b0;
    logic [6:0] dac = '0;
    logic [3:0] d;

    rhiqcol_model #(.LATENCY(LATENCY)) model (.*);

    // STIMULUS
    // Each line holds a time (ns) and the column current (uA), which holds until the next line.
    task automatic drive(input string file_name);
        int file, fields;
        int line_number = 0;
        string line, extra;
        real time_ns, current_ua;
        real last_ns = -1.0;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "rhiqcol_model_run: cannot open %s", file_name);
        while ($fgets(line, file) != 0) begin
            line_number++;
            fields = $sscanf(line, "%f %f %s", time_ns, current_ua, extra);
            if (fields != 2)
                $fatal(1, "rhiqcol_model_run: %s line %0d is not a time and a current",
                       file_name, line_number);
            if (time_ns <= last_ns)
                $fatal(1, "rhiqcol_model_run: %s line %0d: time does not rise", file_name, line_number);
            if (time_ns > $realtime)
                #(time_ns - $realtime);
            column_ua = current_ua;
            last_ns = time_ns;
        end
        $fclose(file);
        if (line_number == 0)
            $fatal(1, "rhiqcol_model_run: %s is empty", file_name);
    endtask

    // TEST MODE
    // Each line holds the DAC code of one conversion, set just after the edge before its own
    // as the sequencer sets it (the first at time zero).
    task automatic step_dac(input string file_name);
        int file, fields, code;
        int line_number = 0;
        string line, extra;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "rhiqcol_model_run: cannot open %s", file_name);
        test = 1'b1;
        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%d %s", code, extra);
            if (fields != 1 || code < 0 || code > 127)
                $fatal(1, "rhiqcol_model_run: %s line %0d is not a DAC code", file_name, line_number + 1);
            if (line_number > 0)
                #(first_edge_ns + (line_number - 1) * period_ns + DAC_DELAY_NS - $realtime);
            dac = 7'(code);
            line_number++;
        end
        $fclose(file);
    endtask

    // RUN
    initial begin
        string stimulus_file, codes_file, dac_file;
        int conversions, trim_code, file;

        if (!$value$plusargs("stimulus=%s", stimulus_file))
            $fatal(1, "rhiqcol_model_run: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "rhiqcol_model_run: no +codes=FILE");
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
            $fatal(1, "rhiqcol_model_run: no +conversions=N");
        if ($value$plusargs("trim=%d", trim_code)) begin
            if (trim_code < 0 || trim_code > 31)
                $fatal(1, "rhiqcol_model_run: trim %0d is outside 0 to 31", trim_code);
            trim = 5'(trim_code);
        end
        void'($value$plusargs("period_ns=%f", period_ns));

        file = $fopen(codes_file, "w");
        if (file == 0)
            $fatal(1, "rhiqcol_model_run: cannot write %s", codes_file);

        fork
            drive(stimulus_file);
            if ($value$plusargs("dac=%s", dac_file))
                step_dac(dac_file);
            begin
                #(first_edge_ns);
                forever begin
                    clk = 1'b1;
                    #(period_ns / 2.0) clk = 1'b0;
                    #(period_ns / 2.0);
                end
            end
            // conversion n is sampled at edge n and read half a period after edge n + LATENCY
            begin
                #(first_edge_ns + LATENCY * period_ns + period_ns / 2.0);
                for (int n = 0; n < conversions; n++) begin
                    if ($isunknown(d))
                        $fdisplay(file, "%0d x", n);
                    else
                        $fdisplay(file, "%0d %0d", n, d);
                    #(period_ns);
                end
                $fclose(file);
                $finish;
            end
        join
    end

endmodule
