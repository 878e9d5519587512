// Bench-side tester: endpoint source selection, calibration handshake and the conversion inputs
`timescale 1ns/1ps

module endpoint_tester #(
    parameter int CONVERSIONS = 4,
    parameter int SETTLE_CLOCKS = 1,
    parameter bit CALIBRATE = 1'b1,
    parameter logic [7:0] SLOPE_MASK = 8'h81,
    parameter logic [7:0] OFFSET_MASK = 8'hd7,
    parameter CODE_FILE = ""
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
    output logic [3:0] select,
    output logic       done
);

    typedef enum logic [2:0] {LOAD, TRIGGER, CALIBRATE_WAIT, SETTLE, CONVERT, FINISHED} step_t;

    step_t      step;
    logic [3:0] seen_point;
    logic [3:0] settle;
    int         converted;

    // Register writes, {address, data}, ended by all ones. The first two set the slope and offset masks, so a
    // calibration serves only the segments that the conversions' searches can pass through. The two inputs
    // within 1.2 LSB of the coarse 5/6 transition may resolve coarse 6 on a comparator offset, and then search
    // segments 4, 2 and 1 and convert in segment 0, so offsets 0, 1, 2 and slope 0 are calibrated too.
    logic [13:0] writes [32];
    int          written;
    initial begin
        for (int index = 0; index < 32; index++)
            writes[index] = '1;
        writes[0] = {5'd16, 1'b0, SLOPE_MASK};
        writes[1] = {5'd17, 1'b0, OFFSET_MASK};
        if (CODE_FILE != "")
            $readmemh(CODE_FILE, writes, 2);
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= LOAD;
            mode       <= 1'b0;
            start      <= 1'b0;
            load       <= 1'b0;
            load_addr  <= '0;
            load_data  <= '0;
            select     <= 4'd0;
            seen_point <= 4'd15;
            settle     <= '0;
            converted  <= 0;
            written    <= 0;
            done       <= 1'b0;
        end else begin
            load <= 1'b0;
            case (step)
                LOAD: begin
                    if (writes[written] != '1) begin
                        load      <= 1'b1;
                        {load_addr, load_data} <= writes[written];
                        written   <= written + 1;
                    end else begin
                        step   <= CALIBRATE ? TRIGGER : SETTLE;
                        select <= CALIBRATE ? 4'd0 : 4'd9;
                    end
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
                            $display("selfcal calibration done: rail %0d", rail);
                            mode   <= 1'b0;
                            select <= 4'd9;
                            step   <= SETTLE;
                        end else begin
                            $display("selfcal endpoint %0d requested at %0t", cal_point, $time);
                            select <= cal_point;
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

                // one conversion of each input; the input moves on while the next frame tracks
                CONVERT: begin
                    if (valid) begin
                        $display("selfcal conversion: select %0d coarse %0d segment %0d fine %0d code %0d rail %0d",
                                 select, coarse, seg, fine_bit, code, rail);
                        converted <= converted + 1;
                        if (converted + 1 == CONVERSIONS) begin
                            start <= 1'b0;
                            done  <= 1'b1;
                            step  <= FINISHED;
                        end else begin
                            select <= select + 4'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
