// Calibration model

`timescale 1ns / 1ps

package cal_model_pkg;

    localparam logic [1:0] CROSSING   = 2'd0;
    localparam logic [1:0] STUCK_LOW  = 2'd1;
    localparam logic [1:0] STUCK_HIGH = 2'd2;

endpackage

module cal_model (
    input  logic [1:0] kind,
    input  logic [4:0] crossing,
    input  logic [4:0] code,
    input  logic       strobe,
    input  logic       cal_pd,
    output logic       comp
);

    import cal_model_pkg::*;

    // The comparator decides within 10 ns of the strobe.
    localparam real DECIDE_NS = 5.0;

    logic decision = 1'bx;

    // Drop the held decision at power-down, so that a SAR reading comp outside a search gets X
    always @(posedge cal_pd) begin
        decision = 1'bx;
    end

    // Replica above threshold while the trial code is at most the crossing
    always @(posedge strobe) begin
        if (cal_pd === 1'b0) begin
            decision <= #(DECIDE_NS) (code <= crossing);
        end
    end

    assign comp = (kind == STUCK_LOW)  ? 1'b0 :
                  (kind == STUCK_HIGH) ? 1'b1 :
                  decision;

endmodule
