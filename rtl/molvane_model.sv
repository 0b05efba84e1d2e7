// Real-number model of Molvane: the calibration chain, and the RF path by AM-AM and AM-PM tables.
`timescale 1ns / 1ps

// CALIBRATION CHAIN
// The DAC maps the code to vbias, the replica turns vbias into a current by
// the diode law, and the comparator weighs the replica's sense drop against
// the reference's. Every value below is loaded from a table (load) or set by a
// testbench, after time 0; none has a default that a run could silently use.
module molvane_cal_model (
    input  logic [5:0] code,
    input  logic       en,
    input  logic       cmp_clk,
    output logic       cmp
);

    real vbias_v [0:63];     // DAC output at each code, en high
    real vbias_off_v;        // DAC output with en low
    real replica_is_a;       // replica current = replica_is_a * exp(vbias / replica_vt_v)
    real replica_vt_v;       // n * VT of the replica's law
    real sense_ohm;          // replica mirror resistor to ground
    real iref_a;             // bench reference current
    real ref_ohm;            // reference mirror resistor to ground
    real offset_v;           // comparator input offset, added to the sense side
    real decision_ns;        // cmp_clk rising edge to a settled cmp
    integer loaded;          // number of values set by load

    initial begin
        cmp = 1'b0;
        loaded = 0;
    end

    function automatic real vbias(input logic [5:0] value, input logic enabled);
        return enabled ? vbias_v[value] : vbias_off_v;
    endfunction

    function automatic real replica_a(input real v);
        return replica_is_a * $exp(v / replica_vt_v);
    endfunction

    function automatic real sense_v(input logic [5:0] value);
        return sense_ohm * replica_a(vbias(value, 1'b1));
    endfunction

    function automatic real ref_v();
        return ref_ohm * iref_a;
    endfunction

    // cmp is high when the replica current is above the threshold, so the
    // search clears the bit under test.
    function automatic logic decision(input logic [5:0] value);
        return sense_v(value) + offset_v > ref_v();
    endfunction

    // The code that the search must find: the highest code whose decision is
    // low, or 0 when even code 0 reads high.
    function automatic integer ideal_code();
        integer c;
        ideal_code = 0;
        for (c = 0; c < 64; c = c + 1)
            if (!decision(c[5:0]))
                ideal_code = c;
    endfunction

    always @(posedge cmp_clk)
        cmp <= #(decision_ns) (en ? decision(code) : 1'b0);

    // TABLE
    // One value a line: name, index, value. Scalars take index 0. A line that
    // does not parse, an unknown name or a value left unset stops the run.
    task automatic load(input string path);
        integer fd, count, index;
        logic [63:0] codes_set;
        logic [7:0] scalars_set;
        string name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "molvane_cal_model: cannot open %s", path);
        codes_set = '0;
        scalars_set = '0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %d %f\n", name, index, value);
            if (count != 3 || $isunknown(index))
                $fatal(1, "molvane_cal_model: unreadable line in %s", path);
            if (name == "vbias_v") begin
                if (index < 0 || index > 63)
                    $fatal(1, "molvane_cal_model: vbias_v index %0d", index);
                vbias_v[index] = value;
                codes_set[index] = 1'b1;
            end else begin
                // Icarus cannot take a string as a case expression.
                if (name == "vbias_off_v")       begin vbias_off_v = value;  scalars_set[0] = 1'b1; end
                else if (name == "replica_is_a") begin replica_is_a = value; scalars_set[1] = 1'b1; end
                else if (name == "replica_vt_v") begin replica_vt_v = value; scalars_set[2] = 1'b1; end
                else if (name == "sense_ohm")    begin sense_ohm = value;    scalars_set[3] = 1'b1; end
                else if (name == "iref_a")       begin iref_a = value;       scalars_set[4] = 1'b1; end
                else if (name == "ref_ohm")      begin ref_ohm = value;      scalars_set[5] = 1'b1; end
                else if (name == "offset_v")     begin offset_v = value;     scalars_set[6] = 1'b1; end
                else if (name == "decision_ns")  begin decision_ns = value;  scalars_set[7] = 1'b1; end
                else $fatal(1, "molvane_cal_model: unknown name %s", name);
            end
        end
        $fclose(fd);
        // Each code and scalar must be set, however many lines the file has
        if (codes_set !== '1 || scalars_set !== '1)
            $fatal(1, "molvane_cal_model: %s leaves codes %b and scalars %b unset",
                   path, ~codes_set, ~scalars_set);
        loaded = 72;
    endtask

endmodule

// RF PATH
// The envelope is complex and in sqrt(W), so that P = i^2 + q^2. The input is
// the 79 GHz power delivered into the balun, the output the power into the
// 100 ohm differential load. Between table points the output amplitude
// (AM-AM) and the phase shift (AM-PM) are linear in the input amplitude.
// Below the first point the first point's gain and phase shift hold. Above
// the last point the output amplitude and phase shift of the last point hold,
// as in hard saturation, and over_range counts each such evaluation: the
// table says nothing there.
module molvane_rf_model (
    input  real in_i,        // sqrt(W)
    input  real in_q,
    output real out_i,       // sqrt(W)
    output real out_q
);

    localparam integer MOST_POINTS = 128;
    localparam real    PI = 3.14159265358979323846;

    real    amplitude_in [0:MOST_POINTS-1];      // sqrt(W), ascending
    real    amplitude_out [0:MOST_POINTS-1];     // sqrt(W)
    real    phase_deg [0:MOST_POINTS-1];         // output phase against input
    integer points;                              // table length, set by load
    integer over_range;                          // evaluations above the last point

    initial begin
        points = 0;
        over_range = 0;
        out_i = 0.0;
        out_q = 0.0;
    end

    // Lower point of the segment that holds amplitude a, inside the table
    function automatic integer segment(input real a);
        integer k;
        k = 0;
        while (k < points - 2 && a > amplitude_in[k + 1])
            k = k + 1;
        return k;
    endfunction

    function automatic real share(input real a, input integer k);
        return (a - amplitude_in[k]) / (amplitude_in[k + 1] - amplitude_in[k]);
    endfunction

    // AM-AM
    function automatic real output_amplitude(input real a);
        integer k;
        if (a <= amplitude_in[0])
            return a * amplitude_out[0] / amplitude_in[0];
        if (a >= amplitude_in[points - 1])
            return amplitude_out[points - 1];
        k = segment(a);
        return amplitude_out[k] + share(a, k) * (amplitude_out[k + 1] - amplitude_out[k]);
    endfunction

    // AM-PM
    function automatic real phase_shift_deg(input real a);
        integer k;
        if (a <= amplitude_in[0])
            return phase_deg[0];
        if (a >= amplitude_in[points - 1])
            return phase_deg[points - 1];
        k = segment(a);
        return phase_deg[k] + share(a, k) * (phase_deg[k + 1] - phase_deg[k]);
    endfunction

    // out = A(|in|) / |in| * exp(j phi(|in|)) * in
    always @(in_i or in_q) begin : envelope
        real a, gain, phi;
        a = $sqrt(in_i * in_i + in_q * in_q);
        if (a == 0.0) begin
            out_i = 0.0;
            out_q = 0.0;
        end else begin
            if (points < 2)
                $fatal(1, "molvane_rf_model: driven before a table was loaded");
            if (a > amplitude_in[points - 1])
                over_range = over_range + 1;
            gain = output_amplitude(a) / a;
            phi = phase_shift_deg(a) * PI / 180.0;
            out_i = gain * (in_i * $cos(phi) - in_q * $sin(phi));
            out_q = gain * (in_i * $sin(phi) + in_q * $cos(phi));
        end
    end

    // TABLE
    // One value a line: name, index, value, with amplitude_in_sqrtw,
    // amplitude_out_sqrtw and phase_deg each set exactly once for the indices
    // 0 to N-1. Lines starting with # are comments. A line that does not
    // parse, an unknown name, a repeated or missing index, a value that is
    // not finite or input amplitudes that do not ascend stop the run.
    task automatic load(input string path);
        integer fd, count, index, line_number, k;
        logic [MOST_POINTS-1:0] in_set, out_set, phase_set;
        string line, name, extra;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "molvane_rf_model: cannot open %s", path);
        in_set = '0;
        out_set = '0;
        phase_set = '0;
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number = line_number + 1;
            if (line == "\n" || line[0] == "#")
                continue;
            count = $sscanf(line, "%s %d %f %s", name, index, value, extra);
            if (count != 3 || $isunknown(index) || value != value || value - value != 0.0)
                $fatal(1, "molvane_rf_model: %s line %0d is not 'name index value'", path, line_number);
            if (index < 0 || index >= MOST_POINTS)
                $fatal(1, "molvane_rf_model: %s line %0d: index %0d outside 0 to %0d",
                       path, line_number, index, MOST_POINTS - 1);
            if (name == "amplitude_in_sqrtw") begin
                if (in_set[index])
                    $fatal(1, "molvane_rf_model: %s sets %s %0d twice", path, name, index);
                amplitude_in[index] = value;
                in_set[index] = 1'b1;
            end else if (name == "amplitude_out_sqrtw") begin
                if (out_set[index])
                    $fatal(1, "molvane_rf_model: %s sets %s %0d twice", path, name, index);
                amplitude_out[index] = value;
                out_set[index] = 1'b1;
            end else if (name == "phase_deg") begin
                if (phase_set[index])
                    $fatal(1, "molvane_rf_model: %s sets %s %0d twice", path, name, index);
                phase_deg[index] = value;
                phase_set[index] = 1'b1;
            end else
                $fatal(1, "molvane_rf_model: %s line %0d: unknown name %s", path, line_number, name);
        end
        $fclose(fd);

        count = 0;
        while (count < MOST_POINTS && in_set[count])
            count = count + 1;
        if (count < 2 || in_set !== out_set || in_set !== phase_set
                || (count < MOST_POINTS && in_set >> count != 0))
            $fatal(1, "molvane_rf_model: %s must set all three columns for the indices 0 to N-1, N >= 2",
                   path);
        for (k = 0; k < count; k = k + 1) begin
            if (amplitude_in[k] <= 0.0 || amplitude_out[k] <= 0.0)
                $fatal(1, "molvane_rf_model: %s: amplitude %0d is not positive", path, k);
            if (k > 0 && amplitude_in[k] <= amplitude_in[k - 1])
                $fatal(1, "molvane_rf_model: %s: input amplitudes do not ascend at %0d", path, k);
        end
        points = count;
    endtask

endmodule
