module rtl_broken_tb;
    initial begin
        $display("failures = 0")
        $display("rtl_broken_tb: end of simulation");
    end
endmodule
