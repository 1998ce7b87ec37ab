// Runner case that stops on a fatal error after its figure

module fatal;
    initial begin
        $display("errors = 0");
        $fatal(1, "case: stopped");
    end
endmodule
