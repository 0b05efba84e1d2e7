// Self-checking testbench of the calibration search around the calibration chain's model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS  = 100.0;   // 10 MHz
    localparam int  DONE_EDGES = 19;      // clock edges from en rising to done
    localparam real LIMIT_NS   = 5000.0;  // calibration time limit
    localparam int  BITS       = 6;
    localparam int  WATCH      = 40;      // clock edges allowed for one search
    localparam int  HOLD_WATCH = 5;       // clock edges watched after the outcome

    // Search states, in the order of the design's encoding
    localparam int WAIT_BIAS = 0;
    localparam int SETTLE    = 1;
    localparam int COMPARE   = 2;
    localparam int FINISH    = 3;
    localparam int HOLD      = 4;
    localparam int SYNC      = -1;        // en still in the synchroniser

    // CALIBRATION CHAIN SETTINGS
    localparam real BASE_V    = 0.80;     // vbias at code 0
    localparam real STEP_V    = 2.0e-3;   // vbias step a code
    localparam real BOW_V     = 3.0e-3;   // bow of the DAC curve at mid-range
    localparam real VT_V      = 0.0268;   // n * VT of the replica
    localparam real SENSE_OHM = 1000.0;
    localparam real REF_OHM   = 1050.0;
    localparam real IREF_A    = 200.0e-6;
    localparam real DECISION_NS = 25.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       cmp_clk;
    logic       done;
    logic       cal_err;

    cal_search dut (.clk, .rst_n, .en, .cmp, .code, .cmp_clk, .done, .cal_err);
    molvane_cal_model model (.code, .en, .cmp_clk, .cmp);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // EDGE AND PULSE COUNTERS
    // Blocking updates at the clock edge run before the design's outputs
    // change, so an output rising at an edge sees that edge counted.
    int  edges = 0;
    int  start_edge;
    real start_ns;
    int  outcome_edge;                    // edge at which done or cal_err first rose
    real outcome_ns;
    int  pulses;

    always @(posedge clk) edges = edges + 1;

    always @(posedge done or posedge cal_err)
        if (outcome_edge < 0) begin
            outcome_edge = edges;
            outcome_ns = $realtime;
        end

    always @(posedge cmp_clk) pulses = pulses + 1;

    // BOOKKEEPING
    int    failures = 0;
    int    cases = 0;
    int    failed_cases = 0;
    int    case_start_failures;
    string case_name;

    task automatic fail(input string what);
        $display("FAIL %s: %s", case_name, what);
        failures = failures + 1;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        cases = cases + 1;
        case_start_failures = failures;
    endtask

    task automatic end_case();
        if (failures > case_start_failures)
            failed_cases = failed_cases + 1;
    endtask

    function automatic string state_name(input int state);
        case (state)
            SYNC:      return "the enable synchroniser";
            WAIT_BIAS: return "waiting for bias";
            SETTLE:    return "settle";
            COMPARE:   return "compare";
            FINISH:    return "finish";
            HOLD:      return "hold";
            default:   return $sformatf("unknown state %0d", state);
        endcase
    endfunction

    // MODEL SETUP
    // The DAC curve is a 2 mV a code line with a 3 mV bow. The replica's
    // saturation current puts the threshold at target, a code position that
    // may lie off the table, and the offset is given in sense steps.
    function automatic real table_v(input real position);
        real x;
        x = position / 63.0;
        return BASE_V + STEP_V * position + BOW_V * 4.0 * x * (1.0 - x);
    endfunction

    task automatic configure(input real target, input real offset_steps);
        real threshold_a, step_v;
        for (int index = 0; index < 64; index++)
            model.vbias_v[index] = table_v(index);
        model.vbias_off_v = 0.1;
        model.replica_vt_v = VT_V;
        model.sense_ohm = SENSE_OHM;
        model.ref_ohm = REF_OHM;
        model.iref_a = IREF_A;
        threshold_a = REF_OHM * IREF_A / SENSE_OHM;
        model.replica_is_a = threshold_a / $exp(table_v(target) / VT_V);
        step_v = REF_OHM * IREF_A * ($exp(STEP_V / VT_V) - 1.0);
        model.offset_v = offset_steps * step_v;
        model.decision_ns = DECISION_NS;
    endtask

    // STIMULUS
    // en and rst_n change at a chosen time after a clock edge, never on it.
    task automatic after_edge(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
    endtask

    task automatic start_timing();
        start_edge = edges;
        start_ns = $realtime;
        outcome_edge = -1;
        pulses = 0;
    endtask

    task automatic raise_en(input real phase_ns);
        after_edge(phase_ns);
        en = 1'b1;
        start_timing();
    endtask

    // CHECKS
    task automatic expect_cleared(input string when);
        if (code !== 6'd0)
            fail($sformatf("code %b %s, not 000000", code, when));
        if (done !== 1'b0)
            fail($sformatf("done %b %s", done, when));
        if (cal_err !== 1'b0)
            fail($sformatf("cal_err %b %s", cal_err, when));
        if (cmp_clk !== 1'b0)
            fail($sformatf("cmp_clk %b %s", cmp_clk, when));
    endtask

    task automatic expect_idle(input int cycles, input string when);
        repeat (cycles) begin
            @(negedge clk);
            expect_cleared(when);
        end
    endtask

    task automatic expect_state(input int state);
        int now;
        now = dut.search_clear_n === 1'b1 ? int'(dut.state) : SYNC;
        if (now != state)
            fail($sformatf("the search was in %s, not %s, when the event came",
                           state_name(now), state_name(state)));
    endtask

    // One search from start_timing to its outcome and a few cycles of hold.
    // An in-range target must end with done within one step of the ideal
    // code, an out-of-range one with cal_err at code 0 or 63.
    task automatic check_search(input int bound);
        int ideal, held_code, held_pulses;
        bit moved, flags_wrong, clock_high;
        ideal = model.ideal_code();

        while (done !== 1'b1 && cal_err !== 1'b1 && edges - start_edge < WATCH)
            @(negedge clk);
        if (done !== 1'b1 && cal_err !== 1'b1) begin
            fail($sformatf("neither done nor cal_err within %0d clock cycles", WATCH));
            return;
        end

        if (bound < 0) begin
            if (done !== 1'b0 || cal_err !== 1'b1)
                fail($sformatf("done %b cal_err %b with the target below code 0", done, cal_err));
            if (code !== 6'd0)
                fail($sformatf("code %0d with the target below code 0, not 0", code));
        end else if (bound > 0) begin
            if (done !== 1'b0 || cal_err !== 1'b1)
                fail($sformatf("done %b cal_err %b with the target above code 63", done, cal_err));
            if (code !== 6'd63)
                fail($sformatf("code %0d with the target above code 63, not 63", code));
        end else begin
            if (done !== 1'b1 || cal_err !== 1'b0)
                fail($sformatf("done %b cal_err %b with the target in range", done, cal_err));
            if ($isunknown(code) || int'(code) > ideal + 1 || int'(code) < ideal - 1)
                fail($sformatf("code %0d, ideal code %0d", code, ideal));
        end

        if (outcome_edge - start_edge != DONE_EDGES)
            fail($sformatf("outcome on clock edge %0d after the start, not %0d",
                           outcome_edge - start_edge, DONE_EDGES));
        if (outcome_ns - start_ns >= LIMIT_NS)
            fail($sformatf("outcome %.1f ns after the start, limit %.0f ns",
                           outcome_ns - start_ns, LIMIT_NS));
        if (pulses != BITS)
            fail($sformatf("%0d cmp_clk pulses, not %0d", pulses, BITS));

        // Each kind of hold fault is reported once
        held_code = code;
        held_pulses = pulses;
        moved = 0;
        flags_wrong = 0;
        clock_high = 0;
        repeat (HOLD_WATCH) begin
            @(negedge clk);
            moved |= code !== held_code[5:0];
            flags_wrong |= bound == 0 ? done !== 1'b1 || cal_err !== 1'b0
                                      : done !== 1'b0 || cal_err !== 1'b1;
            clock_high |= cmp_clk !== 1'b0;
        end
        if (moved)
            fail($sformatf("code moved from %0d in hold", held_code));
        if (flags_wrong)
            fail("done or cal_err wrong in hold");
        if (clock_high)
            fail("cmp_clk high in hold");
        if (pulses != held_pulses)
            fail($sformatf("%0d cmp_clk pulses in hold", pulses - held_pulses));
    endtask

    task automatic drop_en(input real phase_ns);
        after_edge(phase_ns);
        en = 1'b0;
        #1;
        expect_cleared("1 ns after en fell");
        expect_idle(3, "with en low");
    endtask

    // CASES
    task automatic search_case(input string name, input real target, input real offset_steps,
                               input int bound, input real rise_ns, input real fall_ns);
        begin_case(name);
        configure(target, offset_steps);
        if (bound == 0 && (model.ideal_code() < target - 1.5 || model.ideal_code() > target + 1.5))
            fail($sformatf("the model puts the ideal code at %0d, not near %.1f",
                           model.ideal_code(), target));
        raise_en(rise_ns);
        check_search(bound);
        drop_en(fall_ns);
        end_case();
    endtask

    // en falls a given number of clock edges after it rose, in the named
    // state, and the next enable must run a whole search.
    task automatic abort_case(input string name, input real target, input int bound,
                              input int fall_edges, input int state,
                              input real rise_ns, input real fall_ns);
        begin_case(name);
        configure(target, 0.3);
        raise_en(rise_ns);
        repeat (fall_edges) @(posedge clk);
        #(fall_ns);
        expect_state(state);
        en = 1'b0;
        #1;
        expect_cleared("1 ns after en fell");
        expect_idle(3, "with en low");
        raise_en(PERIOD_NS - rise_ns);
        check_search(bound);
        drop_en(fall_ns);
        end_case();
    endtask

    // rst_n is asserted mid-search and released with en still high, which
    // must start a new search from the release.
    task automatic reset_mid_search(input string name, input int fall_edges, input int state,
                                    input real assert_ns, input real release_ns);
        begin_case(name);
        configure(31.3, -0.3);
        raise_en(41.0);
        repeat (fall_edges) @(posedge clk);
        #(assert_ns);
        expect_state(state);
        rst_n = 1'b0;
        #1;
        expect_cleared("1 ns after rst_n was asserted");
        expect_idle(3, "with rst_n asserted");
        after_edge(release_ns);
        rst_n = 1'b1;
        start_timing();
        check_search(0);
        drop_en(88.0);
        end_case();
    endtask

    // rst_n is asserted in hold and en falls while it is asserted.
    task automatic reset_in_hold(input string name);
        begin_case(name);
        configure(45.7, 0.2);
        raise_en(12.0);
        check_search(0);
        after_edge(33.0);
        expect_state(HOLD);
        rst_n = 1'b0;
        #1;
        expect_cleared("1 ns after rst_n was asserted");
        after_edge(61.0);
        en = 1'b0;
        expect_idle(2, "with rst_n asserted and en low");
        after_edge(27.0);
        rst_n = 1'b1;
        expect_idle(3, "after reset with en low");
        raise_en(74.0);
        check_search(0);
        drop_en(19.0);
        end_case();
    endtask

    // en pulses high for less than a clock period, between two edges.
    task automatic short_enable(input string name);
        begin_case(name);
        configure(20.4, -0.2);
        after_edge(20.0);
        en = 1'b1;
        #(40.0);
        en = 1'b0;
        #1;
        expect_cleared("after a 40 ns en pulse");
        expect_idle(6, "after a 40 ns en pulse");
        raise_en(53.0);
        check_search(0);
        drop_en(47.0);
        end_case();
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        #(3.0 * PERIOD_NS + 37.0);
        rst_n = 1'b1;
        case_name = "idle";
        expect_idle(3, "after reset with en low");

        // Targets near the bottom, middle and top, offsets of both signs
        search_case("bottom_offset_high", 4.3, 0.45, 0, 3.0, 71.0);
        search_case("bottom_offset_low", 4.3, -0.45, 0, 97.0, 12.5);
        search_case("middle_offset_high", 31.3, 0.45, 0, 49.0, 50.5);
        search_case("middle_offset_low", 31.3, -0.45, 0, 51.0, 0.5);
        search_case("top_offset_high", 58.6, 0.45, 0, 0.5, 99.5);
        search_case("top_offset_low", 58.6, -0.45, 0, 66.0, 33.0);
        search_case("middle_no_offset", 32.5, 0.0, 0, 18.0, 82.0);

        // Targets off the code range
        search_case("below_code_0", -4.0, 0.3, -1, 29.0, 8.0);
        search_case("above_code_63", 67.5, -0.3, 1, 84.0, 91.0);

        // en falling in every state of the search
        abort_case("en_falls_in_synchroniser", 31.3, 0, 1, SYNC, 38.0, 22.0);
        abort_case("en_falls_waiting_for_bias", 31.3, 0, 4, WAIT_BIAS, 7.0, 64.0);
        abort_case("en_falls_in_settle_bit_5", 31.3, 0, 6, SETTLE, 93.0, 3.0);
        abort_case("en_falls_in_compare_bit_5", 31.3, 0, 7, COMPARE, 15.0, 49.0);
        abort_case("en_falls_in_compare_bit_2", 31.3, 0, 13, COMPARE, 44.0, 76.0);
        abort_case("en_falls_in_settle_bit_0", 31.3, 0, 16, SETTLE, 59.0, 26.0);
        abort_case("en_falls_in_compare_bit_0", 31.3, 0, 17, COMPARE, 81.0, 97.0);
        abort_case("en_falls_in_finish", 31.3, 0, 18, FINISH, 26.0, 55.0);
        abort_case("en_falls_in_hold", 31.3, 0, 24, HOLD, 36.0, 17.0);
        abort_case("en_falls_in_hold_with_cal_err", 67.5, 1, 24, HOLD, 62.0, 43.0);
        short_enable("en_pulse_shorter_than_a_cycle");

        // rst_n asserted mid-search and in hold
        reset_mid_search("reset_in_compare_en_held", 13, COMPARE, 63.0, 31.0);
        reset_mid_search("reset_waiting_for_bias_en_held", 3, WAIT_BIAS, 11.0, 89.0);
        reset_in_hold("reset_in_hold_en_falls");

        $display("logic_tb: %0d cases, %0d failing", cases, failed_cases);
        $display("failures = %0d", failures);
        $display("logic_tb: end of simulation");
        $finish;
    end

    // Every wait above is bounded, so this fires only on a hung bench.
    initial begin
        #(20.0e6);
        $fatal(1, "logic_tb: stopped at 20 ms of simulated time");
    end

endmodule
