// Calibration SAR for d_cosim

// vlnggen reorders the ports of the top module, so they are packed into one vector each way.
module sar_cal_cosim (
    input  logic [2:0]  in_vec,
    output logic [11:0] out_vec
);

    logic [4:0] code;
    logic       rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done;

    sar_cal core (
        .clk     (in_vec[0]),
        .rst_n   (in_vec[1]),
        .comp    (in_vec[2]),
        .code    (code),
        .rep_rst (rep_rst),
        .rep_int (rep_int),
        .chop    (chop),
        .strobe  (strobe),
        .rep_half(rep_half),
        .cal_pd  (cal_pd),
        .done    (done)
    );

    assign out_vec = {rep_half, done, cal_pd, strobe, chop, rep_int, rep_rst, code};

endmodule
