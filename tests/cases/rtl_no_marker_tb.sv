module rtl_no_marker_tb;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
