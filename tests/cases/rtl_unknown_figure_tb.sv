module rtl_unknown_figure_tb;
    integer failures;
    initial begin
        $display("failures = %0d", failures);
        $display("rtl_unknown_figure_tb: end of simulation");
        $finish;
    end
endmodule
