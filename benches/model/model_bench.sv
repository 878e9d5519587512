// Model run: the sequencer on the real-number analog path, with the endpoint source and the test input
`timescale 1ns/1ps

module model_bench;

    localparam real LSB = 1.6 / 1024.0;
    localparam real PI = 3.141592653589793;

    // run settings
    string parameters, inputs_file, samples_file, codes_file, calibration_file, loads_file;
    real   period_ns;
    int    seed, noise, calibrate;
    int    tone_samples, tone_cycles;
    real   tone_amplitude;

    // converter
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, start = 1'b0, decision;
    logic load = 1'b0;
    logic [4:0] load_addr = '0;
    logic [8:0] load_data = '0;
    logic track, hold_top, follow, reset_top, centre, valid, rail;
    logic [3:0] coarse, fine_bit, cal_point;
    logic [2:0] seg;
    logic [8:0] offset;
    logic [6:0] slope;
    logic [9:0] code;
    real vin = 0.0, vin_slope = 0.0;

    sequencer sequencer (
        .clk, .rst_n, .mode, .start, .decision, .load, .load_addr, .load_data,
        .track, .hold_top, .follow, .reset_top, .centre, .coarse, .seg, .fine_bit,
        .offset, .slope, .cal_point, .code, .valid, .rail
    );

    analog_model analog (
        .clk, .vin, .vin_slope, .track, .hold_top, .follow, .reset_top, .centre, .coarse, .seg, .fine_bit,
        .offset, .slope, .decision
    );

    // The clock's half period is rounded to the 1 ps time step here, and the tone is set from the clock as run,
    // so that its record stays coherent. The time of an edge is counted in half periods, since Verilator's
    // $realtime in an expression is whole nanoseconds.
    real half_period_ns = 0.0;
    longint half_periods = 0;
    initial begin
        wait (half_period_ns > 0.0);
        forever begin
            #(half_period_ns);
            half_periods++;
            clk = ~clk;
        end
    end

    // a tone moves the input at every edge, before the sequencer's controls change
    bit  tone_on = 1'b0;
    real omega, now;
    always @(clk) begin
        if (tone_on) begin
            now = half_periods * half_period_ns * 1.0e-9;
            vin = tone_amplitude * $sin(omega * now);
            vin_slope = tone_amplitude * omega * $cos(omega * now);
        end
    end

    task automatic fail(input string what);
        $display("BENCH ERROR: %s", what);
        $fatal(1);
    endtask

    function automatic real input_volts(input real level);
        return (level - 512.0) * LSB;
    endfunction

    // The bench changes the sequencer's inputs 1 ps after a falling edge, so that the sequencer, which acts on
    // that edge, takes them on the next one in any simulator (Verilator runs a nonblocking assignment in an
    // initial block as a blocking one). It reads the sequencer's outputs at the edge, before they change.

    // register writes from a file of {address, data} words in hex, ended by 3fff
    task automatic load_registers(input string path);
        int fd, n;
        logic [13:0] word;
        fd = $fopen(path, "r");
        if (fd == 0)
            fail({"can't open ", path});
        forever begin
            n = $fscanf(fd, "%h", word);
            if (n != 1)
                fail({path, " ends before 3fff"});
            if (word == 14'h3fff)
                break;
            @(negedge clk);
            #0.001;
            {load_addr, load_data} = word;
            load = 1'b1;
            @(negedge clk);
            #0.001 load = 1'b0;
        end
        $fclose(fd);
    endtask

    // calibration against the precise endpoint inputs D = 512 + 8k
    task automatic run_calibration(input int fd);
        logic [3:0] seen;
        @(negedge clk);
        #0.001;
        mode = 1'b1;
        start = 1'b1;
        seen = 4'd15;
        forever begin
            @(negedge clk);
            if (cal_point != seen) begin
                seen = cal_point;
                if (seen == 4'd15) begin
                    #0.001 start = 1'b0;
                    break;
                end
                vin = input_volts(512.0 + 8.0 * seen);
                vin_slope = 0.0;
                #0.001 start = 1'b0;
                @(negedge clk);
                @(negedge clk);
                #0.001 start = 1'b1;
            end
        end
        mode = 1'b0;
        for (int s = 0; s < 8; s++)
            $fdisplay(fd, "offset %0d %0d", s, sequencer.offset_code[s]);
        for (int s = 0; s < 8; s++)
            $fdisplay(fd, "slope %0d %0d", s, $signed(sequencer.slope_code[s]));
        $fdisplay(fd, "rail %0d", rail);
    endtask

    // one conversion per frame; the input moves on while the next frame tracks
    task automatic convert_levels(input int source, input int sink);
        real level;
        int n, count;
        count = 0;
        n = $fscanf(source, "%g", level);
        if (n != 1)
            fail({inputs_file, " holds no input level"});
        vin = input_volts(level);
        vin_slope = 0.0;
        @(negedge clk);
        #0.001 start = 1'b1;
        while (n == 1) begin
            @(posedge valid);
            $fdisplay(sink, "%0d", code);
            count++;
            n = $fscanf(source, "%g", level);
            if (n == 1)
                vin = input_volts(level);
            else
                start = 1'b0;
        end
        $display("model conversions = %0d", count);
    endtask

    // one held sample per frame, given as its value and slope at the sampling instant
    task automatic convert_samples(input int source, input int sink);
        real value, rate;
        int n, count;
        count = 0;
        n = $fscanf(source, "%g %g", value, rate);
        if (n != 2)
            fail({samples_file, " holds no sample"});
        vin = value;
        vin_slope = rate;
        @(negedge clk);
        #0.001 start = 1'b1;
        while (n == 2) begin
            @(posedge valid);
            $fdisplay(sink, "%0d", code);
            count++;
            n = $fscanf(source, "%g %g", value, rate);
            if (n == 2) begin
                vin = value;
                vin_slope = rate;
            end else
                start = 1'b0;
        end
        $display("model conversions = %0d", count);
    endtask

    task automatic convert_tone(input int sink);
        real sample_rate;
        sample_rate = 1.0e9 / (32.0 * half_period_ns);
        omega = 2.0 * PI * sample_rate * tone_cycles / tone_samples;
        tone_on = 1'b1;
        @(negedge clk);
        #0.001 start = 1'b1;
        for (int index = 0; index < tone_samples; index++) begin
            @(posedge valid);
            $fdisplay(sink, "%0d", code);
        end
        start = 1'b0;
        tone_on = 1'b0;
        $display("model conversions = %0d", tone_samples);
    endtask

    initial begin
        int sink, source, report;
        if (!$value$plusargs("parameters=%s", parameters)) fail("no +parameters");
        if (!$value$plusargs("period_ns=%g", period_ns)) fail("no +period_ns");
        if (!$value$plusargs("seed=%d", seed)) fail("no +seed");
        if (!$value$plusargs("noise=%d", noise)) fail("no +noise");
        if (!$value$plusargs("calibrate=%d", calibrate)) fail("no +calibrate");
        if (!$value$plusargs("codes=%s", codes_file)) fail("no +codes");
        if (!$value$plusargs("calibration=%s", calibration_file)) fail("no +calibration");

        analog.load(parameters, 64'(seed), noise != 0);
        analog.set_period(period_ns * 1.0e-9);
        half_period_ns = $rtoi(period_ns * 500.0 + 0.5) / 1000.0;
        report = $fopen(calibration_file, "w");
        sink = $fopen(codes_file, "w");
        if (report == 0 || sink == 0)
            fail("can't write the results");

        repeat (3) @(negedge clk);
        #0.001 rst_n = 1'b1;
        if ($value$plusargs("loads=%s", loads_file))
            load_registers(loads_file);
        if (calibrate != 0)
            run_calibration(report);
        repeat (2) @(negedge clk);

        if ($value$plusargs("inputs=%s", inputs_file)) begin
            source = $fopen(inputs_file, "r");
            if (source == 0)
                fail({"can't open ", inputs_file});
            convert_levels(source, sink);
            $fclose(source);
        end else if ($value$plusargs("samples=%s", samples_file)) begin
            source = $fopen(samples_file, "r");
            if (source == 0)
                fail({"can't open ", samples_file});
            convert_samples(source, sink);
            $fclose(source);
        end else if ($value$plusargs("tone_samples=%d", tone_samples)) begin
            if (!$value$plusargs("tone_cycles=%d", tone_cycles)) fail("no +tone_cycles");
            if (!$value$plusargs("tone_amplitude=%g", tone_amplitude)) fail("no +tone_amplitude");
            convert_tone(sink);
        end else begin
            fail("none of +inputs, +samples and +tone_samples");
        end

        $fclose(sink);
        $fclose(report);
        $display("MODEL RUN DONE");
        $finish;
    end

endmodule
