// Real-number model of the analog path: sampler and coarse DAC, residue amplifier, fine array with its trims,
// and the comparator. Every figure comes from block runs of the same corner and sample, read from a parameter
// file by load(). The sequencer drives the controls exactly as it drives the transistors, and the comparator
// decides on the rising edge in the middle of each clock.
`timescale 1ns/1ps

module analog_model (
    input  logic       clk,
    input  real        vin,           // differential input, V
    input  real        vin_slope,     // its slope at the same instant, V/s
    input  logic       track,
    input  logic       hold_top,
    input  logic       follow,
    input  logic       reset_top,
    input  logic       centre,
    input  logic [3:0] coarse,
    input  logic [2:0] seg,
    input  logic [3:0] fine_bit,
    input  logic [8:0] offset,
    input  logic [6:0] slope,
    output logic       decision
);

    localparam int MAX_POINTS = 2048;
    localparam int MAX_LEVEL_POINTS = 4;

    // amplifier DC curve A(u), differential volts
    real amp_u [MAX_POINTS];
    real amp_a [MAX_POINTS];
    int  amp_points = 0;

    // Sampler: top plates = k * (DAC - v_s + e(c, v_s)), with v_s = v + (t0 + t1 v + t2 v^2) dv/dt. The error
    // e is read at the fine sample after each code's own trial sequence, at a few inputs per code.
    real k = 0.0;
    real level_input [16][MAX_LEVEL_POINTS];
    real level_error [16][MAX_LEVEL_POINTS];
    int  level_points [16];
    real track_delay [3];
    bit  track_delay_given = 1'b0;

    // fine array: F = f0 - sum(bit * step), read by the comparator as alpha * (F - A)
    real alpha = 0.0;
    real f0 = 0.0;
    real seg_step [3];
    real bit_step [4];
    real offset_step [9];
    real slope_step [7];

    // Amplifier settling. In the coarse decisions the fine top plates float, and a step that starts in
    // saturation settles with its own time constant; the fine sample is taken with the top plates reset.
    real tau_coarse = 0.0;
    real tau_saturated = 0.0;
    real saturated_swing = 0.0;
    real tau_fine = 0.0;

    // comparator, whose offset differs between the coarse and the fine common mode
    real comparator_offset_coarse = 0.0;
    real comparator_offset_fine = 0.0;
    real decide_at_1mv = 0.0;
    real regeneration = 0.0;
    real half_period = 15.625e-9;

    // rms noise, each where it enters: sampled input, fine sample at the amplifier output, comparator input
    real noise_sampled = 0.0;
    real noise_fine_sample = 0.0;
    real noise_comparator = 0.0;
    bit  noise_on = 1'b1;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // seeded normal draws
    longint unsigned state = 64'h9e3779b97f4a7c15;

    function automatic real uniform();
        real value;
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        value = state >> 11;
        return (value + 0.5) / 9007199254740992.0;
    endfunction

    // two statements, so that the order of the two draws is the same in every simulator
    function automatic real normal();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    function automatic real draw(input real sigma);
        return noise_on ? sigma * normal() : 0.0;
    endfunction

    // parameter file
    task automatic fail(input string what);
        $display("MODEL ERROR: %s", what);
        $fatal(1);
    endtask

    task automatic set_period(input real period);
        half_period = period / 2.0;
    endtask

    // amplifier_only reads the curve and tau_fine alone, for comparisons of the amplifier with the core
    task automatic load(input string path, input longint unsigned seed, input bit with_noise,
                        input bit amplifier_only = 1'b0);
        int fd, n, index, scalars, levels, steps, delays, settling;
        string key;
        real value, second;

        fd = $fopen(path, "r");
        if (fd == 0)
            fail({"can't open ", path});
        scalars = 0;
        levels = 0;
        steps = 0;
        delays = 0;
        settling = 0;
        for (int c = 0; c < 16; c++)
            level_points[c] = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s", key);
            if (n != 1)
                break;
            if (key == "amp") begin
                n = $fscanf(fd, "%g %g", value, second);
                if (n != 2 || amp_points >= MAX_POINTS)
                    fail("bad amplifier point");
                if (amp_points > 0 && value <= amp_u[amp_points - 1])
                    fail("amplifier inputs must rise");
                amp_u[amp_points] = value;
                amp_a[amp_points] = second;
                amp_points++;
            end else if (key == "level_point") begin
                n = $fscanf(fd, "%d %g %g", index, value, second);
                if (n != 3 || index < 0 || index > 15 || level_points[index] >= MAX_LEVEL_POINTS)
                    fail("bad level point");
                if (level_points[index] > 0 && value <= level_input[index][level_points[index] - 1])
                    fail("a code's level points must rise in input");
                level_input[index][level_points[index]] = value;
                level_error[index][level_points[index]] = second;
                level_points[index]++;
                levels |= 1 << index;
            end else if (key == "seg_step" || key == "bit_step" || key == "offset_step" || key == "slope_step"
                         || key == "track_delay") begin
                n = $fscanf(fd, "%d %g", index, value);
                if (n != 2)
                    fail({"bad line of ", key});
                if (key == "track_delay" && index >= 0 && index < 3) begin
                    track_delay[index] = value;
                    delays |= 1 << index;
                end else if (key == "seg_step" && index >= 0 && index < 3) begin
                    seg_step[index] = value;
                    steps |= 1 << index;
                end else if (key == "bit_step" && index >= 0 && index < 4) begin
                    bit_step[index] = value;
                    steps |= 1 << (3 + index);
                end else if (key == "offset_step" && index >= 0 && index < 9) begin
                    offset_step[index] = value;
                    steps |= 1 << (7 + index);
                end else if (key == "slope_step" && index >= 0 && index < 7) begin
                    slope_step[index] = value;
                    steps |= 1 << (16 + index);
                end else
                    fail({"index out of range for ", key});
            end else begin
                n = $fscanf(fd, "%g", value);
                if (n != 1)
                    fail({"no value for ", key});
                if (key == "k") begin k = value; scalars |= 1; end
                else if (key == "comparator_offset_coarse") begin comparator_offset_coarse = value; scalars |= 2; end
                else if (key == "alpha") begin alpha = value; scalars |= 4; end
                else if (key == "f0") begin f0 = value; scalars |= 8; end
                else if (key == "tau_fine") begin tau_fine = value; scalars |= 16; end
                else if (key == "tau_coarse") begin tau_coarse = value; settling |= 1; end
                else if (key == "tau_saturated") begin tau_saturated = value; settling |= 2; end
                else if (key == "saturated_swing") begin saturated_swing = value; settling |= 4; end
                else if (key == "comparator_offset_fine") begin comparator_offset_fine = value; scalars |= 32; end
                else if (key == "decide_at_1mv") begin decide_at_1mv = value; scalars |= 64; end
                else if (key == "regeneration") begin regeneration = value; scalars |= 128; end
                else if (key == "noise_sampled") begin noise_sampled = value; scalars |= 256; end
                else if (key == "noise_fine_sample") begin noise_fine_sample = value; scalars |= 512; end
                else if (key == "noise_comparator") begin noise_comparator = value; scalars |= 1024; end
                else fail({"unknown key ", key});
            end
        end
        $fclose(fd);

        // every figure is needed
        if (amplifier_only) begin
            if (amp_points < 2 || tau_fine <= 0.0)
                fail({path, " lacks the amplifier curve or tau_fine"});
        end else if (scalars != 2047 || levels != 'hffff || steps != 'h7fffff || settling != 7
                     || !(delays == 0 || delays == 7))
            fail($sformatf("%s lacks figures (scalars %h, levels %h, steps %h, settling %h, delays %h)", path,
                           scalars, levels, steps, settling, delays));
        else if (amp_points < 2 || k <= 0.0 || alpha <= 0.0 || tau_fine <= 0.0 || tau_coarse <= 0.0
                 || tau_saturated <= 0.0 || saturated_swing <= 0.0 || regeneration <= 0.0)
            fail("the amplifier curve, k, alpha, the time constants and the saturated swing must be positive");
        track_delay_given = delays == 7;

        state = seed ^ 64'h9e3779b97f4a7c15;
        if (state == 0)
            state = 1;
        noise_on = with_noise;
    endtask

    // amplifier, linear between the curve's points and held flat past its ends
    function automatic real amplifier(input real u);
        int low, high, middle;
        if (u <= amp_u[0])
            return amp_a[0];
        if (u >= amp_u[amp_points - 1])
            return amp_a[amp_points - 1];
        low = 0;
        high = amp_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (amp_u[middle] <= u)
                low = middle;
            else
                high = middle;
        end
        return amp_a[low] + (amp_a[high] - amp_a[low]) * (u - amp_u[low]) / (amp_u[high] - amp_u[low]);
    endfunction

    // sampling error of a code at an input, linear between its points and held past the end ones
    function automatic real sampling_error(input logic [3:0] code, input real v);
        int last;
        last = level_points[code] - 1;
        if (v <= level_input[code][0])
            return level_error[code][0];
        if (v >= level_input[code][last])
            return level_error[code][last];
        for (int i = 1; i <= last; i++)
            if (v < level_input[code][i])
                return level_error[code][i - 1] + (level_error[code][i] - level_error[code][i - 1])
                       * (v - level_input[code][i - 1]) / (level_input[code][i] - level_input[code][i - 1]);
        return level_error[code][last];
    endfunction

    // coarse DAC, differential, with the centre half-unit
    function automatic real dac(input logic [3:0] code, input logic with_centre);
        return 0.1 * code - 0.8 + (with_centre ? 0.05 : 0.0);
    endfunction

    // fine array level; a rising code lowers F
    function automatic real fine_level(input logic [2:0] s, input logic [3:0] d, input logic [8:0] o, input logic [6:0] m);
        real total;
        total = 0.0;
        for (int b = 0; b < 3; b++) if (s[b]) total += seg_step[b];
        for (int b = 0; b < 4; b++) if (d[b]) total += bit_step[b];
        for (int b = 0; b < 9; b++) if (o[b]) total += offset_step[b];
        for (int b = 0; b < 7; b++) if (m[b]) total += slope_step[b];
        return f0 - total;
    endfunction

    // amplifier output at a coarse decision, half a clock after its input stepped; the time constant runs from
    // tau_coarse for a vanishing step to tau_saturated for a step of saturated_swing or more
    function automatic real coarse_decision_output(input real u_now, input real u_earlier);
        real swing, share;
        swing = amplifier(u_earlier) - amplifier(u_now);
        share = magnitude(swing) / saturated_swing;
        if (share > 1.0)
            share = 1.0;
        return amplifier(u_now) + $exp(-half_period / (tau_coarse + (tau_saturated - tau_coarse) * share)) * swing;
    endfunction

    // amplifier output at the fine sample, after one clock of settling from the clock before
    function automatic real fine_sample_output(input real u_now, input real u_earlier);
        return amplifier(u_now) + $exp(-2.0 * half_period / tau_fine) * (amplifier(u_earlier) - amplifier(u_now));
    endfunction

    // state of the frame
    real sampled;        // input held by the bottom plates
    real u;              // amplifier input now
    real u_before;       // amplifier input in the clock before
    real a_reference;    // amplifier output stored at the first release
    real a_fine;         // amplifier output stored at the fine sample
    real a_now;          // amplifier output at the decision

    initial begin
        decision = 1'b0;
        sampled = 0.0;
        u = 0.0;
        u_before = 0.0;
        a_reference = 0.0;
        a_fine = 0.0;
    end

    // Switch events are taken 1 ps after each falling clock edge, once the sequencer's controls have settled,
    // because its combinational outputs can glitch within the edge's time step.
    logic track_before = 1'b1, reset_top_before = 1'b1;
    always @(negedge clk) begin
        #0.001;

        // sampling: the gates lag the input by a delay that follows their on-resistance
        if (track_before && !track) begin
            if (vin_slope != 0.0 && !track_delay_given)
                fail("a moving input needs the sampler's track delay");
            sampled = vin + (track_delay[0] + track_delay[1] * vin + track_delay[2] * vin * vin) * vin_slope
                      + draw(noise_sampled);
        end

        // top-plate releases: the first stores A(0), the one at the end of the transfer clock is the fine sample
        if (reset_top_before && !reset_top) begin
            if (!centre)
                a_reference = amplifier(0.0) + draw(noise_fine_sample);
            else
                a_fine = fine_sample_output(u, u_before) + draw(noise_fine_sample);
        end

        track_before = track;
        reset_top_before = reset_top;
    end

    // comparator, mid-clock: the DAC and the amplifier have had the low half to settle. A decision that takes
    // longer than the high half is cut off by the reset, and the SR latch then holds the previous one.
    real difference, overdrive, decide_time;
    always @(posedge clk) begin
        if (track) begin
            u_before = 0.0;
            u = 0.0;
        end else begin
            u_before = u;
            u = k * (dac(coarse, centre) - sampled + sampling_error(coarse, sampled));
        end

        if (follow) begin
            a_now = coarse_decision_output(u, u_before);
            difference = alpha * (a_now - a_reference);
        end else begin
            difference = alpha * (fine_level(seg, fine_bit, offset, slope) - a_fine);
        end
        overdrive = difference - (follow ? comparator_offset_coarse : comparator_offset_fine) + draw(noise_comparator);
        decide_time = decide_at_1mv + regeneration * $ln(1.0e-3 / (magnitude(overdrive) + 1.0e-15));
        if (decide_time < half_period)
            decision <= overdrive > 0.0;
    end

endmodule
