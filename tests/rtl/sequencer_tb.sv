// Self-checking testbench of the sequencer's trigger window, read order and dead time.
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 40.0;
    localparam int  PERIODS = 8192;
    localparam int  NONE = -1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trig = 1'b0;
    logic [2:0] k = 3'd0;
    logic       sel, dump_a, dump_b, rdrst, valid, busy;
    logic [7:0] smp, rd;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // BOOKKEEPING
    int passed = 0;
    int failed = 0;
    int unknowns = 0;
    int period = -1;                 // rising edges seen, minus one
    int tracked[PERIODS];            // cell tracking in each period
    int first_toggle = NONE;         // first period with sel high after a reset
    int stop = NONE;                 // first period without tracking after a trigger
    int busy_rise = NONE, busy_fall = NONE;
    int reads[8];
    int read_count = 0;
    int sel_changes = 0;
    int in_reset = 1;
    realtime rdrst_fall_time = -1.0, rd_rise_time = -1.0;

    task automatic check(input bit condition, input string message);
        if (condition) passed++;
        else begin
            failed++;
            if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    initial foreach (tracked[i]) tracked[i] = NONE;

    // UNKNOWN OUTPUTS
    // The reduction XOR is unknown when any bit is x or z.
    task automatic check_known();
        if (^{sel, dump_a, dump_b, smp, rd, rdrst, valid, busy} === 1'bx) begin
            unknowns++;
            check(1'b0, "unknown output");
        end
    endtask

    always @(sel, dump_a, dump_b, smp, rd, rdrst, valid, busy)
        if ($realtime > 1.0) check_known();

    // PERIOD CHECKS
    always @(sel) sel_changes++;

    always @(posedge clk) begin
        period++;
        fork begin
            #(PERIOD / 4) check_known();
            first_half();
            #(PERIOD / 2) check_known();
            second_half();
        end join_none
    end

    task automatic first_half();
        if (in_reset) return;
        if (first_toggle != NONE && period > first_toggle)
            check(sel_changes == 1, $sformatf("sel changed %0d times in period %0d", sel_changes, period));
        sel_changes = 0;
        check(!dump_a && !dump_b && !valid, "dump or valid high in the first half");
        check($countones(smp) <= 1, "two cells track at once");
        if (smp != 0) begin
            tracked[period] = $clog2(smp);
            check(tracked[period] % 2 == sel, $sformatf("cell %0d tracks with sel = %0b", tracked[period], sel));
            if (period > 0 && tracked[period - 1] != NONE)
                check(tracked[period] == (tracked[period - 1] + 1) % 8, "the pointer did not step by one");
            check(!rdrst && rd == 0, "read strobes high while a cell tracks");
        end
        if (rdrst && stop == NONE) stop = period;
    endtask

    task automatic second_half();
        if (in_reset) return;
        check(smp == 0 && !rdrst, "tracking or precharge in the second half");
        check(dump_a == !sel && dump_b == sel, "the holding integrator is not the one dumped");
        check(valid == (rd != 0), "valid does not mark the second half of a read");
    endtask

    // READ STROBES
    // A read strobe ends at the edge that starts the next precharge, after the
    // digitizer has sampled, so only the release of rdrst is kept off the
    // edges of the strobes.
    always @(rdrst, rd) #0.001 check(!(rdrst && rd != 0), "rdrst and a read strobe high together");

    always @(negedge rdrst) begin
        rdrst_fall_time = $realtime;
        check(rd_rise_time != $realtime, "rdrst released at the edge that raises a read strobe");
    end

    always @(rd) if (rd != 0) begin
        rd_rise_time = $realtime;
        check(rdrst_fall_time != $realtime, "read strobe raised at the edge that releases rdrst");
        check($realtime - rdrst_fall_time == PERIOD / 2, "no precharge half a period before the read");
    end

    always @(posedge valid) if (!in_reset) begin
        check($countones(rd) == 1, "valid without exactly one read strobe");
        if (read_count < 8) reads[read_count] = $clog2(rd);
        read_count++;
    end

    always @(posedge busy) busy_rise = period;
    always @(negedge busy) if (!in_reset) busy_fall = period;

    // STIMULUS
    // Waits return just after the rising edge, so the period count and the
    // outputs of that edge are settled.
    task automatic wait_period(input int target);
        while (period < target) begin
            @(posedge clk);
            #0.01;
        end
    endtask

    task automatic pulse(input realtime offset, input realtime width);
        #(offset) trig = 1'b1;
        #(width) trig = 1'b0;
    endtask

    task automatic check_reset();
        check(sel == 0 && dump_a && dump_b && smp == 0 && rd == 0 && !rdrst && !valid && !busy,
              "outputs in reset");
    endtask

    // The reset is checked 1 ns after it falls mid-run, and at the first reset
    // only after clock edges, because a two-state simulator starts its flops
    // at zero and sees no reset edge there.
    task automatic reset_and_release(input bit running);
        in_reset = 1;
        #(PERIOD / 3) rst_n = 1'b0;
        if (running) #1 check_reset();
        repeat (3) @(posedge clk);
        #(PERIOD / 3) check_reset();
        rst_n = 1'b1;
        first_toggle = NONE;
        stop = NONE;
        @(posedge sel) first_toggle = period;
        in_reset = 0;
    endtask

    // One acquisition armed from period ready, with its trigger in window
    // ready + delay and dead-time triggers during its read-out and its fill.
    task automatic acquire(input int ready, input int delay, input int depth,
                           input realtime offset, input realtime width, output int next_ready);
        int window, position, sampled;

        k = depth[2:0];
        wait_period(ready + delay);
        window = period;
        read_count = 0;
        stop = NONE;
        pulse(offset, width);

        wait_period(window + depth + 2);
        #(PERIOD / 2);
        check(stop == window + depth + 2, $sformatf("k = %0d stopped in period %0d, not %0d",
                                                       depth, stop - window, depth + 2));
        check(busy_rise == stop, "busy did not rise at the stop");
        check(tracked[stop - 1] != NONE, "the last window before the stop was not sampled");

        wait_period(stop + 5);
        pulse(PERIOD / 4, 2.0);
        wait_period(stop + 16);
        check(read_count == 8, $sformatf("%0d reads, not eight", read_count));
        for (int slot = 0; slot < 8; slot++)
            check(reads[slot] == (tracked[stop - 1] + 1 + slot) % 8, "cells not read oldest first");

        sampled = tracked[window + 1];
        position = 7 - depth;
        check(reads[position] == sampled,
              $sformatf("k = %0d, offset %0.1f ns: cell %0d read at position %0d, trigger window in cell %0d",
                        depth, offset, reads[position], position, sampled));

        next_ready = stop + 24;
        busy_fall = NONE;
        wait_period(next_ready - 1);
        pulse(PERIOD / 2, 2.0);
        wait_period(next_ready);
        check(busy_fall == next_ready, "busy did not fall at the end of the fill");
        check(read_count == 8, "a trigger during read-out or fill started a read");
    endtask

    // trigger phases in the window: early, middle, late, and a 2 ns pulse
    realtime offsets[4] = '{2.0, 20.0, 37.0, 11.0};
    realtime widths[4] = '{15.0, 15.0, 15.0, 2.0};

    initial begin
        int ready;

        #0.5 rst_n = 1'b0;
        reset_and_release(1'b0);
        ready = first_toggle + 8;
        wait_period(ready - 1);
        pulse(PERIOD / 2, 2.0);

        // TRIGGER WINDOW
        for (int phase = 0; phase < 4; phase++)
            for (int depth = 0; depth < 8; depth++)
                acquire(ready, (phase + depth) % 3, depth, offsets[phase], widths[phase], ready);

        // RESET DURING READ-OUT
        k = 3'd4;
        wait_period(ready + 1);
        read_count = 0;
        pulse(5.0, 2.0);
        wait_period(ready + 8);
        reset_and_release(1'b1);
        check(read_count < 8, "the read-out ran through a reset");
        ready = first_toggle + 8;
        wait_period(ready - 1);
        pulse(PERIOD / 2, 2.0);
        acquire(ready, 0, 2, 20.0, 2.0, ready);

        // NO STOP WITHOUT A TRIGGER
        stop = NONE;
        wait_period(ready + 12);
        check(stop == NONE, "a dead-time trigger stopped the sampling");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknowns != 0)
            $fatal(1, "sequencer testbench failed");
        $finish(0);
    end

endmodule
