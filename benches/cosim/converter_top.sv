// d_cosim wrapper of the whole-converter benches: the sequencer and the bench-side tester. Each bench builds
// it with its own parameters (see the Makefile).
`timescale 1ns/1ps

module converter_top #(
    parameter bit CALIBRATE = 1'b1,
    parameter int CONVERSIONS = 4,
    parameter CODES = ""
) (
    input  logic [2:0]  digital_in,
    output logic [31:0] controls,
    output logic [5:0]  bench_lines
);

    logic clk, rst_n, decision;
    assign {clk, rst_n, decision} = digital_in;

    logic track, hold_top, follow, reset_top, centre, valid, rail, mode, start, load, done;
    logic [3:0] coarse, fine_bit, cal_point, select;
    logic [2:0] seg;
    logic [8:0] offset, load_data;
    logic [6:0] slope;
    logic [9:0] code;
    logic [4:0] load_addr;

    sequencer sequencer (
        .clk, .rst_n, .mode, .start, .decision, .load, .load_addr, .load_data,
        .track, .hold_top, .follow, .reset_top, .centre, .coarse, .seg, .fine_bit,
        .offset, .slope, .cal_point, .code, .valid, .rail
    );

    endpoint_tester #(.CALIBRATE(CALIBRATE), .CONVERSIONS(CONVERSIONS), .CODE_FILE(CODES)) tester (
        .clk, .rst_n, .cal_point, .valid, .code, .coarse, .seg, .fine_bit, .rail,
        .mode, .start, .load, .load_addr, .load_data, .select, .done
    );

    // The lines that idle high leave inverted, and their bridge turns them back, so that they stand at their
    // idle level in ngspice's operating point, before the first event. ivlng hangs on a port wider than 32 bits,
    // so the converter's controls and the tester's lines leave on two ports.
    assign controls    = {~track, ~hold_top, ~follow, ~reset_top, centre, coarse, seg, fine_bit, offset, slope};
    assign bench_lines = {select, valid, done};

endmodule
