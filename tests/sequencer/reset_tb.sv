// Reset of the sequencer with unknown inputs
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 31.25;
    localparam int PRINT_LIMIT = 12;

    logic       clk = 1'b1;
    logic       rst_n = 1'bx;
    logic       mode = 1'bx;
    logic       start = 1'bx;
    logic       decision = 1'bx;
    logic       load = 1'bx;
    logic [4:0] load_addr = 'x;
    logic [8:0] load_data = 'x;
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

    // output bits, named for the log
    logic [47:0] outputs;
    assign outputs = {track, hold_top, follow, reset_top, centre, coarse, seg, fine_bit, offset, slope, cal_point,
                      code, valid, rail};

    function automatic string bit_name(input int index);
        if (index >= 47) return "track";
        if (index == 46) return "hold_top";
        if (index == 45) return "follow";
        if (index == 44) return "reset_top";
        if (index == 43) return "centre";
        if (index >= 39) return $sformatf("coarse[%0d]", index - 39);
        if (index >= 36) return $sformatf("seg[%0d]", index - 36);
        if (index >= 32) return $sformatf("fine_bit[%0d]", index - 32);
        if (index >= 23) return $sformatf("offset[%0d]", index - 23);
        if (index >= 16) return $sformatf("slope[%0d]", index - 16);
        if (index >= 12) return $sformatf("cal_point[%0d]", index - 12);
        if (index >= 2) return $sformatf("code[%0d]", index - 2);
        return index == 1 ? "valid" : "rail";
    endfunction

    // checking
    bit    checking = 1'b0;
    string phase = "";
    int    unknown_bits = 0;
    int    samples = 0;

    // Every bit is tested alone, because Icarus gives a wrong $isunknown for vectors wider than 32 bits.
    task automatic check_outputs();
        samples++;
        for (int i = 0; i < 48; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_bits++;
                if (unknown_bits <= PRINT_LIMIT)
                    $display("  unknown %s = %b, %s (t = %0.3f ns)", bit_name(i), outputs[i], phase, $realtime);
            end
    endtask

    always @(clk) begin
        #1;
        if (checking)
            check_outputs();
    end

    always @(negedge rst_n) begin
        #0.2;
        if (checking)
            check_outputs();
    end

    // stimulus
    task automatic next_clock();
        @(negedge clk);
        #1;
    endtask

    task automatic mid_clock();
        @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    task automatic inputs_unknown();
        mode      = 1'bx;
        start     = 1'bx;
        decision  = 1'bx;
        load      = 1'bx;
        load_addr = 'x;
        load_data = 'x;
    endtask

    task automatic inputs_known();
        mode      = 1'b0;
        start     = 1'b0;
        decision  = 1'b0;
        load      = 1'b0;
        load_addr = '0;
        load_data = '0;
    endtask

    // decisions that change every clock while a search runs
    bit random_decisions = 1'b0;
    int seed = 7;
    int draw;
    always @(posedge clk)
        if (random_decisions) begin
            draw = $random(seed);
            decision <= draw[0];
        end

    // Every input goes unknown a clock before reset is asserted, stays so after its release and becomes known
    // only afterwards. Outputs may be unknown before the assertion, never from it on.
    task automatic reset_with_unknown_inputs(input string where);
        checking = 1'b0;
        random_decisions = 1'b0;
        inputs_unknown();
        rst_n = 1'bx;
        next_clock();
        mid_clock();
        rst_n = 1'b0;
        checking = 1'b1;
        phase = {"in reset, inputs unknown, ", where};
        repeat (3) next_clock();
        mid_clock();
        rst_n = 1'b1;
        phase = {"after reset, inputs unknown, ", where};
        repeat (4) next_clock();
        inputs_known();
        phase = {"after reset, inputs known, ", where};
        repeat (4) next_clock();
    endtask

    initial begin
        // power on with everything unknown
        repeat (3) next_clock();
        reset_with_unknown_inputs("power on");

        // during a conversion, in clock 9
        mode  = 1'b0;
        start = 1'b1;
        random_decisions = 1'b1;
        next_clock();
        repeat (9) next_clock();
        reset_with_unknown_inputs("conversion");

        // during a series of conversions, in clock 14 of the second
        mode  = 1'b0;
        start = 1'b1;
        random_decisions = 1'b1;
        repeat (31) next_clock();
        reset_with_unknown_inputs("conversion series");

        // in an offset frame, in clock 12, after a trim load
        load_addr = 5'd3;
        load_data = 9'd300;
        load      = 1'b1;
        next_clock();
        load  = 1'b0;
        mode  = 1'b1;
        start = 1'b1;
        random_decisions = 1'b1;
        repeat (2) next_clock();
        start = 1'b0;
        next_clock();
        start = 1'b1;
        repeat (13) next_clock();
        reset_with_unknown_inputs("offset frame");

        // waiting for an endpoint between offset frames
        mode  = 1'b1;
        start = 1'b1;
        random_decisions = 1'b1;
        repeat (2) next_clock();
        start = 1'b0;
        next_clock();
        start = 1'b1;
        repeat (19) next_clock();
        start = 1'b0;
        repeat (2) next_clock();
        reset_with_unknown_inputs("endpoint wait");

        // in a slope frame, the only one the mask leaves
        load_addr = 5'd16;
        load_data = 9'h080;
        load      = 1'b1;
        next_clock();
        load  = 1'b0;
        mode  = 1'b1;
        random_decisions = 1'b1;
        for (int frame = 0; frame < 9; frame++) begin
            start = 1'b1;
            next_clock();
            start = 1'b0;
            next_clock();
            start = 1'b1;
            repeat (frame < 8 ? 19 : 10) next_clock();
            start = 1'b0;
        end
        reset_with_unknown_inputs("slope frame");

        checking = 1'b0;
        if (samples == 0) begin
            $display("reset test: no output was sampled");
            $fatal(1);
        end
        $display("output samples checked: %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        $finish;
    end

    initial begin
        #(1.0e5);
        $display("reset test: the run did not complete");
        $fatal(1);
    end

endmodule
