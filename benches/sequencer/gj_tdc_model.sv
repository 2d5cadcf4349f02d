`timescale 1ns/1ps

module gj_tdc_model #(
    parameter int unsigned SEED    = 1,
    parameter int          HISTORY = 1 << 17
) (
    input  logic        ref_clock,
    input  logic        pd,
    input  int          mean_ps,        // lead of cut over ref
    input  int          sigma_ps,
    output logic [15:0] q
);

    localparam int  LSB_PS    = 10;
    localparam real HOLD_NS   = 0.82;   // fast_hot, after the edge
    localparam real SETTLE_NS = 8.04;   // the flow's bound, after the edge
    localparam real WAKE_NS   = 150.0;

    int unsigned state = SEED;
    realtime     released_at = 0.0;
    int          edges = 0;              // rising edges seen, so the index of the next one
    logic [15:0] history [HISTORY];      // settled q of the evaluation begun at each edge
    int          offset_ps [HISTORY];

    initial q = '0;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // Irwin-Hall sum of twelve uniform draws, close enough to a Gaussian here
    function automatic int gaussian_ps();
        longint sum = 0;
        for (int n = 0; n < 12; n++) begin
            logic [15:0] word = 16'(draw());
            sum += longint'({48'b0, word});
        end
        return mean_ps + int'(((sum - 6 * 65536) * sigma_ps) / 65536);
    endfunction

    // latch i (1 to 16) sees cut first when the lead passes (i + 1) LSB
    function automatic logic [15:0] thermometer(input int lead_ps);
        logic [15:0] bits;
        for (int i = 0; i < 16; i++)
            bits[i] = lead_ps > (i + 2) * LSB_PS;
        return bits;
    endfunction

    always @(negedge pd)
        released_at = $realtime;

    // pd is read as it stood at the edge, before the sequencer's update in the same step.
    // Between HOLD_NS and SETTLE_NS after the edge q shows two random words, so a sampler
    // that strays from the rising edge reads garbage.
    always @(posedge ref_clock) begin : evaluate
        logic [15:0] value;
        int          lead;

        lead = gaussian_ps();
        if (pd !== 1'b0)
            value = '0;
        else if ($realtime - released_at < WAKE_NS)
            value = 16'(draw());
        else
            value = thermometer(lead);

        if (edges >= HISTORY)
            $fatal(1, "macro model: more than %0d edges", HISTORY);
        history[edges] = value;
        offset_ps[edges] = lead;
        edges++;

        if (value != '0 || q != '0) begin
            q <= #(HOLD_NS) 16'(draw());
            q <= #(0.5 * (HOLD_NS + SETTLE_NS)) 16'(draw());
            q <= #(SETTLE_NS) value;
        end
    end

endmodule
