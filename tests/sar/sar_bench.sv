// SAR testbench against the calibration model

`timescale 1ns / 1ps

module sar_bench;

    import cal_model_pkg::*;

    localparam real PERIOD_NS = 50.0;
    localparam int  WAIT_PERIODS = 64;
    localparam int  STEPS = 5;
    localparam int  DONE_EDGE = 84;
    localparam int  LAST_EDGE = DONE_EDGE + 20;
    localparam int  RESET_PERIODS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [4:0] code;
    logic       rep_rst, rep_int, chop, strobe, cal_pd, done;

    logic [1:0] kind = CROSSING;
    logic [4:0] crossing = '0;

    int    errors = 0;
    string label = "start";

    // Rising edges since release, and the last edge times
    int      edge_count = 0;
    realtime rise_time = 0.0;
    realtime fall_time = 0.0;

    // Outputs in each period after release, period n running from rising edge n to n + 1
    logic [4:0] code_at   [0:LAST_EDGE];
    logic       rep_rst_at[0:LAST_EDGE];
    logic       rep_int_at[0:LAST_EDGE];
    logic       strobe_at [0:LAST_EDGE];
    logic       cal_pd_at [0:LAST_EDGE];
    logic       done_at   [0:LAST_EDGE];
    logic       chop_first[0:LAST_EDGE];
    logic       chop_second[0:LAST_EDGE];

    // Opening edges of the windows found in the record
    int window_open[0:LAST_EDGE];
    int windows;

    sar_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp   (comp),
        .code   (code),
        .rep_rst(rep_rst),
        .rep_int(rep_int),
        .chop   (chop),
        .strobe (strobe),
        .cal_pd (cal_pd),
        .done   (done)
    );

    cal_model model (
        .kind    (kind),
        .crossing(crossing),
        .code    (code),
        .strobe  (strobe),
        .cal_pd  (cal_pd),
        .comp    (comp)
    );

    // 20 MHz clock
    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic fail(input string message);
        errors++;
        $display("FAIL %s: %s", label, message);
    endtask

    // Record each period on the edge that closes it
    always @(posedge clk) begin
        rise_time = $realtime;
        if (rst_n === 1'b1) begin
            if (edge_count <= LAST_EDGE) begin
                code_at[edge_count]     = code;
                rep_rst_at[edge_count]  = rep_rst;
                rep_int_at[edge_count]  = rep_int;
                strobe_at[edge_count]   = strobe;
                cal_pd_at[edge_count]   = cal_pd;
                done_at[edge_count]     = done;
                chop_second[edge_count] = chop;
            end
            edge_count++;
        end
    end

    always @(negedge clk) begin
        fall_time = $realtime;
        if (rst_n === 1'b1 && edge_count <= LAST_EDGE) begin
            chop_first[edge_count] = chop;
        end
    end

    // Catch changes away from the clock edges that the sampling would miss
    always @(code, rep_rst, rep_int, strobe, cal_pd, done) begin
        if (rst_n === 1'b1 && $realtime != rise_time) begin
            fail($sformatf("an output other than chop moved at %0.1f ns, off a rising edge", $realtime));
        end
    end

    always @(chop) begin
        if (rst_n === 1'b1 && $realtime != fall_time) begin
            fail($sformatf("chop moved at %0.1f ns, off a falling edge", $realtime));
        end
    end

    // Outputs while rst_n is low
    task automatic check_reset(input string when);
        if (cal_pd !== 1'b1 || done !== 1'b0 || rep_int !== 1'b0 || strobe !== 1'b0 || chop !== 1'b0) begin
            fail($sformatf("%s, cal_pd %b done %b rep_int %b strobe %b chop %b instead of 1 0 0 0 0",
                           when, cal_pd, done, rep_int, strobe, chop));
        end
    endtask

    // Hold reset, clear the record and release a quarter period after a rising edge
    task automatic start(input string name, input logic [1:0] comparator, input int crossing_code);
        rst_n = 1'b0;
        repeat (RESET_PERIODS) @(posedge clk);
        label = name;
        check_reset($sformatf("in reset after %0d clock periods", RESET_PERIODS));
        kind = comparator;
        crossing = 5'(crossing_code);
        edge_count = 0;
        for (int period = 0; period <= LAST_EDGE; period++) begin
            code_at[period]     = 'x;
            rep_rst_at[period]  = 1'bx;
            rep_int_at[period]  = 1'bx;
            strobe_at[period]   = 1'bx;
            cal_pd_at[period]   = 1'bx;
            done_at[period]     = 1'bx;
            chop_first[period]  = 1'bx;
            chop_second[period] = 1'bx;
        end
        #(PERIOD_NS / 4) rst_n = 1'b1;
    endtask

    // Pull rst_n low in the middle of a search, away from the clock edges
    task automatic abort(input int at_edge, input real offset_ns);
        wait (edge_count == at_edge);
        #(offset_ns) rst_n = 1'b0;
        #1 check_reset($sformatf("1 ns after rst_n fell, %0.1f ns after edge %0d", offset_ns, at_edge));
    endtask

    // Trial code of a step for a search that ends on the given code
    function automatic logic [4:0] trial(input int step, input logic [4:0] final_code);
        int position = STEPS - 1 - step;
        return ((final_code >> (position + 1)) << (position + 1)) | (5'd1 << position);
    endfunction

    // Judge the recorded calibration once edge LAST_EDGE has passed
    task automatic finish(input logic [4:0] expected);
        int strobes;
        int first_done;
        int period;

        wait (edge_count == LAST_EDGE + 1);

        // Check the wait
        for (period = 1; period <= WAIT_PERIODS; period++) begin
            if (rep_rst_at[period] !== 1'b1 || rep_int_at[period] !== 1'b0 || strobe_at[period] !== 1'b0) begin
                fail($sformatf("period %0d of the wait has rep_rst %b rep_int %b strobe %b", period,
                               rep_rst_at[period], rep_int_at[period], strobe_at[period]));
                break;
            end
        end

        // Check power-up and done
        for (period = 1; period < DONE_EDGE; period++) begin
            if (cal_pd_at[period] !== 1'b0) begin
                fail($sformatf("cal_pd is %b in period %0d, before done", cal_pd_at[period], period));
                break;
            end
        end
        first_done = -1;
        for (period = 0; period <= LAST_EDGE; period++) begin
            if (done_at[period] === 1'b1) begin
                first_done = period;
                break;
            end
        end
        if (first_done < 0) begin
            fail($sformatf("done did not rise by edge %0d", LAST_EDGE));
        end else if (first_done != DONE_EDGE) begin
            fail($sformatf("done rose on edge %0d, not %0d", first_done, DONE_EDGE));
        end
        for (period = DONE_EDGE; period <= LAST_EDGE; period++) begin
            if (done_at[period] !== 1'b1 || cal_pd_at[period] !== 1'b1) begin
                fail($sformatf("done %b and cal_pd %b in period %0d, after done", done_at[period],
                               cal_pd_at[period], period));
                break;
            end
        end

        // Check the final code and its hold
        if (code_at[DONE_EDGE] !== expected) begin
            fail($sformatf("final code %b, not %b", code_at[DONE_EDGE], expected));
        end
        for (period = DONE_EDGE + 1; period <= LAST_EDGE; period++) begin
            if (code_at[period] !== code_at[DONE_EDGE]) begin
                fail($sformatf("code moved to %b in period %0d, after done", code_at[period], period));
                break;
            end
        end

        // Find the windows
        windows = 0;
        for (period = 1; period < LAST_EDGE; period++) begin
            if (rep_int_at[period] === 1'b1 && rep_int_at[period - 1] !== 1'b1) begin
                window_open[windows] = period;
                windows++;
            end
        end
        if (windows != STEPS) begin
            fail($sformatf("%0d windows, not %0d", windows, STEPS));
        end
        if (windows > 0 && window_open[0] != WAIT_PERIODS + 1) begin
            fail($sformatf("first window opened on edge %0d, not %0d", window_open[0], WAIT_PERIODS + 1));
        end

        // Check each window, its chop, its strobe and its trial code
        for (int step = 0; step < windows; step++) begin
            period = window_open[step];
            if (rep_int_at[period + 1] !== 1'b0) begin
                fail($sformatf("window %0d, opened on edge %0d, is not one period long", step + 1, period));
            end
            if (rep_rst_at[period - 1] !== 1'b1 || rep_rst_at[period] !== 1'b0) begin
                fail($sformatf("window %0d has rep_rst %b before and %b during it", step + 1,
                               rep_rst_at[period - 1], rep_rst_at[period]));
            end
            if (chop_first[period] !== 1'b0 || chop_second[period] !== 1'b1) begin
                fail($sformatf("window %0d has chop %b then %b across its falling edge, not 0 then 1",
                               step + 1, chop_first[period], chop_second[period]));
            end
            if (strobe_at[period] !== 1'b0 || strobe_at[period + 1] !== 1'b1) begin
                fail($sformatf("window %0d has strobe %b during it and %b after its closing edge, not 0 then 1",
                               step + 1, strobe_at[period], strobe_at[period + 1]));
            end
            if (step < STEPS && code_at[period] !== trial(step, expected)) begin
                fail($sformatf("window %0d tried code %b, not %b", step + 1, code_at[period],
                               trial(step, expected)));
            end
            if (code_at[period + 1] !== code_at[period]) begin
                fail($sformatf("code moved from %b to %b on the strobe of window %0d", code_at[period],
                               code_at[period + 1], step + 1));
            end
        end

        // Check for stray strobes and chops
        strobes = 0;
        for (period = 1; period <= LAST_EDGE; period++) begin
            if (strobe_at[period] === 1'b1 && strobe_at[period - 1] !== 1'b1) begin
                strobes++;
            end
            if (chop_first[period] === 1'b0 && chop_second[period] === 1'b1 && rep_int_at[period] !== 1'b1) begin
                fail($sformatf("chop rose in period %0d, outside a window", period));
            end
        end
        if (strobes != STEPS) begin
            fail($sformatf("%0d strobes, not %0d", strobes, STEPS));
        end

        $display("%s: code %b, done on edge %0d, %0d windows, %0d errors so far", label, code_at[DONE_EDGE],
                 first_done, windows, errors);
    endtask

    initial begin
        // Every crossing
        for (int crossing_code = 0; crossing_code < 32; crossing_code++) begin
            start($sformatf("crossing %0d", crossing_code), CROSSING, crossing_code);
            finish(5'(crossing_code));
        end

        // A comparator that never trips and one that always trips
        start("comparator stuck low", STUCK_LOW, 0);
        finish(5'd0);
        start("comparator stuck high", STUCK_HIGH, 0);
        finish(5'd31);

        // rst_n falling in the wait, in a window after the chop and with the strobe high
        start("aborted in the wait", CROSSING, 21);
        abort(30, 10.0);
        start("restart after the wait", CROSSING, 10);
        finish(5'd10);

        start("aborted in window 3", CROSSING, 21);
        abort(73, 30.0);
        start("restart after window 3", CROSSING, 6);
        finish(5'd6);

        start("aborted with the strobe high", CROSSING, 5);
        abort(67, 5.0);
        start("restart after the strobe", CROSSING, 27);
        finish(5'd27);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
