// Runner case that ends without its figure

module silent;
    initial begin
        $display("FAIL case: a check that ran");
        $finish;
    end
endmodule
