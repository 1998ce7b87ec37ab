// Runner case that does not compile

module broken;
    initial begin
        $display("errors = 0")
        $finish;
    end
endmodule
