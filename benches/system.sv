// The acquisition sequencer as ngspice's d_cosim runs it against the transistor macro.
`timescale 1ns / 1ps

module system_top #(
    parameter int WAIT_CYCLES    = 15,
    parameter int CAPTURE_CYCLES = 4,
    parameter     REPORT         = "sequencer.txt"
) (
    input  logic        ref_pin,        // the ref pin through a 30 % / 70 % bridge
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] q,
    output logic        pd_n            // inverted back at the bridge
);

    logic        clk = 1'b0;
    logic        pd;
    logic        busy;
    logic        done;
    logic [3:0]  count_sel = 4'd0;
    logic [14:0] count;

    // CLOCK
    // The bridge reads x between its thresholds, and Icarus takes both 0 to x and x to 1
    // as rising edges, so the clock keeps its last level until the bridge reads 0 or 1.
    always @(ref_pin)
        if (ref_pin === 1'b1)
            clk = 1'b1;
        else if (ref_pin === 1'b0)
            clk = 1'b0;

    gj_sequencer sequencer (
        .clk, .rst_n, .start,
        .wait_cycles(8'(WAIT_CYCLES)),
        .capture_cycles(15'(CAPTURE_CYCLES)),
        .q, .count_sel, .pd, .busy, .done, .count
    );

    // d_cosim drives its outputs low until the logic first changes them, and the operating
    // point must be taken in power-down, so pd leaves inverted.
    assign pd_n = ~pd;

    // COUNT READOUT
    // count follows count_sel without a clock, so the walk takes a few steps of 0.1 ns.
    int report;

    initial begin
        report = $fopen(REPORT, "w");
        if (report == 0)
            $fatal(1, "cannot open %s", REPORT);

        @(posedge done);
        $fdisplay(report, "done %0.3f", $realtime);
        for (int stage = 0; stage < 16; stage++) begin
            count_sel = 4'(stage);
            #0.1;
            $fdisplay(report, "count %0d %0d", stage, count);
        end
        $fdisplay(report, "end");
        $fclose(report);
    end

endmodule
