// Reset test of the calibration search: no output may be unknown once rst_n has been asserted.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS   = 100.0;  // 10 MHz
    localparam real DECISION_NS = 25.0;
    localparam int  OUTPUTS     = 9;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       cmp_clk;
    logic       done;
    logic       cal_err;

    logic model_cmp;
    logic cmp_known;                      // the comparator latch has been clocked

    cal_search dut (.clk, .rst_n, .en, .cmp, .code, .cmp_clk, .done, .cal_err);
    molvane_cal_model model (.code, .en, .cmp_clk, .cmp(model_cmp));

    // The comparator's latch holds an unknown value until it is first clocked
    // after en rises, and again once en has fallen.
    assign cmp = cmp_known === 1'b1 ? model_cmp : 1'bx;

    always @(posedge cmp_clk) cmp_known <= #(DECISION_NS) 1'b1;
    always @(negedge en) cmp_known = 1'b0;

    // CLOCK
    // clk is unknown until the first reset phase is over, then runs.
    logic clock_on = 1'b0;

    initial begin
        clk = 1'bx;
        wait (clock_on);
        forever begin
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
        end
    end

    // CHECK POINTS
    logic [OUTPUTS-1:0] seen = '0;        // output bits already found unknown
    int points = 0;

    function automatic string bit_name(input int index);
        if (index < 6)
            return $sformatf("code[%0d]", index);
        case (index)
            6: return "cmp_clk";
            7: return "done";
            default: return "cal_err";
        endcase
    endfunction

    task automatic check(input string point);
        logic [OUTPUTS-1:0] outputs;
        outputs = {cal_err, done, cmp_clk, code};
        points = points + 1;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                $display("UNKNOWN %s is %b at %s", bit_name(index), outputs[index], point);
            end
    endtask

    task automatic check_cycles(input int cycles, input string point);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(negedge clk);
            check($sformatf("%s, cycle %0d", point, cycle));
        end
    endtask

    // Every falling clock edge once the first reset has been released
    logic watching = 1'b0;

    always @(negedge clk)
        if (watching)
            check($sformatf("the falling clock edge at %.0f ns", $realtime));

    // MODEL SETUP
    // A 2 mV a code DAC with the threshold near code 40. It is set after
    // time 0 because the model's own initial block writes some of these.
    task automatic configure();
        for (int index = 0; index < 64; index++)
            model.vbias_v[index] = 0.80 + 2.0e-3 * index;
        model.vbias_off_v = 0.1;
        model.replica_vt_v = 0.0268;
        model.sense_ohm = 1000.0;
        model.ref_ohm = 1050.0;
        model.iref_a = 200.0e-6;
        model.replica_is_a = 210.0e-6 / $exp((0.80 + 2.0e-3 * 40.3) / 0.0268);
        model.offset_v = 0.0;
        model.decision_ns = DECISION_NS;
    endtask

    task automatic after_edge(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
    endtask

    initial begin
        rst_n = 1'bx;
        en = 1'bx;
        cmp_known = 1'b0;

        // Power-up: rst_n asserted with clk, en and cmp unknown
        #10.0;
        rst_n = 1'b0;
        configure();
        #1.0;
        check("rst_n asserted, clk unknown");
        #200.0;
        check("rst_n asserted 200 ns, clk unknown");

        clock_on = 1'b1;
        check_cycles(3, "rst_n asserted, clk running, en unknown");

        // en must be known before rst_n is released
        after_edge(30.0);
        en = 1'b0;
        check_cycles(2, "rst_n asserted, en low");
        after_edge(57.0);
        rst_n = 1'b1;
        watching = 1'b1;
        #1.0;
        check("1 ns after rst_n was released");
        check_cycles(5, "idle after reset");

        // A whole search, cmp unknown until the first comparator clock
        after_edge(23.0);
        en = 1'b1;
        check_cycles(2, "en synchroniser");
        check_cycles(4, "waiting for bias");
        check_cycles(12, "search");
        check_cycles(1, "finish");
        check_cycles(4, "hold");
        if (done !== 1'b1)
            $display("reset_tb: note: done is %b after the first search", done);

        // en falling mid-search
        after_edge(66.0);
        en = 1'b0;
        #1.0;
        check("1 ns after en fell");
        check_cycles(3, "en low after an abort");
        after_edge(9.0);
        en = 1'b1;
        check_cycles(11, "search after an abort");

        // rst_n asserted mid-search with en held, then released
        #(12.0);
        rst_n = 1'b0;
        #1.0;
        check("1 ns after rst_n was asserted mid-search");
        check_cycles(3, "rst_n asserted mid-search");
        after_edge(71.0);
        rst_n = 1'b1;
        check_cycles(25, "search after a mid-search reset");

        // rst_n asserted in hold with en unknown, released with en low
        after_edge(41.0);
        rst_n = 1'b0;
        en = 1'bx;
        #1.0;
        check("1 ns after rst_n was asserted in hold with en unknown");
        check_cycles(3, "rst_n asserted, en unknown");
        en = 1'b0;
        after_edge(18.0);
        rst_n = 1'b1;
        check_cycles(4, "idle after the last reset");

        $display("reset_tb: %0d check points", points);
        $display("unknown_outputs = %0d", $countones(seen));
        $display("reset_tb: end of simulation");
        $finish;
    end

    initial begin
        #(1.0e6);
        $fatal(1, "reset_tb: stopped at 1 ms of simulated time");
    end

endmodule
