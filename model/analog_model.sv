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

    localparam int MAX_POINTS = 1024;

    // amplifier DC curve A(u), differential volts
    real amp_u [MAX_POINTS];
    real amp_a [MAX_POINTS];
    int  amp_points = 0;

    // sampler: top plates = k * (DAC + level_error(c) - v(t + aperture_delay))
    real k = 0.0;
    real level_error [16];
    real aperture_delay = 0.0;

    // fine array: F = f0 - sum(bit * step), read by the comparator as alpha * (F - A)
    real alpha = 0.0;
    real f0 = 0.0;
    real seg_step [3];
    real bit_step [4];
    real offset_step [9];
    real slope_step [7];

    // amplifier settling and comparator
    real tau = 0.0;
    real comparator_offset = 0.0;
    real decide_at_1mv = 0.0;
    real regeneration = 0.0;
    real half_period = 15.625e-9;

    // rms noise, each where it enters: sampled input, fine sample at the amplifier output, comparator input
    real noise_sampled = 0.0;
    real noise_fine_sample = 0.0;
    real noise_comparator = 0.0;
    bit  noise_on = 1'b1;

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

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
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

    // amplifier_only reads the curve and tau alone, for comparisons of the amplifier with the core
    task automatic load(input string path, input longint unsigned seed, input bit with_noise,
                        input bit amplifier_only = 1'b0);
        int fd, n, index, scalars, levels, steps;
        string key;
        real value, second;

        fd = $fopen(path, "r");
        if (fd == 0)
            fail({"can't open ", path});
        scalars = 0;
        levels = 0;
        steps = 0;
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
            end else if (key == "level_error" || key == "seg_step" || key == "bit_step" || key == "offset_step"
                         || key == "slope_step") begin
                n = $fscanf(fd, "%d %g", index, value);
                if (n != 2)
                    fail({"bad line of ", key});
                if (key == "level_error" && index >= 0 && index < 16) begin
                    level_error[index] = value;
                    levels |= 1 << index;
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
                else if (key == "aperture_delay") begin aperture_delay = value; scalars |= 2; end
                else if (key == "alpha") begin alpha = value; scalars |= 4; end
                else if (key == "f0") begin f0 = value; scalars |= 8; end
                else if (key == "tau") begin tau = value; scalars |= 16; end
                else if (key == "comparator_offset") begin comparator_offset = value; scalars |= 32; end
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
            if (amp_points < 2 || tau <= 0.0)
                fail({path, " lacks the amplifier curve or tau"});
        end else if (scalars != 2047 || levels != 16'hffff || steps != 23'h7fffff)
            fail($sformatf("%s lacks figures (scalars %h, levels %h, steps %h)", path, scalars, levels, steps));
        else if (amp_points < 2 || k <= 0.0 || alpha <= 0.0 || tau <= 0.0 || regeneration <= 0.0)
            fail("the amplifier curve, k, alpha, tau and the regeneration time constant must be given and positive");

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

    // coarse DAC, differential, with the centre half-unit
    function automatic real dac(input logic [3:0] code, input logic with_centre);
        return 0.1 * code - 0.8 + (with_centre ? 0.05 : 0.0) + level_error[code];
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

    // fraction of a step still unsettled after t, with the amplifier's time constant
    function automatic real unsettled(input real t);
        return $exp(-t / tau);
    endfunction

    // amplifier output at the fine sample, after one clock of settling from the clock before
    function automatic real fine_sample_output(input real u_now, input real u_earlier);
        return amplifier(u_now) + unsettled(2.0 * half_period) * (amplifier(u_earlier) - amplifier(u_now));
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

        // sampling: the bottom plates open a little after track falls
        if (track_before && !track)
            sampled = vin + aperture_delay * vin_slope + draw(noise_sampled);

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
            u = k * (dac(coarse, centre) - sampled);
        end

        if (follow) begin
            a_now = amplifier(u) + unsettled(half_period) * (amplifier(u_before) - amplifier(u));
            difference = alpha * (a_now - a_reference);
        end else begin
            difference = alpha * (fine_level(seg, fine_bit, offset, slope) - a_fine);
        end
        overdrive = difference - comparator_offset + draw(noise_comparator);
        decide_time = decide_at_1mv + regeneration * $ln(1.0e-3 / ($abs(overdrive) + 1.0e-15));
        if (decide_time < half_period)
            decision <= overdrive > 0.0;
    end

endmodule
