// Test-mode sequencer that sweeps the test DAC and shifts out the 15 code thresholds.
`timescale 1ns / 1ps

module rhiqcol_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] code,
    output logic       test,
    output logic [6:0] dac,
    output logic       tdo,
    output logic       done
);

    // SWEEP AND REPORT SIZES
    localparam int SETTLE_CLOCKS = 16;
    localparam int LAST_STEP = 80;
    localparam int LATENCY = 3;     // dac edge to the edge that sees its code
    localparam int LEVELS = 15;
    localparam int WIDTH = 7;
    localparam int BITS = LEVELS * WIDTH;
    localparam logic [WIDTH-1:0] NOT_REACHED = 7'd127;

    typedef enum logic [2:0] {IDLE, SETTLE, SWEEP, SHIFT, HOLD} state_t;

    state_t state;
    logic [6:0] count;              // settle clocks, sweep steps or shifted bits
    logic [BITS-1:0] thresholds;    // threshold 1 in the top WIDTH bits

    // Step whose code arrives at this edge
    logic [6:0] probe;
    logic       probe_valid;

    assign probe = count - 7'(LATENCY - 1);
    assign probe_valid = count >= 7'(LATENCY - 1);

    // CLOCK GATE
    // The registers are clocked only from the edge that sees start to the edge that leaves
    // the hold. Each edge removed would have found them idle with start low or holding with
    // start high, where no register changes, so the ports behave as with a free clock.
    logic run;
    logic gated_clk;

    assign run = (state == IDLE) ? start : (state == HOLD) ? !start : 1'b1;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(run), .GCLK(gated_clk));

    // STATE MACHINE
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            thresholds <= '0;
            test <= 1'b0;
            dac <= '0;
            tdo <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        count <= '0;
                        thresholds <= {LEVELS{NOT_REACHED}};
                        test <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == 7'(SETTLE_CLOCKS - 1)) begin
                        state <= SWEEP;
                        count <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                SWEEP: begin
                    count <= count + 7'd1;
                    dac <= (count < 7'(LAST_STEP)) ? count + 7'd1 : '0;

                    if (probe_valid) begin
                        for (int k = 1; k <= LEVELS; k++) begin
                            if (thresholds[(LEVELS - k) * WIDTH +: WIDTH] == NOT_REACHED
                                    && code >= 4'(k))
                                thresholds[(LEVELS - k) * WIDTH +: WIDTH] <= probe;
                        end
                    end

                    if (probe == 7'(LAST_STEP)) begin
                        state <= SHIFT;
                        count <= '0;
                    end
                end

                SHIFT: begin
                    if (count == 7'(BITS)) begin
                        state <= HOLD;
                        tdo <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        tdo <= thresholds[BITS-1];
                        thresholds <= thresholds << 1;
                        count <= count + 7'd1;
                    end
                end

                HOLD: begin
                    if (!start) begin
                        state <= IDLE;
                        test <= 1'b0;
                        done <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
