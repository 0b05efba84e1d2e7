module rtl_good_tb;
    initial begin
        $display("FAIL made_up_case: code 3, ideal code 7");
        $display("failures = 3");
        $display("rtl_good_tb: end of simulation");
        $finish;
    end
endmodule
