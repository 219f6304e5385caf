// Real-number model of the rhiqcol quantizer, its parameters read from a text file at time zero.
`timescale 1ns / 1ps

module rhiqcol_model #(
    parameter int    LATENCY = 1,               // edges from the sampling edge to d
    parameter string PLUSARG = "rhiqcol_model"  // +rhiqcol_model=FILE names the parameter file
) (
    input  real        column_ua,
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic       test,
    input  logic [6:0] dac,
    output logic [3:0] d
);

    // DESIGN CONSTANTS
    localparam int  LEVELS = 15;
    localparam real LSB_UA = 2.0;
    localparam int  TRIM_UNITY = 16;            // trim code that leaves full scale unchanged
    localparam int  DELAY_POINTS = 16;

    // PARAMETERS FROM THE FILE
    real offset_ua;
    real error_ua [1:LEVELS];
    real trim_step;                             // fraction of full scale per trim code
    real dac_step_ua;
    real dac_gain_error;
    real dac_offset_ua;
    real delay_current_ua [DELAY_POINTS];
    real delay_ns [DELAY_POINTS];
    int  delay_count = 0;
    bit  loaded = 1'b0;

    // EQUATIONS
    function automatic real trim_gain(input logic [4:0] code);
        return 1.0 + trim_step * (real'(code) - TRIM_UNITY);
    endfunction

    function automatic real threshold_ua(input int k);
        return offset_ua + (2 * k - 1) * (LSB_UA / 2.0) * trim_gain(trim) + error_ua[k];
    endfunction

    function automatic real dac_ua(input logic [6:0] code);
        return real'(code) * dac_step_ua * (1.0 + dac_gain_error) + dac_offset_ua;
    endfunction

    function automatic real path_delay_ns(input real current_ua);
        int i;
        if (delay_count == 1 || current_ua <= delay_current_ua[0])
            return delay_ns[0];
        for (i = 1; i < delay_count; i++)
            if (current_ua <= delay_current_ua[i])
                return delay_ns[i - 1] + (delay_ns[i] - delay_ns[i - 1])
                    * (current_ua - delay_current_ua[i - 1])
                    / (delay_current_ua[i] - delay_current_ua[i - 1]);
        return delay_ns[delay_count - 1];
    endfunction

    // Comparator k trips when the current exceeds T_k. As in the encoder, the code is the OR
    // of every k whose t[k-1] and t[k] are set and whose t[k+1] is clear.
    function automatic logic [3:0] quantize(input real current_ua);
        logic [LEVELS+1:0] trips;
        logic [3:0] code;
        trips = '0;
        trips[0] = 1'b1;
        for (int k = 1; k <= LEVELS; k++)
            trips[k] = current_ua > threshold_ua(k);
        code = '0;
        for (int k = 1; k <= LEVELS; k++)
            if (trips[k - 1] && trips[k] && !trips[k + 1])
                code = code | 4'(k);
        return code;
    endfunction

    // INPUT PATH
    real input_ua;
    real path_ua;

    always @* input_ua = (test === 1'b1) ? dac_ua(dac) : column_ua;

    always @(input_ua)
        if (loaded)
            path_ua <= #(path_delay_ns(input_ua)) input_ua;

    // SAMPLING AND OUTPUT REGISTERS
    // d is unknown until the first conversion reaches it, as the encoder's flip-flops have
    // no reset. An unknown test, dac or trim bit makes the code unknown. Each is tested on
    // its own because Icarus 13 finds any concatenation unknown in $isunknown.
    logic [3:0] decided = 'x;
    logic [3:0] registered [LATENCY];

    always @(posedge clk) begin
        if ($isunknown(test) || $isunknown(trim) || (test && $isunknown(dac)))
            decided <= 'x;
        else
            decided <= quantize(path_ua);
        registered[0] <= decided;
        for (int i = 1; i < LATENCY; i++)
            registered[i] <= registered[i - 1];
    end

    assign d = registered[LATENCY - 1];

    // PARAMETER FILE
    task automatic fail(input string file_name, input int line_number, input string what);
        $fatal(1, "rhiqcol_model: %s line %0d: %s", file_name, line_number, what);
    endtask

    task automatic load(input string file_name);
        int file;
        int line_number = 0;
        int fields;
        string line, key, extra;
        real value;
        real values [1:LEVELS];
        bit seen_offset = 0, seen_errors = 0, seen_trim = 0;
        bit seen_step = 0, seen_gain = 0, seen_dac_offset = 0;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "rhiqcol_model: cannot open %s", file_name);

        while ($fgets(line, file) != 0) begin
            line_number++;
            key = "";
            fields = $sscanf(line, "%s", key);
            if (fields < 1 || key.len() == 0 || key[0] == "#")
                continue;

            if (key == "error_ua") begin
                fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", key,
                                 values[1], values[2], values[3], values[4], values[5], values[6],
                                 values[7], values[8], values[9], values[10], values[11],
                                 values[12], values[13], values[14], values[15], extra);
                if (fields != LEVELS + 1)
                    fail(file_name, line_number, "error_ua needs 15 values");
                if (seen_errors)
                    fail(file_name, line_number, "error_ua given twice");
                for (int k = 1; k <= LEVELS; k++)
                    error_ua[k] = values[k];
                seen_errors = 1;
            end else if (key == "delay_ns") begin
                fields = $sscanf(line, "%s %f %f %s", key, values[1], values[2], extra);
                if (fields != 3)
                    fail(file_name, line_number, "delay_ns needs a current (uA) and a delay (ns)");
                if (delay_count == DELAY_POINTS)
                    fail(file_name, line_number, "more than 16 delay_ns points");
                if (values[2] <= 0.0)
                    fail(file_name, line_number, "the delay must be positive");
                if (delay_count > 0 && values[1] <= delay_current_ua[delay_count - 1])
                    fail(file_name, line_number, "delay_ns currents must rise");
                delay_current_ua[delay_count] = values[1];
                delay_ns[delay_count] = values[2];
                delay_count++;
            end else begin
                fields = $sscanf(line, "%s %f %s", key, value, extra);
                if (fields != 2)
                    fail(file_name, line_number, {key, " needs one value"});
                if (key == "offset_ua") begin
                    if (seen_offset) fail(file_name, line_number, "offset_ua given twice");
                    offset_ua = value;
                    seen_offset = 1;
                end else if (key == "trim_step") begin
                    if (seen_trim) fail(file_name, line_number, "trim_step given twice");
                    trim_step = value;
                    seen_trim = 1;
                end else if (key == "dac_step_ua") begin
                    if (seen_step) fail(file_name, line_number, "dac_step_ua given twice");
                    dac_step_ua = value;
                    seen_step = 1;
                end else if (key == "dac_gain_error") begin
                    if (seen_gain) fail(file_name, line_number, "dac_gain_error given twice");
                    dac_gain_error = value;
                    seen_gain = 1;
                end else if (key == "dac_offset_ua") begin
                    if (seen_dac_offset) fail(file_name, line_number, "dac_offset_ua given twice");
                    dac_offset_ua = value;
                    seen_dac_offset = 1;
                end else begin
                    fail(file_name, line_number, {"unknown key ", key});
                end
            end
        end
        $fclose(file);

        if (!seen_offset) fail(file_name, line_number, "offset_ua missing");
        if (!seen_errors) fail(file_name, line_number, "error_ua missing");
        if (!seen_trim) fail(file_name, line_number, "trim_step missing");
        if (!seen_step) fail(file_name, line_number, "dac_step_ua missing");
        if (!seen_gain) fail(file_name, line_number, "dac_gain_error missing");
        if (!seen_dac_offset) fail(file_name, line_number, "dac_offset_ua missing");
        if (delay_count == 0) fail(file_name, line_number, "delay_ns missing");
        loaded = 1'b1;
    endtask

    initial begin
        string file_name;
        if (LATENCY < 1)
            $fatal(1, "rhiqcol_model: LATENCY must be at least 1");
        for (int i = 0; i < LATENCY; i++)
            registered[i] = 'x;
        if (!$value$plusargs({PLUSARG, "=%s"}, file_name))
            $fatal(1, "rhiqcol_model: no +%s=FILE on the command line", PLUSARG);
        load(file_name);
        input_ua = (test === 1'b1) ? dac_ua(dac) : column_ua;
        path_ua = input_ua;
    end

endmodule
