// SAR testbench against the calibration model

`timescale 1ns / 1ps

module sar_bench;

    import cal_model_pkg::*;

    localparam real PERIOD_NS = 50.0;
    localparam int  WAIT_PERIODS = 64;
    localparam int  BITS = 5;
    localparam int  STEPS = BITS + 1;
    localparam int  DONE_EDGE = 88;
    localparam int  LAST_EDGE = DONE_EDGE + 20;
    localparam int  RESET_PERIODS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [4:0] code;
    logic       rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done;

    logic [1:0] kind = CROSSING;
    int         crossing = 0;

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
    logic       rep_half_at[0:LAST_EDGE];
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
        .rep_half(rep_half),
        .cal_pd (cal_pd),
        .done   (done)
    );

    cal_model model (
        .kind    (kind),
        .crossing(crossing),
        .code    (code),
        .rep_half(rep_half),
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
                rep_half_at[edge_count] = rep_half;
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
    always @(code, rep_rst, rep_int, strobe, rep_half, cal_pd, done) begin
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
        if (cal_pd !== 1'b1 || done !== 1'b0 || rep_int !== 1'b0 || strobe !== 1'b0 || chop !== 1'b0
            || rep_half !== 1'b0) begin
            fail($sformatf("%s, cal_pd %b done %b rep_int %b strobe %b chop %b rep_half %b instead of 1 0 0 0 0 0",
                           when, cal_pd, done, rep_int, strobe, chop, rep_half));
        end
    endtask

    // Hold reset, clear the record and release a quarter period after a rising edge
    task automatic start(input string name, input logic [1:0] comparator, input int crossing_hundredths);
        rst_n = 1'b0;
        repeat (RESET_PERIODS) @(posedge clk);
        label = name;
        check_reset($sformatf("in reset after %0d clock periods", RESET_PERIODS));
        kind = comparator;
        crossing = crossing_hundredths;
        edge_count = 0;
        for (int period = 0; period <= LAST_EDGE; period++) begin
            code_at[period]     = 'x;
            rep_rst_at[period]  = 1'bx;
            rep_int_at[period]  = 1'bx;
            strobe_at[period]   = 1'bx;
            rep_half_at[period] = 1'bx;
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

    // Trial code of a bit step for a search whose bit steps end on the given code
    function automatic logic [4:0] trial(input int step, input logic [4:0] final_code);
        int position = BITS - 1 - step;
        return ((final_code >> (position + 1)) << (position + 1)) | (5'd1 << position);
    endfunction

    // Judge the recorded calibration once edge LAST_EDGE has passed
    task automatic finish(input logic [4:0] found, input logic [4:0] expected);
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
            if (step < BITS && code_at[period] !== trial(step, found)) begin
                fail($sformatf("window %0d tried code %b, not %b", step + 1, code_at[period],
                               trial(step, found)));
            end
            if (step == BITS && code_at[period] !== found) begin
                fail($sformatf("the rounding window tried code %b, not the found code %b", code_at[period], found));
            end
            if (code_at[period + 1] !== code_at[period]) begin
                fail($sformatf("code moved from %b to %b on the strobe of window %0d", code_at[period],
                               code_at[period + 1], step + 1));
            end
        end

        // Check the half unit, high from the reset before the rounding window until done
        if (windows == STEPS) begin
            for (period = 0; period <= LAST_EDGE; period++) begin
                if (rep_half_at[period] !== (period >= window_open[BITS] - 1 && period < DONE_EDGE)) begin
                    fail($sformatf("rep_half is %b in period %0d", rep_half_at[period], period));
                    break;
                end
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

        $display("%s: code %0d, done on edge %0d, %0d windows, %0d errors so far", label, code_at[DONE_EDGE],
                 first_done, windows, errors);
    endtask

    initial begin
        // Crossings a third of a code either side of every code
        for (int code_value = 0; code_value < 32; code_value++) begin
            start($sformatf("crossing %0d.30", code_value), CROSSING, 100 * code_value + 30);
            finish(5'(code_value), 5'(code_value));
            start($sformatf("crossing %0d.70", code_value), CROSSING, 100 * code_value + 70);
            finish(5'(code_value), 5'(code_value < 31 ? code_value + 1 : 31));
        end

        // Crossings near a half step, beyond both ends, and one exactly half a step up
        start("crossing just below 12.5", CROSSING, 1245);
        finish(5'd12, 5'd12);
        start("crossing just above 12.5", CROSSING, 1255);
        finish(5'd12, 5'd13);
        start("crossing at 12.5", CROSSING, 1250);
        finish(5'd12, 5'd12);
        start("crossing just above 0.5", CROSSING, 51);
        finish(5'd0, 5'd1);
        start("crossing just below 30.5", CROSSING, 3049);
        finish(5'd30, 5'd30);
        start("crossing at 30.9", CROSSING, 3090);
        finish(5'd30, 5'd31);
        start("crossing at -0.2", CROSSING, -20);
        finish(5'd0, 5'd0);
        start("crossing at 33", CROSSING, 3300);
        finish(5'd31, 5'd31);

        // A comparator that never trips and one that always trips
        start("comparator stuck low", STUCK_LOW, 0);
        finish(5'd0, 5'd0);
        start("comparator stuck high", STUCK_HIGH, 0);
        finish(5'd31, 5'd31);

        // rst_n falling in the wait, in a window after the chop, with the strobe high and in the rounding window
        start("aborted in the wait", CROSSING, 2140);
        abort(30, 10.0);
        start("restart after the wait", CROSSING, 1030);
        finish(5'd10, 5'd10);

        start("aborted in window 3", CROSSING, 2160);
        abort(73, 30.0);
        start("restart after window 3", CROSSING, 660);
        finish(5'd6, 5'd7);

        start("aborted with the strobe high", CROSSING, 520);
        abort(67, 5.0);
        start("restart after the strobe", CROSSING, 2720);
        finish(5'd27, 5'd27);

        start("aborted in the rounding window", CROSSING, 1980);
        abort(85, 30.0);
        start("restart after the rounding window", CROSSING, 1990);
        finish(5'd19, 5'd20);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
