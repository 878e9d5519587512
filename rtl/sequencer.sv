// hawsegsar sequencer
//
// One binary-search engine serves the coarse and fine decisions of a conversion and the offset and slope
// searches of calibration. Every register changes on the falling edge that begins a clock, and the comparator
// decides on the rising edge in the middle of it, so the decision read at an edge belongs to the clock that
// just ended. A high decision clears the trial bit in the coarse phase and keeps it in the fine phase and in
// both calibration searches, because the fine array lowers F as its code rises.
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,          // 0 convert, 1 calibrate
    input  logic       start,
    input  logic       decision,
    input  logic       load,
    input  logic [4:0] load_addr,
    input  logic [8:0] load_data,
    output logic       track,
    output logic       hold_top,
    output logic       follow,
    output logic       reset_top,
    output logic       centre,
    output logic [3:0] coarse,
    output logic [2:0] seg,
    output logic [3:0] fine_bit,
    output logic [8:0] offset,
    output logic [6:0] slope,
    output logic [3:0] cal_point,
    output logic [9:0] code,
    output logic       valid,
    output logic       rail
);

    localparam logic [3:0] NO_POINT = 4'd15;

    typedef enum logic [1:0] {IDLE, WAIT, FRAME} state_t;
    typedef enum logic [1:0] {CONVERT, CAL_OFFSET, CAL_SLOPE} frame_t;

    state_t      state;
    frame_t      kind;
    logic [4:0]  clock_index;
    logic [2:0]  cal_segment;
    logic        start_was_low;
    logic        start_previous;

    // search engine
    logic [8:0]  trial;
    logic [8:0]  mask;
    logic        keep;

    // results of the frame
    logic [3:0]  coarse_code;
    logic [2:0]  segment;
    logic [3:0]  in_segment;

    // calibration registers
    logic [8:0]  offset_code [8];  // offset binary, o + 256
    logic [5:0]  slope_code [8];   // two's complement
    logic [7:0]  offset_mask;
    logic [7:0]  slope_mask;

    // frame length: 8 clocks before the fine search, its steps, one clock out
    logic [4:0]  last_clock;
    always_comb begin
        case (kind)
            CAL_OFFSET: last_clock = 5'd17;
            CAL_SLOPE:  last_clock = 5'd14;
            default:    last_clock = 5'd15;
        endcase
    end

    logic in_frame, coarse_phase, fine_phase, coarse_search;
    assign in_frame      = state == FRAME;
    assign coarse_phase  = in_frame && clock_index >= 5'd3 && clock_index <= 5'd6;
    assign fine_phase    = in_frame && clock_index >= 5'd8 && clock_index < last_clock;
    assign coarse_search = coarse_phase && kind == CONVERT;

    // decision sense of the clock that just ended
    always_comb begin
        if (coarse_search)
            keep = !decision;
        else
            keep = decision;
    end

    logic [8:0] resolved;
    assign resolved = keep ? trial : (trial & ~mask);

    // next masked segment after the one just calibrated, or after none; 8 when there is none
    function automatic logic [3:0] next_segment(input logic [2:0] after, input logic first, input logic [7:0] wanted);
        next_segment = 4'd8;
        for (int s = 7; s >= 0; s--)
            if (wanted[s] && (first || s > after))
                next_segment = 4'(s);
    endfunction

    logic [3:0] offset_first, offset_next, slope_first, slope_next;
    assign offset_first = next_segment(3'd0, 1'b1, offset_mask);
    assign offset_next  = next_segment(cal_segment, 1'b0, offset_mask);
    assign slope_first  = next_segment(3'd0, 1'b1, slope_mask);
    assign slope_next   = next_segment(cal_segment, kind == CAL_OFFSET, slope_mask);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            kind          <= CONVERT;
            clock_index   <= '0;
            cal_segment   <= '0;
            start_was_low <= 1'b0;
            start_previous <= 1'b0;
            trial         <= '0;
            mask          <= '0;
            coarse_code   <= '0;
            segment       <= '0;
            in_segment    <= '0;
            cal_point     <= NO_POINT;
            code          <= '0;
            valid         <= 1'b0;
            rail          <= 1'b0;
            offset_mask   <= 8'hff;
            slope_mask    <= 8'hff;
            for (int s = 0; s < 8; s++) begin
                offset_code[s] <= 9'd256;
                slope_code[s]  <= '0;
            end
        end else begin
            valid          <= 1'b0;
            start_previous <= start;

            // register load port
            if (load && state == IDLE) begin
                if (load_addr < 5'd8)
                    offset_code[load_addr[2:0]] <= load_data;
                else if (load_addr < 5'd16)
                    slope_code[load_addr[2:0]] <= load_data[5:0];
                else if (load_addr == 5'd16)
                    slope_mask <= load_data[7:0];
                else if (load_addr == 5'd17)
                    offset_mask <= load_data[7:0];
            end

            case (state)
                // a calibration starts on a rising edge of start, so a start still high after it does not
                // start another; conversions run while start is high
                IDLE: begin
                    cal_point <= NO_POINT;
                    if (start && !start_previous && mode) begin
                        rail          <= 1'b0;
                        start_was_low <= 1'b0;
                        if (offset_first != 4'd8) begin
                            kind        <= CAL_OFFSET;
                            cal_segment <= offset_first[2:0];
                            cal_point   <= offset_first;
                            state       <= WAIT;
                        end else if (slope_first != 4'd8) begin
                            kind        <= CAL_SLOPE;
                            cal_segment <= slope_first[2:0];
                            cal_point   <= slope_first + 4'd1;
                            state       <= WAIT;
                        end
                    end else if (start && !mode) begin
                        kind        <= CONVERT;
                        clock_index <= '0;
                        state       <= FRAME;
                    end
                end

                // the endpoint source raises start once it has settled on cal_point
                WAIT: begin
                    if (!start)
                        start_was_low <= 1'b1;
                    else if (start_was_low) begin
                        clock_index <= '0;
                        state       <= FRAME;
                    end
                end

                FRAME: begin
                    clock_index <= clock_index + 5'd1;

                    // coarse code: searched in a conversion, forced to 8 in calibration
                    if (clock_index == 5'd2) begin
                        trial <= 9'b000001000;
                        mask  <= 9'b000001000;
                        if (kind != CONVERT)
                            coarse_code <= 4'd8;
                    end else if (coarse_search && clock_index < 5'd6) begin
                        trial <= resolved | (mask >> 1);
                        mask  <= mask >> 1;
                    end else if (coarse_search) begin
                        coarse_code <= resolved[3:0];
                    end

                    // fine search: segment then in-segment code, or one trim code
                    if (clock_index == 5'd7) begin
                        case (kind)
                            CONVERT: begin
                                trial      <= 9'b000000100;
                                mask       <= 9'b000000100;
                                in_segment <= 4'd4;
                            end
                            CAL_OFFSET: begin
                                segment    <= cal_segment;
                                in_segment <= 4'd4;
                                trial      <= 9'b100000000;
                                mask       <= 9'b100000000;
                            end
                            default: begin
                                segment    <= cal_segment;
                                in_segment <= 4'd12;
                                trial      <= 9'b000100000;
                                mask       <= 9'b000100000;
                            end
                        endcase
                    end else if (fine_phase) begin
                        if (kind == CONVERT && clock_index == 5'd10) begin
                            segment <= resolved[2:0];
                            trial   <= 9'b000001000;
                            mask    <= 9'b000001000;
                        end else if (mask == 9'd1) begin
                            trial <= resolved;
                            mask  <= '0;
                        end else begin
                            trial <= resolved | (mask >> 1);
                            mask  <= mask >> 1;
                        end
                    end

                    // results of the last search step
                    if (clock_index == last_clock - 5'd1) begin
                        case (kind)
                            CONVERT: begin
                                code  <= output_code(coarse_code, segment, resolved[3:0]);
                                valid <= 1'b1;
                            end
                            CAL_OFFSET: begin
                                offset_code[cal_segment] <= resolved;
                                if (resolved == 9'd0 || resolved == 9'd511)
                                    rail <= 1'b1;
                            end
                            default: begin
                                slope_code[cal_segment] <= resolved[5:0] ^ 6'b100000;
                                if (resolved[5:0] == 6'd0 || resolved[5:0] == 6'd63)
                                    rail <= 1'b1;
                            end
                        endcase
                    end

                    // end of the frame: the next frame, the next endpoint, or idle
                    if (clock_index == last_clock) begin
                        clock_index <= '0;
                        if (kind == CONVERT) begin
                            if (!start || mode)
                                state <= IDLE;
                        end else if (kind == CAL_OFFSET && offset_next != 4'd8) begin
                            cal_segment   <= offset_next[2:0];
                            cal_point     <= offset_next;
                            start_was_low <= 1'b0;
                            state         <= WAIT;
                        end else if (slope_next != 4'd8) begin
                            kind          <= CAL_SLOPE;
                            cal_segment   <= slope_next[2:0];
                            cal_point     <= slope_next + 4'd1;
                            start_was_low <= 1'b0;
                            state         <= WAIT;
                        end else begin
                            cal_point <= NO_POINT;
                            state     <= IDLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    function automatic logic [9:0] output_code(input logic [3:0] c, input logic [2:0] s, input logic [3:0] d);
        logic signed [11:0] full;
        full = 12'(c) * 12'sd64 + 12'(s) * 12'sd8 + 12'(d) - 12'sd4;
        if (full < 0)
            output_code = 10'd0;
        else if (full > 12'sd1023)
            output_code = 10'd1023;
        else
            output_code = full[9:0];
    endfunction

    // slope array drive: round(slope * (d - 4) / 8), half away from zero, offset binary
    function automatic logic [6:0] slope_drive(input logic [5:0] code_in, input logic [3:0] d);
        logic signed [11:0] product, magnitude, rounded;
        product   = 12'($signed(code_in)) * (12'(d) - 12'sd4);
        magnitude = product < 0 ? -product : product;
        rounded   = (magnitude + 12'sd4) >>> 3;
        if (product < 0)
            rounded = -rounded;
        slope_drive = 7'(rounded + 12'sd64);
    endfunction

    // trial slices, outside the process below
    logic [2:0] trial_segment;
    logic [3:0] trial_nibble;
    logic [5:0] trial_slope;
    assign trial_segment = trial[2:0];
    assign trial_nibble  = trial[3:0];
    assign trial_slope   = trial[5:0];

    // controls of clock n
    always_comb begin
        track     = 1'b1;
        hold_top  = 1'b1;
        follow    = 1'b1;
        reset_top = 1'b1;
        centre    = 1'b0;
        coarse    = '0;
        seg       = '0;
        fine_bit  = 4'd4;
        offset    = 9'd256;
        slope     = 7'd64;

        if (in_frame && clock_index >= 5'd3) begin
            track     = 1'b0;
            hold_top  = 1'b0;
            reset_top = clock_index == 5'd7;
            follow    = clock_index <= 5'd7;
            centre    = clock_index >= 5'd7;
            coarse    = coarse_search ? trial_nibble : coarse_code;

            if (clock_index >= 5'd8) begin
                case (kind)
                    CONVERT: begin
                        if (clock_index <= 5'd10) begin
                            seg      = trial_segment;
                            fine_bit = 4'd4;
                            offset   = offset_code[trial_segment];
                        end else begin
                            seg      = segment;
                            fine_bit = trial_nibble;
                            offset   = offset_code[segment];
                            slope    = slope_drive(slope_code[segment], trial_nibble);
                        end
                    end
                    CAL_OFFSET: begin
                        seg      = segment;
                        fine_bit = in_segment;
                        offset   = trial;
                    end
                    default: begin
                        seg      = segment;
                        fine_bit = in_segment;
                        offset   = offset_code[segment];
                        slope    = 7'(trial_slope) + 7'd32;
                    end
                endcase
            end
        end
    end

endmodule
