// Calibration model

`timescale 1ns / 1ps

package cal_model_pkg;

    localparam logic [1:0] CROSSING   = 2'd0;
    localparam logic [1:0] STUCK_LOW  = 2'd1;
    localparam logic [1:0] STUCK_HIGH = 2'd2;

endpackage

module cal_model (
    input  logic [1:0] kind,
    input  int         crossing,
    input  logic [4:0] code,
    input  logic       rep_half,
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

    // Replica above threshold while the trial code, plus half a code with rep_half, lies below the crossing
    // The crossing is given in hundredths of a code, so that a case can sit just either side of a half step.
    always @(posedge strobe) begin
        if (cal_pd === 1'b0) begin
            if (rep_half !== 1'b0 && rep_half !== 1'b1) begin
                decision <= #(DECIDE_NS) 1'bx;
            end else begin
                decision <= #(DECIDE_NS) (100 * int'(code) + (rep_half ? 50 : 0) < crossing);
            end
        end
    end

    assign comp = (kind == STUCK_LOW)  ? 1'b0 :
                  (kind == STUCK_HIGH) ? 1'b1 :
                  decision;

endmodule
