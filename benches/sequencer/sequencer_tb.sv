`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  FULL_RUN  = 32768;   // capture_cycles = 0
    localparam int  LIMIT     = 32767;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [7:0]  wait_cycles = 8'd24;
    logic [14:0] capture_cycles = 15'd100;
    logic [3:0]  count_sel = 4'd0;
    logic [15:0] q;
    logic        pd;
    logic        busy;
    logic        done;
    logic [14:0] count;
    int          mean_ps = 95;
    int          sigma_ps = 40;

    int failures = 0;
    int checks = 0;
    int expected [16];

    gj_sequencer dut (.*);

    gj_tdc_model #(.SEED(32'h2545f491)) macro (
        .ref_clock(clk), .pd(pd), .mean_ps(mean_ps), .sigma_ps(sigma_ps), .q(q)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        #(5ms);
        $fatal(1, "sequencer bench: no end after 5 ms of simulated time");
    end

    // CHECKS
    function automatic void check(input string what, input int got, input int want);
        checks++;
        if (got != want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d (at %0t)", what, got, want, $time);
        end
    endfunction

    function automatic void require(input string what, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (at %0t)", what, $time);
        end
    endfunction

    function automatic void check_status(input string when, input int want_pd, input int want_busy,
                                         input int want_done);
        check({when, ": pd"}, int'(pd), want_pd);
        check({when, ": busy"}, int'(busy), want_busy);
        if (want_done >= 0)
            check({when, ": done"}, int'(done), want_done);
    endfunction

    // index of the rising edge that has just passed
    function automatic int last_edge();
        return macro.edges - 1;
    endfunction

    // Counts that the evaluations begun at edges first to last give, from the model's own
    // record of what it drove on q.
    function automatic void expect_counts(input int first, input int last);
        for (int stage = 0; stage < 16; stage++) begin
            int sum = 0;
            for (int n = first; n <= last; n++)
                sum += int'(macro.history[n][stage]);
            expected[stage] = sum > LIMIT ? LIMIT : sum;
        end
    endfunction

    task automatic after_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic read_counts(input string when, input bit zero = 1'b0);
        for (int stage = 0; stage < 16; stage++) begin
            count_sel = 4'(stage);
            #0.2;
            check($sformatf("%s: count of stage %0d", when, stage), int'(count), zero ? 0 : expected[stage]);
        end
    endtask

    task automatic read_zero_counts(input string when);
        read_counts(when, 1'b1);
    endtask

    // Releases reset and checks that the sequencer stays idle with pd high for some edges.
    task automatic leave_reset(input string when, input int edges);
        rst_n = 1'b1;
        repeat (edges) begin
            after_edge();
            check_status(when, 1, 0, 0);
        end
    endtask

    // Raises start 2 ns after an edge. The sequencer must release pd at the third rising
    // edge after that.
    task automatic raise_start(input int waits, input int captures, output int release_edge);
        after_edge();
        #1;
        wait_cycles = 8'(waits);
        capture_cycles = 15'(captures);
        start = 1'b1;
        release_edge = macro.edges + 2;
    endtask

    // Follows a run edge by edge up to done, checking pd, busy and done after every edge and
    // that the counters were cleared at the release. With retrigger set, start falls and
    // rises again during the wait and during the captures, and the run inputs change.
    task automatic follow_run(input string name, input int release_edge, input int waits,
                              input int captures, input bit retrigger);
        int total = captures == 0 ? FULL_RUN : captures;
        int last = release_edge + waits + total;
        int index;
        forever begin
            after_edge();
            index = last_edge();
            if (index < release_edge)
                check_status($sformatf("%s, edge %0d before release", name, index - release_edge), 1, 0, -1);
            else if (index < last)
                check_status($sformatf("%s, edge R+%0d", name, index - release_edge), 0, 1, 0);
            else if (index == last)
                check_status($sformatf("%s, last capture", name), 1, 1, 0);
            else begin
                check_status($sformatf("%s, end", name), 1, 0, 1);
                break;
            end

            if (index == release_edge)
                read_zero_counts($sformatf("%s, cleared at release", name));
            if (index == release_edge + 1 && !retrigger)
                start = 1'b0;
            if (retrigger) begin
                if (index == release_edge + 1) begin
                    start = 1'b0;
                    wait_cycles = 8'd3;
                    capture_cycles = 15'd5;
                end
                if (index == release_edge + waits / 2)
                    start = 1'b1;
                if (index == release_edge + waits + 2)
                    start = 1'b0;
                if (index == release_edge + waits + total / 2)
                    start = 1'b1;
            end
        end
        expect_counts(release_edge + waits, release_edge + waits + total - 1);
    endtask

    task automatic run(input string name, input int waits, input int captures, input int mean,
                       input int sigma);
        int release_edge;
        mean_ps = mean;
        sigma_ps = sigma;
        raise_start(waits, captures, release_edge);
        follow_run(name, release_edge, waits, captures, 1'b0);
        read_counts(name);
    endtask

    // done, pd and every count must hold while the sequencer idles after a run
    task automatic hold_after_done(input string name, input int cycles);
        repeat (cycles) begin
            after_edge();
            check_status($sformatf("%s, idle after done", name), 1, 0, 1);
        end
        read_counts($sformatf("%s, %0d cycles after done", name, cycles));
    endtask

    // STIMULUS
    initial begin : main
        int release_edge;
        int saturated;

        // reset, clock running
        #1;
        rst_n = 1'b0;
        #22;
        check_status("in reset", 1, 0, 0);
        read_zero_counts("in reset");
        leave_reset("idle after reset", 5);

        // short run, firmware's wait
        run("short run", 24, 100, 95, 40);
        hold_after_done("short run", 10);

        // firmware's run
        run("16384 captures", 24, 16384, 95, 20);
        require("16384 captures: some stage counts neither none nor all",
                expected[8] > 0 && expected[8] < 16384);
        require("16384 captures: stage 1 counts more than stage 16", expected[0] > expected[15]);
        hold_after_done("16384 captures", 3);

        // a second run clears the counts of the first
        run("second run", 24, 40, 95, 40);

        // other waits, the short ones within the model's wake-up
        run("wait 0", 0, 20, 95, 40);
        run("wait 1", 1, 7, 95, 40);
        run("wait 15", 15, 50, 95, 40);
        run("wait 255", 255, 30, 95, 40);
        run("one capture", 24, 1, 95, 40);

        // start while busy, with run inputs changed under it
        mean_ps = 95;
        sigma_ps = 40;
        raise_start(24, 200, release_edge);
        follow_run("start while busy", release_edge, 24, 200, 1'b1);
        read_counts("start while busy");
        require("start while busy: start still high at done", start == 1'b1);
        hold_after_done("start while busy", 20);
        start = 1'b0;
        hold_after_done("start while busy, start low", 5);

        // capture_cycles = 0, 32768 captures, where the lower stages saturate
        run("32768 captures", 24, 0, 160, 20);
        saturated = 0;
        for (int stage = 0; stage < 16; stage++)
            saturated += int'(expected[stage] == LIMIT);
        require("32768 captures: some stages saturate and some do not",
                saturated > 0 && saturated < 16);

        // reset during the captures
        mean_ps = 95;
        sigma_ps = 40;
        raise_start(24, 1000, release_edge);
        while (last_edge() < release_edge + 24 + 300)
            after_edge();
        start = 1'b0;
        #2.3;
        rst_n = 1'b0;
        #0.5;
        check_status("reset during captures", 1, 0, 0);
        read_zero_counts("reset during captures");
        after_edge();
        after_edge();
        #1.7;
        leave_reset("idle after reset during captures", 10);
        run("run after reset", 24, 300, 95, 40);

        // reset during the wait, with start held high through it
        raise_start(24, 100, release_edge);
        while (last_edge() < release_edge + 10)
            after_edge();
        #4.1;
        rst_n = 1'b0;
        #0.5;
        check_status("reset during wait", 1, 0, 0);
        after_edge();
        #3;
        leave_reset("start held high through reset", 10);
        start = 1'b0;
        repeat (3) after_edge();
        run("run after reset during wait", 24, 64, 95, 40);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
