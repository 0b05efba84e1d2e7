module rtl_fatal_tb;
    initial begin
        $display("failures = 0");
        $display("rtl_fatal_tb: end of simulation");
        $fatal(1, "stopped");
    end
endmodule
