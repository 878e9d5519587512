// The model's amplifier output at the fine sample, for listed pairs of (u, u in the clock before)
`timescale 1ns/1ps

module amplifier_probe;

    logic clk = 1'b0;
    logic decision;
    real  vin = 0.0, vin_slope = 0.0;

    analog_model analog (
        .clk, .vin, .vin_slope, .track(1'b1), .hold_top(1'b1), .follow(1'b1), .reset_top(1'b1), .centre(1'b0),
        .coarse(4'd0), .seg(3'd0), .fine_bit(4'd4), .offset(9'd256), .slope(7'd64), .decision
    );

    initial begin
        string parameters, points_file, outputs_file;
        real period_ns, u_now, u_earlier;
        int source, sink, n, count;

        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters");
        if (!$value$plusargs("points=%s", points_file)) $fatal(1, "no +points");
        if (!$value$plusargs("outputs=%s", outputs_file)) $fatal(1, "no +outputs");
        if (!$value$plusargs("period_ns=%g", period_ns)) $fatal(1, "no +period_ns");
        analog.load(parameters, 1, 1'b0, 1'b1);
        analog.set_period(period_ns * 1.0e-9);

        source = $fopen(points_file, "r");
        sink = $fopen(outputs_file, "w");
        if (source == 0 || sink == 0)
            $fatal(1, "can't open the points or the outputs");
        count = 0;
        forever begin
            n = $fscanf(source, "%g %g", u_now, u_earlier);
            if (n != 2)
                break;
            $fdisplay(sink, "%.9g", analog.fine_sample_output(u_now, u_earlier));
            count++;
        end
        $fclose(source);
        $fclose(sink);
        $display("MODEL RUN DONE: %0d points", count);
        $finish;
    end

endmodule
