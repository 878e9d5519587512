// Behavioural stand-in of the analog path for the sequencer testbench
`timescale 1ns/1ps

module analog_standin (
    input  logic       clk,
    input  logic       track,
    input  logic       follow,
    input  logic       centre,
    input  logic [3:0] coarse,
    input  logic [2:0] seg,
    input  logic [3:0] fine_bit,
    input  logic [8:0] offset,
    input  logic [6:0] slope,
    output logic       decision
);

    // input in LSB, levels in fine units (4 per LSB)
    real x           = 0.0;
    real gain        = 4.4;
    real beta        = 2.0e-4;
    real amp_offset  = 3.0;
    real fine_offset = 0.0;
    real held        = 0.0;

    initial decision = 1'b0;

    // The cubic folds back beyond its peak, so the residue is clipped there to keep far
    // overrange inputs saturated instead of turning them around.
    function automatic real amplifier(input real residue);
        real limit, r;
        r = residue;
        if (beta > 0.0) begin
            limit = 1.0 / $sqrt(3.0 * beta);
            if (r > limit)
                r = limit;
            else if (r < -limit)
                r = -limit;
        end
        return -gain * r * (1.0 - beta * r * r) + amp_offset;
    endfunction

    function automatic real fine_level();
        real position;
        position = 8.0 * seg + fine_bit - 4.0;
        return 4.0 * (32.0 - position) - (offset - 256.0) / 2.0 - (slope - 64.0) / 2.0 + fine_offset;
    endfunction

    // sampler and comparator
    always @(posedge clk) begin
        if (track)
            held = x;

        if (follow)
            decision <= 64.0 * coarse + 32.0 * centre > held;
        else
            decision <= fine_level() > amplifier(held - (64.0 * coarse + 32.0));
    end

endmodule
