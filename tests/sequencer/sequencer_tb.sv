// Self-checking testbench of the sequencer on the real-number model of the analog path
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 31.25;
    localparam real LSB = 1.6 / 1024.0;
    localparam longint unsigned SEED = 1;
    localparam int CONVERT = 0;
    localparam int CAL_OFFSET = 1;
    localparam int CAL_SLOPE = 2;
    localparam int NO_POINT = 15;
    localparam int PRINT_LIMIT = 12;

    typedef enum int {
        T_IDLE,
        T_CONVERT_TABLE,
        T_OFFSET_TABLE,
        T_SLOPE_TABLE,
        T_CAL_ORDER,
        T_BEFORE_CAL,
        T_CAL_AFTER,
        T_RAMP_MONOTONIC,
        T_RAMP_ACCURACY,
        T_WIDE_MONOTONIC,
        T_WIDE_ACCURACY,
        T_NO_RAIL,
        T_RAIL_HIGH,
        T_RAIL_LOW,
        T_RAIL_SLOPE,
        T_FULL_SCALE,
        T_RESET,
        T_LOAD,
        T_SLOPE_MASK,
        T_OFFSET_MASK,
        T_UNKNOWN,
        T_COUNT
    } test_t;

    string test_name [T_COUNT];
    int    failures [T_COUNT];
    bit    run_complete = 1'b0;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       mode = 1'b0;
    logic       start = 1'b0;
    logic       decision;
    logic       load = 1'b0;
    logic [4:0] load_addr = '0;
    logic [8:0] load_data = '0;
    logic       track, hold_top, follow, reset_top, centre;
    logic [3:0] coarse;
    logic [2:0] seg;
    logic [3:0] fine_bit;
    logic [8:0] offset;
    logic [6:0] slope;
    logic [3:0] cal_point;
    logic [9:0] code;
    logic       valid;
    logic       rail;

    always #(PERIOD / 2.0) clk = ~clk;

    sequencer dut (.*);

    real vin = 0.0;
    real vin_slope = 0.0;

    analog_model analog (
        .clk, .vin, .vin_slope, .track, .hold_top, .follow, .reset_top, .centre, .coarse, .seg, .fine_bit,
        .offset, .slope, .decision
    );

    // input level in LSB
    task automatic set_input(input real level);
        vin = (level - 512.0) * LSB;
        vin_slope = 0.0;
    endtask

    // model figures that the rail cases change, the curve as long as the model's
    localparam int CURVE_POINTS = 2048;
    real f0_nominal;
    real amp_nominal [CURVE_POINTS];

    task automatic save_model();
        if (analog.amp_points > CURVE_POINTS)
            $fatal(1, "the amplifier curve has %0d points, more than the %0d kept here", analog.amp_points,
                   CURVE_POINTS);
        f0_nominal = analog.f0;
        for (int i = 0; i < analog.amp_points; i++)
            amp_nominal[i] = analog.amp_a[i];
    endtask

    task automatic restore_model();
        analog.f0 = f0_nominal;
        for (int i = 0; i < analog.amp_points; i++)
            analog.amp_a[i] = amp_nominal[i];
    endtask

    // amplifier gain scaled about its output at zero input
    task automatic scale_amplifier(input real factor);
        real centre_level;
        centre_level = analog.amplifier(0.0);
        for (int i = 0; i < analog.amp_points; i++)
            analog.amp_a[i] = centre_level + factor * (amp_nominal[i] - centre_level);
    endtask

    // expected register contents
    int         offset_reg [8];
    int         slope_reg [8];
    logic [7:0] mask_reg;
    logic [7:0] offset_mask_reg;
    int         served [24];
    int         served_count;
    int         last_coarse;

    task automatic reset_expected();
        for (int s = 0; s < 8; s++) begin
            offset_reg[s] = 256;
            slope_reg[s]  = 0;
        end
        mask_reg = 8'hff;
        offset_mask_reg = 8'hff;
    endtask

    // reporting
    task automatic report(input test_t test, input int clock_n, input string signal, input string expected,
                          input string seen);
        failures[test]++;
        if (failures[test] <= PRINT_LIMIT) begin
            if (clock_n < 0)
                $display("  mismatch in %s: idle clock, %s expected %s seen %s (t = %0.3f ns)",
                         test_name[test], signal, expected, seen, $realtime);
            else
                $display("  mismatch in %s: clock %0d, %s expected %s seen %s (t = %0.3f ns)",
                         test_name[test], clock_n, signal, expected, seen, $realtime);
        end
    endtask

    task automatic expect_equal(input test_t test, input int clock_n, input string signal,
                                input logic [31:0] expected, input logic [31:0] seen);
        if (seen !== expected)
            report(test, clock_n, signal, $sformatf("%0d", $signed(expected)), $sformatf("%0d", $signed(seen)));
    endtask

    // timing: every clock begins on a falling edge
    task automatic next_clock();
        @(negedge clk);
        #1;
    endtask

    task automatic mid_clock();
        @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    function automatic int slope_drive(input int slope_code, input int d);
        int product, magnitude, rounded;
        product   = slope_code * (d - 4);
        magnitude = product < 0 ? -product : product;
        rounded   = (magnitude + 4) / 8;
        return 64 + (product < 0 ? -rounded : rounded);
    endfunction

    function automatic int clamp_code(input int full);
        if (full < 0)
            return 0;
        if (full > 1023)
            return 1023;
        return full;
    endfunction

    task automatic check_idle(input test_t test, input int clock_n, input bit with_point);
        expect_equal(test, clock_n, "track", 1, track);
        expect_equal(test, clock_n, "hold_top", 1, hold_top);
        expect_equal(test, clock_n, "follow", 1, follow);
        expect_equal(test, clock_n, "reset_top", 1, reset_top);
        expect_equal(test, clock_n, "centre", 0, centre);
        expect_equal(test, clock_n, "coarse", 0, coarse);
        expect_equal(test, clock_n, "seg", 0, seg);
        expect_equal(test, clock_n, "fine_bit", 4, fine_bit);
        expect_equal(test, clock_n, "offset", 256, offset);
        expect_equal(test, clock_n, "slope", 64, slope);
        expect_equal(test, clock_n, "valid", 0, valid);
        if (with_point)
            expect_equal(test, clock_n, "cal_point", NO_POINT, cal_point);
    endtask

    // One frame, entered 1 ns into its clock 0 and left 1 ns into the clock after it. Every control is
    // checked against the frame table, and the search is followed from the decisions the sequencer reads.
    task automatic run_frame(input test_t test, input int kind, input int segment, input int point,
                             input bit keep_start, output int result);
        int  length, trial, step, c, s, d;
        bit  keep;

        length = kind == CONVERT ? 16 : kind == CAL_OFFSET ? 18 : 15;
        step   = 0;
        trial  = 0;
        c      = 8;
        s      = segment;
        d      = kind == CAL_SLOPE ? 12 : 4;
        result = 0;

        for (int n = 0; n < length; n++) begin
            if (n > 0)
                next_clock();
            mid_clock();

            // search state for this clock
            if (n == 3) begin
                trial = 8;
                step  = kind == CONVERT ? 8 : 0;
            end
            if (n == 7 && kind == CONVERT) begin
                c = trial;
                last_coarse = c;
            end
            if (n == 8) begin
                trial = kind == CONVERT ? 4 : kind == CAL_OFFSET ? 256 : 32;
                step  = trial;
            end
            if (n == 11 && kind == CONVERT) begin
                s     = trial;
                trial = 8;
                step  = 8;
            end
            if (n == 15 && kind == CONVERT)
                d = trial;

            // sampler and amplifier controls
            expect_equal(test, n, "track", n < 3, track);
            expect_equal(test, n, "hold_top", n < 3, hold_top);
            expect_equal(test, n, "follow", n <= 7, follow);
            expect_equal(test, n, "reset_top", n < 3 || n == 7, reset_top);
            expect_equal(test, n, "centre", n >= 7, centre);
            expect_equal(test, n, "valid", kind == CONVERT && n == 15, valid);
            expect_equal(test, n, "cal_point", kind == CONVERT ? NO_POINT : point, cal_point);

            // DAC codes
            if (n < 3) begin
                expect_equal(test, n, "coarse", 0, coarse);
                expect_equal(test, n, "seg", 0, seg);
                expect_equal(test, n, "fine_bit", 4, fine_bit);
                expect_equal(test, n, "offset", 256, offset);
                expect_equal(test, n, "slope", 64, slope);
            end else if (n < 7) begin
                expect_equal(test, n, "coarse", kind == CONVERT ? trial : 8, coarse);
            end else begin
                expect_equal(test, n, "coarse", c, coarse);
            end

            if (n >= 8) begin
                case (kind)
                    CONVERT: begin
                        if (n <= 10) begin
                            expect_equal(test, n, "seg", trial, seg);
                            expect_equal(test, n, "fine_bit", 4, fine_bit);
                            expect_equal(test, n, "offset", offset_reg[trial], offset);
                            expect_equal(test, n, "slope", 64, slope);
                        end else if (n <= 14) begin
                            expect_equal(test, n, "seg", s, seg);
                            expect_equal(test, n, "fine_bit", trial, fine_bit);
                            expect_equal(test, n, "offset", offset_reg[s], offset);
                            expect_equal(test, n, "slope", slope_drive(slope_reg[s], trial), slope);
                        end else begin
                            expect_equal(test, n, "seg", s, seg);
                            expect_equal(test, n, "fine_bit", d, fine_bit);
                            expect_equal(test, n, "code", clamp_code(64 * c + 8 * s + d - 4), code);
                            result = code;
                        end
                    end
                    CAL_OFFSET: begin
                        expect_equal(test, n, "seg", segment, seg);
                        expect_equal(test, n, "fine_bit", 4, fine_bit);
                        expect_equal(test, n, "offset", trial, offset);
                        expect_equal(test, n, "slope", 64, slope);
                    end
                    default: begin
                        expect_equal(test, n, "seg", segment, seg);
                        expect_equal(test, n, "fine_bit", 12, fine_bit);
                        expect_equal(test, n, "offset", offset_reg[segment], offset);
                        expect_equal(test, n, "slope", 32 + trial, slope);
                    end
                endcase
            end

            if (n == 0)
                start = keep_start;

            // The coarse search clears its bit on a high decision, every other search keeps it.
            if (step != 0) begin
                keep  = (kind == CONVERT && n < 7) ? !decision : decision;
                trial = keep ? trial : trial & ~step;
                step  = step >> 1;
                trial = trial | step;
            end
        end

        case (kind)
            CAL_OFFSET: begin
                offset_reg[segment] = trial;
                result = trial;
            end
            CAL_SLOPE: begin
                slope_reg[segment] = trial - 32;
                result = trial;
            end
            default: ;
        endcase

        next_clock();
    endtask

    // A conversion from idle, or (first = 0) the next one of a running series.
    task automatic conversion(input test_t test, input real x, input bit first, input bit keep_start,
                              output int code_seen);
        set_input(x);
        if (first) begin
            mode  = 1'b0;
            start = 1'b1;
            next_clock();
        end
        run_frame(test, CONVERT, 0, NO_POINT, keep_start, code_seen);
    endtask

    // A full calibration from idle, serving every endpoint the sequencer asks for. The rail flag is
    // checked after every frame against the trims seen so far.
    task automatic calibrate(input test_t rail_test);
        int point, frames, kind, segment, result, offset_frames, first_point;
        bit rail_expected;

        offset_frames = $countones(offset_mask_reg);
        first_point = NO_POINT;
        for (int s = 7; s >= 0; s--)
            if (offset_mask_reg[s])
                first_point = s;

        served_count  = 0;
        rail_expected = 1'b0;
        mode  = 1'b1;
        start = 1'b1;
        next_clock();

        // start still high from idle must not launch the first frame
        repeat (4) begin
            mid_clock();
            check_idle(T_CAL_ORDER, -1, 1'b0);
            expect_equal(T_CAL_ORDER, -1, "cal_point", first_point, cal_point);
            next_clock();
        end

        frames = 0;
        point  = 0;
        while (point != NO_POINT && frames < 20) begin
            mid_clock();
            check_idle(T_CAL_ORDER, -1, 1'b0);
            expect_equal(rail_test, -1, $sformatf("rail after %0d frames", frames), rail_expected, rail);
            point = cal_point;
            if (point != NO_POINT) begin
                served[served_count] = point;
                served_count++;
                kind    = frames < offset_frames ? CAL_OFFSET : CAL_SLOPE;
                segment = kind == CAL_OFFSET ? point : point - 1;
                set_input(512.0 + 8.0 * point);

                // start is raised only once the new endpoint is in place
                start = 1'b0;
                next_clock();
                start = 1'b1;
                next_clock();

                // start stays high through the frame, as an endpoint source that only drops it for a new endpoint
                run_frame(kind == CAL_OFFSET ? T_OFFSET_TABLE : T_SLOPE_TABLE, kind, segment & 7, point, 1'b1, result);
                if (result == 0 || result == (kind == CAL_OFFSET ? 511 : 63))
                    rail_expected = 1'b1;
                frames++;
            end
        end

        // start and mode still high after the last frame must not begin a second calibration
        repeat (4) begin
            mid_clock();
            check_idle(T_CAL_ORDER, -1, 1'b1);
            expect_equal(T_CAL_ORDER, -1, "cal_point after calibration", NO_POINT, cal_point);
            next_clock();
        end

        start = 1'b0;
        mode  = 1'b0;
    endtask

    task automatic check_order(input test_t test);
        int expected [16];
        int count;

        count = 0;
        for (int s = 0; s < 8; s++)
            if (offset_mask_reg[s]) begin
                expected[count] = s;
                count++;
            end
        for (int s = 0; s < 8; s++)
            if (mask_reg[s]) begin
                expected[count] = s + 1;
                count++;
            end

        if (served_count != count)
            report(test, -1, "endpoint count", $sformatf("%0d", count), $sformatf("%0d", served_count));
        for (int i = 0; i < count && i < served_count; i++)
            if (served[i] != expected[i])
                report(test, -1, $sformatf("cal_point of frame %0d", i), $sformatf("%0d", expected[i]),
                       $sformatf("%0d", served[i]));
    endtask

    task automatic load_register(input int address, input int data);
        load_addr = address;
        load_data = data;
        load      = 1'b1;
        next_clock();
        load = 1'b0;

        if (address < 8)
            offset_reg[address] = data;
        else if (address < 16)
            slope_reg[address - 8] = (data & 32) ? (data & 63) - 64 : data & 63;
        else if (address == 16)
            mask_reg = data;
        else if (address == 17)
            offset_mask_reg = data;
    endtask

    // unknown outputs after the first reset
    bit reset_seen = 1'b0;
    int unknown_count = 0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(negedge clk) begin
        if (reset_seen) begin
            #1;
            // Icarus 13 gives a wrong $isunknown for vectors wider than 32 bits, so the reduction XOR is used.
            if ((^{track, hold_top, follow, reset_top, centre, coarse, seg, fine_bit, offset, slope, cal_point, code,
                   valid, rail}) === 1'bx)
                unknown_count++;
        end
    end

    task automatic finish_run();
        int failed;

        failed = 0;
        for (int t = 0; t < T_COUNT; t++) begin
            if (failures[t] == 0) begin
                $display("PASS %s", test_name[t]);
            end else begin
                failed++;
                $display("FAIL %s: %0d mismatches", test_name[t], failures[t]);
            end
        end
        if (!run_complete) begin
            failed++;
            $display("FAIL watchdog: the run did not complete");
        end

        $display("failures = %0d", failed);
        $finish;
    endtask

    initial begin
        #(3.0e6);
        finish_run();
    end

    initial begin
        int code_seen, previous, error, worst, expected_coarse;
        int first_offsets [8], first_slopes [8];
        real x;
        string parameters;

        test_name[T_IDLE]           = "idle and reset values";
        test_name[T_CONVERT_TABLE]  = "conversion frame table";
        test_name[T_OFFSET_TABLE]   = "offset frame table";
        test_name[T_SLOPE_TABLE]    = "slope frame table";
        test_name[T_CAL_ORDER]      = "calibration handshake and order";
        test_name[T_BEFORE_CAL]     = "conversions before calibration";
        test_name[T_CAL_AFTER]      = "calibration after conversions";
        test_name[T_RAMP_MONOTONIC] = "calibrated ramp never falls";
        test_name[T_RAMP_ACCURACY]  = "calibrated ramp within 1.5 LSB";
        test_name[T_WIDE_MONOTONIC] = "full-scale ramp never falls";
        test_name[T_WIDE_ACCURACY]  = "full-scale ramp within 1.5 LSB";
        test_name[T_NO_RAIL]        = "calibrated trims off the rails";
        test_name[T_RAIL_HIGH]      = "offset search to the upper rail";
        test_name[T_RAIL_LOW]       = "offset search to the lower rail";
        test_name[T_RAIL_SLOPE]     = "slope search to the upper rail";
        test_name[T_FULL_SCALE]     = "inputs beyond full scale";
        test_name[T_RESET]          = "reset in mid frame";
        test_name[T_LOAD]           = "register load port";
        test_name[T_SLOPE_MASK]     = "slope mask 8'h80";
        test_name[T_OFFSET_MASK]    = "offset mask 8'hd0";
        test_name[T_UNKNOWN]        = "no unknown outputs";
        for (int t = 0; t < T_COUNT; t++)
            failures[t] = 0;
        reset_expected();

        // typical-corner figures, noise off
        if (!$value$plusargs("parameters=%s", parameters)) begin
            $display("FAIL setup: no +parameters");
            $fatal(1);
        end
        analog.load(parameters, SEED, 1'b0);
        analog.set_period(PERIOD * 1.0e-9);
        save_model();

        // power-on reset, released in the middle of a clock
        #2 rst_n = 1'b0;
        mid_clock();
        check_idle(T_IDLE, -1, 1'b1);
        expect_equal(T_IDLE, -1, "rail", 0, rail);
        mid_clock();
        rst_n = 1'b1;
        repeat (2) begin
            mid_clock();
            check_idle(T_IDLE, -1, 1'b1);
        end
        next_clock();

        // uncalibrated conversions
        conversion(T_CONVERT_TABLE, 700.3, 1'b1, 1'b0, code_seen);
        conversion(T_CONVERT_TABLE, 100.0, 1'b1, 1'b0, code_seen);

        // The coarse search needs no trim. With the trims at mid-range the typical corner stays within one
        // segment (8 LSB) of the input.
        for (int i = 0; i <= 454; i++) begin
            x = 0.3 + 2.25 * i;
            conversion(T_BEFORE_CAL, x, i == 0, i < 454, code_seen);
            expected_coarse = $rtoi($floor(x / 64.0));
            if (x - 64.0 * expected_coarse >= 1.0 && x - 64.0 * expected_coarse <= 63.0)
                expect_equal(T_BEFORE_CAL, 7, $sformatf("coarse code at x = %0.2f", x), expected_coarse, last_coarse);
            error = code_seen - $rtoi($floor(x));
            if (error > 8 || error < -8)
                report(T_BEFORE_CAL, 15, $sformatf("code at x = %0.2f", x), $sformatf("%0d +- 8", $rtoi($floor(x))),
                       $sformatf("%0d", code_seen));
        end

        // nominal calibration, after the conversions above
        calibrate(T_NO_RAIL);
        check_order(T_CAL_ORDER);
        mid_clock();
        check_idle(T_CAL_ORDER, -1, 1'b1);
        expect_equal(T_NO_RAIL, -1, "rail", 0, rail);
        for (int s = 0; s < 8; s++) begin
            if (offset_reg[s] == 0 || offset_reg[s] == 511)
                report(T_NO_RAIL, -1, $sformatf("offset register %0d", s), "off the rail",
                       $sformatf("%0d", offset_reg[s]));
            if (slope_reg[s] == -32 || slope_reg[s] == 31)
                report(T_NO_RAIL, -1, $sformatf("slope register %0d", s), "off the rail",
                       $sformatf("%0d", slope_reg[s]));
            first_offsets[s] = offset_reg[s];
            first_slopes[s]  = slope_reg[s];
        end
        $display("offset registers: %0d %0d %0d %0d %0d %0d %0d %0d", offset_reg[0], offset_reg[1], offset_reg[2],
                 offset_reg[3], offset_reg[4], offset_reg[5], offset_reg[6], offset_reg[7]);
        $display("slope registers: %0d %0d %0d %0d %0d %0d %0d %0d", slope_reg[0], slope_reg[1], slope_reg[2],
                 slope_reg[3], slope_reg[4], slope_reg[5], slope_reg[6], slope_reg[7]);
        next_clock();

        // slow ramp over coarse code 8, back to back
        previous = -1;
        worst = 0;
        for (int i = 0; i <= 252; i++) begin
            x = 512.0 + 0.25 * i;
            conversion(T_CONVERT_TABLE, x, i == 0, i < 252, code_seen);
            if (code_seen < previous)
                report(T_RAMP_MONOTONIC, 15, $sformatf("code at x = %0.2f", x), $sformatf(">= %0d", previous),
                       $sformatf("%0d", code_seen));
            error = code_seen - $rtoi($floor(x));
            if (error > 1 || error < -1)
                report(T_RAMP_ACCURACY, 15, $sformatf("code at x = %0.2f", x),
                       $sformatf("%0d +- 1.5", $rtoi($floor(x))), $sformatf("%0d", code_seen));
            if (error > worst || -error > worst)
                worst = error < 0 ? -error : error;
            previous = code_seen;
        end
        $display("ramp 512 to 575 LSB: last code %0d, worst error %0d LSB", previous, worst);

        // ramp over the whole range, back to back
        previous = -1;
        worst = 0;
        for (int i = 0; i <= 2047; i++) begin
            x = 0.5 * i;
            conversion(T_CONVERT_TABLE, x, i == 0, i < 2047, code_seen);
            if (code_seen < previous)
                report(T_WIDE_MONOTONIC, 15, $sformatf("code at x = %0.2f", x), $sformatf(">= %0d", previous),
                       $sformatf("%0d", code_seen));
            error = code_seen - $rtoi($floor(x));
            if (error > 1 || error < -1)
                report(T_WIDE_ACCURACY, 15, $sformatf("code at x = %0.2f", x),
                       $sformatf("%0d +- 1.5", $rtoi($floor(x))), $sformatf("%0d", code_seen));
            if (error > worst || -error > worst)
                worst = error < 0 ? -error : error;
            previous = code_seen;
        end
        $display("ramp 0 to 1023.5 LSB: last code %0d, worst error %0d LSB", previous, worst);

        // beyond full scale
        conversion(T_CONVERT_TABLE, -0.5, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = -0.5", 0, code_seen);
        conversion(T_CONVERT_TABLE, -3.0, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = -3", 0, code_seen);
        conversion(T_CONVERT_TABLE, -40.0, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = -40", 0, code_seen);
        conversion(T_CONVERT_TABLE, 1024.5, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = 1024.5", 1023, code_seen);
        conversion(T_CONVERT_TABLE, 1030.0, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = 1030", 1023, code_seen);
        conversion(T_CONVERT_TABLE, 1100.0, 1'b1, 1'b0, code_seen);
        expect_equal(T_FULL_SCALE, 15, "code at x = 1100", 1023, code_seen);

        // Moving the fine array by 0.32 V (about 50 LSB) puts every segment start beyond the 32 LSB reach of
        // the offset trim.
        analog.f0 = f0_nominal + 0.32;
        calibrate(T_RAIL_HIGH);
        mid_clock();
        expect_equal(T_RAIL_HIGH, 17, "offset register 0", 511, offset_reg[0]);
        expect_equal(T_RAIL_HIGH, -1, "rail", 1, rail);
        next_clock();

        analog.f0 = f0_nominal - 0.32;
        calibrate(T_RAIL_LOW);
        mid_clock();
        expect_equal(T_RAIL_LOW, 17, "offset register 0", 0, offset_reg[0]);
        expect_equal(T_RAIL_LOW, -1, "rail", 1, rail);
        next_clock();

        // Residue gain 1.9 times the typical one needs more slope trim than the 4 LSB range holds, while the
        // offsets stay within reach.
        restore_model();
        scale_amplifier(1.9);
        calibrate(T_RAIL_SLOPE);
        mid_clock();
        expect_equal(T_RAIL_SLOPE, -1, "rail", 1, rail);
        $display("slope registers at 1.9 times the residue gain: %0d %0d %0d %0d %0d %0d %0d %0d", slope_reg[0],
                 slope_reg[1], slope_reg[2], slope_reg[3], slope_reg[4], slope_reg[5], slope_reg[6], slope_reg[7]);
        expect_equal(T_RAIL_SLOPE, 14, "slope register 3", 31, slope_reg[3]);
        for (int s = 0; s < 8; s++)
            if (offset_reg[s] == 0 || offset_reg[s] == 511)
                report(T_RAIL_SLOPE, -1, $sformatf("offset register %0d", s), "off the rail",
                       $sformatf("%0d", offset_reg[s]));
        next_clock();
        restore_model();

        // a new calibration clears the flag
        calibrate(T_NO_RAIL);
        mid_clock();
        expect_equal(T_NO_RAIL, -1, "rail after recalibration", 0, rail);
        next_clock();

        // reset in clock 9 of a conversion
        set_input(600.2);
        mode  = 1'b0;
        start = 1'b1;
        next_clock();
        for (int n = 0; n < 9; n++) begin
            mid_clock();
            start = 1'b0;
            next_clock();
        end
        mid_clock();
        rst_n = 1'b0;
        reset_expected();
        mid_clock();
        check_idle(T_RESET, -1, 1'b1);
        rst_n = 1'b1;
        repeat (2) begin
            mid_clock();
            check_idle(T_RESET, -1, 1'b1);
        end
        next_clock();
        conversion(T_RESET, 600.2, 1'b1, 1'b0, code_seen);

        // reset in clock 12 of the first offset frame
        set_input(512.0);
        mode  = 1'b1;
        start = 1'b1;
        next_clock();
        mid_clock();
        expect_equal(T_RESET, -1, "cal_point", 0, cal_point);
        start = 1'b0;
        next_clock();
        start = 1'b1;
        next_clock();
        for (int n = 0; n < 12; n++) begin
            mid_clock();
            start = 1'b0;
            next_clock();
        end
        mid_clock();
        rst_n = 1'b0;
        reset_expected();
        mid_clock();
        check_idle(T_RESET, -1, 1'b1);
        rst_n = 1'b1;
        mode  = 1'b0;
        repeat (2) begin
            mid_clock();
            check_idle(T_RESET, -1, 1'b1);
        end
        next_clock();

        // Calibrated straight from reset, the trims must match those of the calibration that followed the
        // conversions, because the model runs without noise.
        calibrate(T_NO_RAIL);
        mid_clock();
        for (int s = 0; s < 8; s++) begin
            expect_equal(T_CAL_AFTER, 17, $sformatf("offset register %0d against the first calibration", s),
                         offset_reg[s], first_offsets[s]);
            expect_equal(T_CAL_AFTER, 14, $sformatf("slope register %0d against the first calibration", s),
                         slope_reg[s], first_slopes[s]);
        end
        next_clock();

        // register load port
        for (int s = 0; s < 8; s++) begin
            load_register(s, 100 + 37 * s);
            load_register(8 + s, (5 * s - 17) & 63);
        end
        for (int s = 0; s < 8; s++)
            conversion(T_LOAD, 512.0 + 8.0 * s + 3.5, 1'b1, 1'b0, code_seen);
        conversion(T_LOAD, 100.0, 1'b1, 1'b0, code_seen);
        conversion(T_LOAD, 930.0, 1'b1, 1'b0, code_seen);

        // slope mask: eight offset frames, then the slope frame of segment 7 only
        load_register(16, 9'h080);
        calibrate(T_NO_RAIL);
        check_order(T_SLOPE_MASK);
        mid_clock();
        check_idle(T_SLOPE_MASK, -1, 1'b1);
        next_clock();
        for (int s = 0; s < 8; s++)
            conversion(T_SLOPE_MASK, 512.0 + 8.0 * s + 5.5, 1'b1, 1'b0, code_seen);

        // Offset mask 8'hd0: only the offsets of segments 4, 6 and 7 are searched, with slope 7's frame after
        // them. The other offsets keep what was loaded.
        for (int s = 0; s < 8; s++)
            load_register(s, 100 + 37 * s);
        load_register(17, 9'h0d0);
        calibrate(T_NO_RAIL);
        check_order(T_OFFSET_MASK);
        mid_clock();
        check_idle(T_OFFSET_MASK, -1, 1'b1);
        for (int s = 0; s < 8; s++)
            if (offset_mask_reg[s])
                expect_equal(T_OFFSET_MASK, 17, $sformatf("offset register %0d against the first calibration", s),
                             first_offsets[s], offset_reg[s]);
            else
                expect_equal(T_OFFSET_MASK, -1, $sformatf("offset register %0d as loaded", s), 100 + 37 * s,
                             offset_reg[s]);
        expect_equal(T_OFFSET_MASK, -1, "frames served", 4, served_count);
        next_clock();
        for (int c = 1; c < 15; c += 4) begin
            conversion(T_OFFSET_MASK, 64.0 * c + 59.6, 1'b1, 1'b0, code_seen);
            if (code_seen - (64 * c + 59) > 1 || code_seen - (64 * c + 59) < -1)
                report(T_OFFSET_MASK, 15, $sformatf("code at x = %0.1f", 64.0 * c + 59.6),
                       $sformatf("%0d", 64 * c + 59), $sformatf("%0d", code_seen));
        end

        $display("unknown outputs at falling edges after the first reset: %0d", unknown_count);
        if (unknown_count != 0)
            report(T_UNKNOWN, -1, "unknown output count", "0", $sformatf("%0d", unknown_count));

        run_complete = 1'b1;
        finish_run();
    end

endmodule
