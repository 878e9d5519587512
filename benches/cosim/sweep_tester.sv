// Bench-side tester of the long sweep: full calibration, then one conversion of each of many inputs
`timescale 1ns/1ps

module sweep_tester #(
    parameter int CONVERSIONS = 24,
    parameter int FIRST_INPUT = 9,
    parameter int SETTLE_CLOCKS = 1,
    parameter logic [7:0] SLOPE_MASK = 8'hff
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cal_point,
    input  logic       valid,
    input  logic [9:0] code,
    input  logic [3:0] coarse,
    input  logic [2:0] seg,
    input  logic [3:0] fine_bit,
    input  logic       rail,
    output logic       mode,
    output logic       start,
    output logic       load,
    output logic [4:0] load_addr,
    output logic [8:0] load_data,
    output logic [5:0] select,
    output logic       done
);

    typedef enum logic [2:0] {LOAD, TRIGGER, CALIBRATE_WAIT, SETTLE, CONVERT, FINISHED} step_t;

    step_t      step;
    logic [3:0] seen_point;
    logic [3:0] settle;
    int         converted;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= LOAD;
            mode       <= 1'b0;
            start      <= 1'b0;
            load       <= 1'b0;
            load_addr  <= '0;
            load_data  <= '0;
            select     <= 6'd0;
            seen_point <= 4'd15;
            settle     <= '0;
            converted  <= 0;
            done       <= 1'b0;
        end else begin
            load <= 1'b0;
            case (step)
                // slope mask, the only register written
                LOAD: begin
                    load      <= 1'b1;
                    load_addr <= 5'd16;
                    load_data <= {1'b0, SLOPE_MASK};
                    step      <= TRIGGER;
                end

                TRIGGER: begin
                    mode  <= 1'b1;
                    start <= 1'b1;
                    step  <= CALIBRATE_WAIT;
                end

                // a new endpoint: drop start, let the source settle, raise start
                CALIBRATE_WAIT: begin
                    if (cal_point != seen_point) begin
                        seen_point <= cal_point;
                        start      <= 1'b0;
                        settle     <= '0;
                        if (cal_point == 4'd15) begin
                            $display("selfcal calibration done: rail %0d at %0t", rail, $time);
                            mode   <= 1'b0;
                            select <= 6'(FIRST_INPUT);
                            step   <= SETTLE;
                        end else begin
                            $display("selfcal endpoint %0d requested at %0t", cal_point, $time);
                            select <= 6'(cal_point);
                        end
                    end else if (!start && settle == 4'(SETTLE_CLOCKS)) begin
                        start <= 1'b1;
                    end else begin
                        settle <= settle + 4'd1;
                    end
                end

                SETTLE: begin
                    settle <= settle + 4'd1;
                    if (settle == 4'(SETTLE_CLOCKS)) begin
                        start <= 1'b1;
                        step  <= CONVERT;
                    end
                end

                // the input moves on while the next frame tracks
                CONVERT: begin
                    if (valid) begin
                        $display("selfcal conversion: select %0d coarse %0d segment %0d fine %0d code %0d rail %0d",
                                 select, coarse, seg, fine_bit, code, rail);
                        converted <= converted + 1;
                        if (converted + 1 == CONVERSIONS) begin
                            $display("selfcal sweep done at %0t", $time);
                            start <= 1'b0;
                            done  <= 1'b1;
                            step  <= FINISHED;
                        end else begin
                            select <= select + 6'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
