// Acquisition sequencer of the gunjit jitter monitor.
module gj_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  wait_cycles,
    input  logic [14:0] capture_cycles,
    input  logic [15:0] q,
    input  logic [3:0]  count_sel,
    output logic        pd,
    output logic        busy,
    output logic        done,
    output logic [14:0] count
);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] WAIT    = 2'd1;
    localparam logic [1:0] CAPTURE = 2'd2;
    localparam logic [1:0] FINISH  = 2'd3;

    logic [1:0]        state;
    logic [2:0]        start_sync;
    logic              start_rise;
    logic              clear;
    logic [7:0]        wait_left;
    logic [14:0]       captures_left;
    logic [15:0]       q_sample;
    logic              sampled;          // q_sample holds a capture
    logic              count_enable;
    logic [15:0][14:0] counters;

    // START SYNCHRONISER
    // The stages reset high, so that a start held high through reset starts nothing and a
    // run always needs a rising edge after reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            start_sync <= '1;
        else
            start_sync <= {start_sync[1:0], start};

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign clear = (state == IDLE) && start_rise;

    // CONTROL
    // wait_cycles = 0 counts the evaluation begun at the release edge itself, and
    // capture_cycles = 0 runs 32768 captures, which the 15-bit down-count gives by wrapping.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            pd            <= 1'b1;
            busy          <= 1'b0;
            done          <= 1'b0;
            wait_left     <= '0;
            captures_left <= '0;
            sampled       <= 1'b0;
        end else begin
            sampled <= 1'b0;
            case (state)
                IDLE:
                    if (start_rise) begin
                        pd            <= 1'b0;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        wait_left     <= wait_cycles;
                        captures_left <= capture_cycles;
                        state         <= (wait_cycles == 8'd0) ? CAPTURE : WAIT;
                    end

                WAIT: begin
                    wait_left <= wait_left - 8'd1;
                    if (wait_left == 8'd1)
                        state <= CAPTURE;
                end

                CAPTURE: begin
                    sampled       <= 1'b1;
                    captures_left <= captures_left - 15'd1;
                    if (captures_left == 15'd1) begin
                        pd    <= 1'b1;
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

    // CAPTURE REGISTER
    // q of the evaluation begun at one rising edge is settled at the next, so it is taken
    // on the rising edge and counted one cycle later.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q_sample <= '0;
        else
            q_sample <= q;

    assign count_enable = sampled;

    // COUNTERS
    for (genvar stage = 0; stage < 16; stage++) begin : stages
        logic [14:0] value;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)
                value <= '0;
            else if (clear)
                value <= '0;
            else if (count_enable && q_sample[stage] && value != '1)
                value <= value + 15'd1;

        assign counters[stage] = value;
    end

    assign count = counters[count_sel];

endmodule
