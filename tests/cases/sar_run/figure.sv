// Runner case with two failures

module figure;
    initial begin
        $display("FAIL case: first check");
        $display("FAIL case: second check");
        $display("errors = 2");
        $finish;
    end
endmodule
