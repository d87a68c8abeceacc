// khogro readout and calibration logic

module khogro_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cal_req,
    input  logic        raw_mode,
    input  logic [14:0] ph,
    input  logic [7:0]  cnt,
    input  logic        sb,
    input  logic        done,
    input  logic        tog,
    output logic        ring_rst,
    output logic        cal_sel,
    output logic        cal_start_d,
    output logic        cal_stop_d,
    output logic [14:0] code,
    output logic        valid,
    output logic        cal_done,
    output logic        overrange
);

    localparam int STEPS = 30;
    localparam int WRAP = 256 * STEPS;
    // Scale 12.3 code = (2R - 2o) * 32000 / (3 * 4G), as K / 2^16
    localparam logic [31:0] SCALE_NUMERATOR = 32'd32000 << 16;

    typedef enum logic [2:0] {RESET, ARM, CALIBRATE, CONVERT, PARK} state_t;

    state_t       state;
    logic         release_sync;
    logic [2:0]   request_sync;
    logic         request_pending;
    logic         request_waited;
    logic [4:0]   step;
    logic [2:0]   idle_periods;

    logic [14:0]  sample_ph;
    logic [7:0]   sample_cnt;
    logic         sample_sb;
    logic         sample_done;
    logic         sample_tog;

    logic [14:0]  bank_ph [4];
    logic [7:0]   bank_cnt [4];
    logic         bank_sb [4];
    logic         bank_tog [4];
    logic [1:0]   capture_pointer;
    logic [1:0]   pointer_sync1;
    logic [1:0]   pointer_sync2;
    logic [1:0]   read_pointer;
    logic         capture_ready;

    logic [12:0]  reference;
    logic         reference_tog;
    logic         need_reference;
    logic [2:0]   open_edges;

    logic [15:0]  sum_short;
    logic [15:0]  sum_long;
    logic signed [15:0] offset2;
    logic [16:0]  gain4;
    logic [20:0]  scale;

    logic [12:0]  reading;
    logic [12:0]  difference;
    logic         ring_reset_hold;

    function automatic logic [12:0] modular_difference(input logic [12:0] later, input logic [12:0] earlier);
        if (later >= earlier) return later - earlier;
        return 13'(WRAP) - earlier + later;
    endfunction

    function automatic logic [1:0] gray_next(input logic [1:0] pointer);
        return {pointer[0], !pointer[1]};
    endfunction

    // Read captures while converting and direct samples while calibrating
    logic [14:0] reading_ph;
    logic [7:0]  reading_cnt;
    logic        reading_sb;
    logic [4:0]  reading_phase;
    assign capture_ready = read_pointer != pointer_sync2;
    assign reading_ph  = (state == CONVERT) ? bank_ph[read_pointer]  : sample_ph;
    assign reading_cnt = (state == CONVERT) ? bank_cnt[read_pointer] : sample_cnt;
    assign reading_sb  = (state == CONVERT) ? bank_sb[read_pointer]  : sample_sb;

    khogro_reading ring_reading (
        .ph      (reading_ph),
        .cnt     (reading_cnt),
        .sb      (reading_sb),
        .phase   (reading_phase),
        .reading (reading)
    );

    assign difference = modular_difference(reading, reference);

    // Release reset through one flop; the state register is the second stage
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) release_sync <= 1'b0;
        else release_sync <= 1'b1;

    // Sample the core on every edge, also in reset
    always_ff @(posedge ref_clk) begin
        sample_ph   <= ph;
        sample_cnt  <= cnt;
        sample_sb   <= sb;
        sample_done <= done;
        sample_tog  <= tog;
    end

    // Capture the settled core on the rising edge of done, so windows across a sampling edge are read
    always_ff @(posedge done) begin
        bank_ph[capture_pointer]  <= ph;
        bank_cnt[capture_pointer] <= cnt;
        bank_sb[capture_pointer]  <= sb;
        bank_tog[capture_pointer] <= tog;
    end

    always_ff @(posedge done or negedge rst_n)
        if (!rst_n) capture_pointer <= '0;
        else capture_pointer <= gray_next(capture_pointer);

    // Bring the Gray capture pointer to ref_clk
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            pointer_sync1 <= '0;
            pointer_sync2 <= '0;
        end else begin
            pointer_sync1 <= capture_pointer;
            pointer_sync2 <= pointer_sync1;
        end

    // Synchronise the calibration request
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) request_sync <= '0;
        else request_sync <= {request_sync[1:0], cal_req};

    logic request_event;
    assign request_event = request_sync[1] && !request_sync[2];
    assign ring_rst = !rst_n || ring_reset_hold;

    // Divide once per calibration; the result is read two cycles after its inputs settle
    logic [31:0] divisor;
    logic [20:0] quotient;
    assign divisor = (gain4 == '0) ? 32'd3 : 32'(gain4) * 32'd3;
    assign quotient = 21'((SCALE_NUMERATOR + divisor / 32'd2) / divisor);

    // Scale a raw conversion to the fixed LSB
    logic signed [15:0] numerator;
    logic signed [37:0] product;
    logic [14:0]        calibrated;
    assign numerator = $signed({2'b00, difference, 1'b0}) - offset2;
    assign product = 38'(numerator) * $signed({17'b0, scale});
    always_comb begin
        if (product < 0) calibrated = '0;
        else if (product[37:16] + 22'(product[15]) > 22'd32767) calibrated = 15'h7fff;
        else calibrated = 15'(product[37:16] + 22'(product[15]));
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            ring_reset_hold <= 1'b1;
            cal_sel         <= 1'b1;
            cal_start_d     <= 1'b0;
            cal_stop_d      <= 1'b0;
            cal_done        <= 1'b0;
            step            <= '0;
            code            <= '0;
            valid           <= 1'b0;
            overrange       <= 1'b0;
            request_pending <= 1'b0;
            request_waited  <= 1'b0;
            idle_periods    <= '0;
            reference       <= '0;
            reference_tog   <= 1'b0;
            read_pointer    <= '0;
            need_reference  <= 1'b1;
            open_edges      <= '0;
            sum_short       <= '0;
            sum_long        <= '0;
            offset2         <= '0;
            gain4           <= 17'd1;
            scale           <= '0;
        end else begin
            valid     <= 1'b0;
            overrange <= 1'b0;
            if (request_event) request_pending <= 1'b1;

            case (state)
                // Take the reference reading on the releasing edge
                RESET: if (release_sync) begin
                    state           <= CALIBRATE;
                    step            <= '0;
                    ring_reset_hold <= 1'b0;
                    cal_start_d     <= 1'b1;
                end

                // Hold the ring in reset for one cycle before a requested calibration
                ARM: begin
                    state           <= CALIBRATE;
                    step            <= '0;
                    ring_reset_hold <= 1'b0;
                    cal_start_d     <= 1'b1;
                end

                CALIBRATE: begin
                    step <= step + 5'd1;
                    case (step)
                        5'd0: begin
                            reference   <= reading;
                            sum_short   <= '0;
                            sum_long    <= '0;
                            cal_start_d <= 1'b0;
                            cal_stop_d  <= 1'b1;
                        end
                        // Launch four 20 ns windows at steps 0, 2, 4, 6
                        5'd1, 5'd3, 5'd5: begin
                            cal_start_d <= 1'b1;
                            cal_stop_d  <= 1'b0;
                        end
                        5'd2, 5'd4, 5'd6: begin
                            sum_short   <= sum_short + 16'(difference);
                            reference   <= reading;
                            cal_start_d <= 1'b0;
                            cal_stop_d  <= 1'b1;
                        end
                        // Launch two 40 ns windows at steps 8 and 11
                        5'd7: begin
                            cal_start_d <= 1'b1;
                            cal_stop_d  <= 1'b0;
                        end
                        5'd8: begin
                            sum_short   <= sum_short + 16'(difference);
                            reference   <= reading;
                            cal_start_d <= 1'b0;
                        end
                        5'd9: cal_stop_d <= 1'b1;
                        5'd10: begin
                            cal_start_d <= 1'b1;
                            cal_stop_d  <= 1'b0;
                        end
                        5'd11: begin
                            sum_long    <= sum_long + 16'(difference);
                            reference   <= reading;
                            cal_start_d <= 1'b0;
                        end
                        5'd12: cal_stop_d <= 1'b1;
                        5'd13: cal_stop_d <= 1'b0;
                        5'd14: begin
                            sum_long  <= sum_long + 16'(difference);
                            reference <= reading;
                            offset2   <= $signed(sum_short) - $signed(sum_long + 16'(difference));
                            gain4     <= {sum_long + 16'(difference), 1'b0} - {1'b0, sum_short};
                        end
                        5'd16: begin
                            scale    <= quotient;
                            cal_done <= 1'b1;
                            cal_sel  <= 1'b0;
                        end
                        // Drop the calibration windows' captures
                        5'd17: begin
                            need_reference <= 1'b1;
                            read_pointer   <= pointer_sync2;
                            open_edges     <= '0;
                            state          <= CONVERT;
                        end
                        default: ;
                    endcase
                end

                CONVERT: begin
                    // Convert each capture against the one before
                    if (capture_ready) begin
                        read_pointer   <= gray_next(read_pointer);
                        reference      <= reading;
                        reference_tog  <= bank_tog[read_pointer];
                        need_reference <= 1'b0;
                        if (!need_reference && bank_tog[read_pointer] != reference_tog) begin
                            code  <= raw_mode ? 15'(difference) : calibrated;
                            valid <= 1'b1;
                        end
                    end

                    // Flag a window open for more than two periods
                    // A capture shows that done rose between sampling edges, and it reaches ref_clk two edges late,
                    // so only a fourth low sample with no capture since marks a window that never closed.
                    if (sample_done) begin
                        open_edges <= '0;
                    end else if (capture_ready) begin
                        open_edges <= '0;
                    end else if (open_edges == 3'd3) begin
                        overrange      <= 1'b1;
                        need_reference <= 1'b1;
                        open_edges     <= 3'd4;
                    end else if (open_edges != 3'd4) begin
                        open_edges <= open_edges + 3'd1;
                    end

                    // Count idle periods, with no window and no capture on its way
                    if (!sample_done || capture_ready || pointer_sync1 != pointer_sync2) idle_periods <= '0;
                    else if (idle_periods != 3'd4) idle_periods <= idle_periods + 3'd1;

                    // Take a request at a settled edge, or close the gate at the second edge
                    if (request_pending || request_event) begin
                        request_waited <= 1'b1;
                        if ((sample_done && !capture_ready) || request_waited) begin
                            request_pending <= 1'b0;
                            request_waited  <= 1'b0;
                            ring_reset_hold <= 1'b1;
                            cal_sel         <= 1'b1;
                            cal_done        <= 1'b0;
                            state           <= ARM;
                        end
                    // Park an idle ring in its set state for one period
                    // A held level would set the ring again after every later window, before done captures it.
                    end else if (idle_periods == 3'd4 && sample_done && !capture_ready) begin
                        ring_reset_hold <= 1'b1;
                        idle_periods    <= '0;
                        step            <= '0;
                        state           <= PARK;
                    end
                end

                // Release the park and take the set state as the reference
                // The sample of the releasing edge holds the set ring, so it is read one edge later. Captures that
                // reach ref_clk before the third edge come from before the park, or from a window that ring_rst
                // cut, and are dropped.
                PARK: begin
                    step            <= step + 5'd1;
                    ring_reset_hold <= 1'b0;
                    if (capture_ready) read_pointer <= gray_next(read_pointer);
                    if (step == 5'd1) begin
                        reference      <= reading;
                        reference_tog  <= sample_tog;
                        need_reference <= 1'b0;
                    end
                    if (step == 5'd2) begin
                        open_edges <= '0;
                        state      <= CONVERT;
                    end
                end

                default: state <= RESET;
            endcase
        end
    end

endmodule
