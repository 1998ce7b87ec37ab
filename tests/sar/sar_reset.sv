// SAR reset test

`timescale 1ns / 1ps

module sar_reset;

    import cal_model_pkg::*;

    localparam real PERIOD_NS = 50.0;
    localparam int  RESET_PERIODS = 10;
    localparam int  LIMIT_PERIODS = 200;
    localparam int  HOLD_PERIODS = 10;
    localparam int  CROSSING = 2260;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp;
    logic       model_comp;
    logic [4:0] code;
    logic       rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done;

    int unknowns = 0;
    int edges = 0;
    logic counting = 1'b0;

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
        .kind    (cal_model_pkg::CROSSING),
        .crossing(CROSSING),
        .code    (code),
        .rep_half(rep_half),
        .strobe  (strobe),
        .cal_pd  (cal_pd),
        .comp    (model_comp)
    );

    // Leave comp unknown until rst_n has been released
    assign comp = (rst_n === 1'b1) ? model_comp : 1'bx;

    // 20 MHz clock
    always #(PERIOD_NS / 2) clk = ~clk;

    // Count unknown output bits at every clock edge once reset has been asserted
    always @(clk) begin
        if (counting) begin
            logic [11:0] outputs;
            int found;
            outputs = {rep_half, done, cal_pd, strobe, chop, rep_int, rep_rst, code};
            found = 0;
            for (int bit_number = 0; bit_number < 12; bit_number++) begin
                if (outputs[bit_number] !== 1'b0 && outputs[bit_number] !== 1'b1) begin
                    found++;
                end
            end
            if (found > 0) begin
                $display("unknown at %0.1f ns: code %b rep_rst %b rep_int %b chop %b strobe %b rep_half %b cal_pd %b done %b",
                         $realtime, code, rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done);
            end
            unknowns += found;
            edges++;
        end
    end

    initial begin
        // Assert reset between clock edges with the clock already running
        #10 rst_n = 1'b0;
        counting = 1'b1;
        $display("sar_reset: rst_n low at %0.1f ns with comp unknown", $realtime);

        // Release a quarter period after a rising edge
        repeat (RESET_PERIODS) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        $display("sar_reset: rst_n released at %0.1f ns", $realtime);

        // Run the calibration through to done and a short hold
        fork
            wait (done === 1'b1);
            repeat (LIMIT_PERIODS) @(posedge clk);
        join_any
        disable fork;
        if (done !== 1'b1) begin
            $display("sar_reset: done did not rise within %0d periods, so the calibration did not finish",
                     LIMIT_PERIODS);
            $finish;
        end
        $display("sar_reset: done at %0.1f ns with code %b", $realtime, code);
        repeat (HOLD_PERIODS) @(posedge clk);

        counting = 1'b0;
        $display("sar_reset: %0d clock edges checked", edges);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
