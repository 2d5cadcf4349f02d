`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        running = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  wait_cycles = 8'd4;
    logic [14:0] capture_cycles = 15'd50;
    logic [3:0]  count_sel = 4'd0;
    logic [15:0] q;
    logic        pd;
    logic        busy;
    logic        done;
    logic [14:0] count;
    int          mean_ps = 95;
    int          sigma_ps = 40;

    int unknown_outputs = 0;
    int checks = 0;

    gj_sequencer dut (.*);

    gj_tdc_model #(.SEED(32'h7a3c15e9), .HISTORY(1024)) macro (
        .ref_clock(clk), .pd(pd), .mean_ps(mean_ps), .sigma_ps(sigma_ps), .q(q)
    );

    always #5 if (running) clk = ~clk;

    initial begin
        #100us;
        $fatal(1, "reset test: no end after 100 us of simulated time");
    end

    // Each output is tested on its own, because $isunknown of a concatenation can report
    // known parts of different widths as unknown.
    task automatic check_outputs(input string when);
        checks += 3;
        if ($isunknown(pd)) begin
            unknown_outputs++;
            $display("UNKNOWN pd %s (at %0t)", when, $time);
        end
        if ($isunknown(busy)) begin
            unknown_outputs++;
            $display("UNKNOWN busy %s (at %0t)", when, $time);
        end
        if ($isunknown(done)) begin
            unknown_outputs++;
            $display("UNKNOWN done %s (at %0t)", when, $time);
        end
        for (int stage = 0; stage < 16; stage++) begin
            count_sel = stage[3:0];
            #0.1;
            checks++;
            if ($isunknown(count)) begin
                unknown_outputs++;
                $display("UNKNOWN count of stage %0d %s (at %0t)", stage, when, $time);
            end
        end
    endtask

    task automatic cycles(input int number);
        repeat (number) @(posedge clk);
        #2;
    endtask

    initial begin
        // reset with the clock stopped, from unknown
        #1;
        rst_n = 1'b0;
        #2;
        check_outputs("in reset, clock stopped");

        running = 1'b1;
        cycles(3);
        check_outputs("in reset, clock running");
        rst_n = 1'b1;
        cycles(2);
        check_outputs("after reset");

        // a run cut by reset during its captures
        start = 1'b1;
        cycles(3 + 4 + 10);
        check_outputs("during captures");
        #1.3;
        rst_n = 1'b0;
        #0.2;
        check_outputs("reset during captures");
        cycles(2);
        check_outputs("in reset after captures");
        start = 1'b0;
        rst_n = 1'b1;
        cycles(3);
        check_outputs("after reset during captures");

        // a run cut by reset during its wait
        wait_cycles = 8'd24;
        start = 1'b1;
        cycles(3 + 8);
        #0.7;
        rst_n = 1'b0;
        #0.2;
        check_outputs("reset during wait");
        cycles(1);
        rst_n = 1'b1;
        start = 1'b0;
        cycles(3);
        check_outputs("after reset during wait");

        // a whole run after the resets
        wait_cycles = 8'd4;
        start = 1'b1;
        cycles(3 + 4 + 50 + 3);
        check_outputs("done after the resets");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
