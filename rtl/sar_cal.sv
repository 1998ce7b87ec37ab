// Calibration SAR

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] code,
    output logic       rep_rst,
    output logic       rep_int,
    output logic       chop,
    output logic       strobe,
    output logic       rep_half,
    output logic       cal_pd,
    output logic       done
);

    localparam int WAIT_CYCLES = 64;

    typedef enum logic [2:0] {
        WAIT,
        RESET,
        INTEGRATE,
        STROBE,
        DECIDE,
        HOLD
    } state_t;

    state_t     state;
    logic [5:0] wait_count;
    logic [2:0] bit_index;
    logic       rounding;

    // Sequence the search on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 3'd4;
            rounding   <= 1'b0;
            code       <= 5'b10000;
            rep_rst    <= 1'b0;
            rep_int    <= 1'b0;
            strobe     <= 1'b0;
            rep_half   <= 1'b0;
            cal_pd     <= 1'b1;
            done       <= 1'b0;
        end else begin
            case (state)
                // Hold the replica bank in reset through the wait, so that its common mode has settled
                WAIT: begin
                    cal_pd     <= 1'b0;
                    rep_rst    <= 1'b1;
                    wait_count <= wait_count + 6'd1;
                    if (wait_count == 6'(WAIT_CYCLES - 1)) begin
                        state <= RESET;
                    end
                end

                RESET: begin
                    state   <= INTEGRATE;
                    rep_rst <= 1'b0;
                    rep_int <= 1'b1;
                end

                // The window closes on the same edge that strobes the comparator
                INTEGRATE: begin
                    state   <= STROBE;
                    rep_int <= 1'b0;
                    strobe  <= 1'b1;
                end

                STROBE: begin
                    state <= DECIDE;
                end

                DECIDE: begin
                    strobe <= 1'b0;

                    // Round up while the found code plus half a unit still exceeds the threshold
                    if (rounding) begin
                        if (comp && code != 5'd31) begin
                            code <= code + 5'd1;
                        end
                        state    <= HOLD;
                        rep_half <= 1'b0;
                        cal_pd   <= 1'b1;
                        done     <= 1'b1;

                    // Keep the trial bit while the replica still exceeds the threshold
                    end else begin
                        code[bit_index] <= comp;
                        state           <= RESET;
                        rep_rst         <= 1'b1;
                        if (bit_index == 3'd0) begin
                            rounding <= 1'b1;
                            rep_half <= 1'b1;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end
                end

                default: begin
                    state <= HOLD;
                end
            endcase
        end
    end

    // Swap the replica at mid-window on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop <= 1'b0;
        end else if (state == INTEGRATE) begin
            chop <= 1'b1;
        end else if (state == RESET) begin
            chop <= 1'b0;
        end
    end

endmodule
