// d_cosim wrapper of the long sweep: the sequencer and the sweep tester
`timescale 1ns/1ps

module sweep_top #(
    parameter int CONVERSIONS = 24,
    parameter logic [7:0] SLOPE_MASK = 8'hff
) (
    input  logic [2:0]  digital_in,
    output logic [31:0] controls,
    output logic [7:0]  bench_lines
);

    logic clk, rst_n, decision;
    assign {clk, rst_n, decision} = digital_in;

    logic track, hold_top, follow, reset_top, centre, valid, rail, mode, start, load, done;
    logic [3:0] coarse, fine_bit, cal_point;
    logic [5:0] select;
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

    sweep_tester #(.CONVERSIONS(CONVERSIONS), .SLOPE_MASK(SLOPE_MASK)) tester (
        .clk, .rst_n, .cal_point, .valid, .code, .coarse, .seg, .fine_bit, .rail,
        .mode, .start, .load, .load_addr, .load_data, .select, .done
    );

    // calibration codes, read from the sequencer when cal_point returns to none
    logic [3:0] previous_point;
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_point <= 4'd15;
        end else begin
            previous_point <= cal_point;
            if (cal_point == 4'd15 && previous_point != 4'd15)
                for (int s = 0; s < 8; s++)
                    $display("selfcal codes: segment %0d offset %0d slope %0d", s,
                             $signed({1'b0, sequencer.offset_code[s]}) - 256, $signed(sequencer.slope_code[s]));
        end
    end

    // Lines that idle high leave inverted and their bridge restores them, so they sit at their idle level in
    // ngspice's operating point. Each port stays within 32 bits because ivlng hangs on a wider one.
    assign controls    = {~track, ~hold_top, ~follow, ~reset_top, centre, coarse, seg, fine_bit, offset, slope};
    assign bench_lines = {select, valid, done};

endmodule
