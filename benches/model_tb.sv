// Testbenches of the real-number model: envelope samples through the RF path, and the calibration search on the chain.
`timescale 1ns / 1ps

// RF PATH
// Reads one sample a line (i q, in sqrt(W)) and writes the model's output in
// the same form. The model has no memory, so the samples are 1 ns apart
// whatever their rate.
module model_rf_tb;

    real    in_i, in_q, out_i, out_q;
    real    sample_i, sample_q;
    string  table_path, input_path, output_path;
    integer source, sink, count, samples;

    molvane_rf_model dut (.in_i, .in_q, .out_i, .out_q);

    initial begin
        in_i = 0.0;
        in_q = 0.0;
        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("input=%s", input_path)
                || !$value$plusargs("output=%s", output_path))
            $fatal(1, "model_rf_tb: +table, +input and +output are needed");
        dut.load(table_path);
        source = $fopen(input_path, "r");
        if (source == 0)
            $fatal(1, "model_rf_tb: cannot open %s", input_path);
        sink = $fopen(output_path, "w");
        if (sink == 0)
            $fatal(1, "model_rf_tb: cannot write %s", output_path);

        samples = 0;
        while (!$feof(source)) begin
            count = $fscanf(source, "%f %f\n", sample_i, sample_q);
            if (count != 2)
                $fatal(1, "model_rf_tb: %s sample %0d is not 'i q'", input_path, samples + 1);
            in_i = sample_i;
            in_q = sample_q;
            #1;
            $fwrite(sink, "%.12e %.12e\n", out_i, out_q);
            samples = samples + 1;
        end
        $fclose(source);
        $fclose(sink);

        $display("points = %0d", dut.points);
        $display("samples = %0d", samples);
        $display("over_range = %0d", dut.over_range);
        $display("model_rf_tb done");
        $finish;
    end

endmodule


// CALIBRATION
// cal_search against the chain's model from this corner's table: reset, then
// en rises and the search runs at 10 MHz.
module model_cal_tb;

    localparam real CLOCK_NS = 100.0;

    logic       clk, rst_n, en, cmp, cmp_clk, done, cal_err;
    logic [5:0] code;
    string      table_path;

    cal_search search (.clk, .rst_n, .en, .cmp, .code, .cmp_clk, .done, .cal_err);
    molvane_cal_model chain (.code, .en, .cmp_clk, .cmp);

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_cal_tb: +table is needed");
        chain.load(table_path);
        #(2.2 * CLOCK_NS) rst_n = 1'b1;
        #(2.0 * CLOCK_NS) en = 1'b1;

        // 19 cycles from en to done; twice that is the limit
        repeat (38) begin
            @(posedge clk);
            if (done || cal_err)
                break;
        end
        if (!(done || cal_err))
            $fatal(1, "model_cal_tb: the search neither finished nor failed");
        if ($isunknown(code))
            $fatal(1, "model_cal_tb: code is unknown");

        $display("cal_code = %0d", code);
        $display("cal_err = %0d", cal_err);
        $display("ideal_code = %0d", chain.ideal_code());
        $display("model_cal_tb done");
        $finish;
    end

endmodule
