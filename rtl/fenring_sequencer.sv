module fenring_sequencer
    import fenring_trim_table::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        manual_band,
    input  logic        manual_trim,
    input  logic [11:0] div_count,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        hiz,
    output logic        sel_lo,
    output logic        sel_mid,
    output logic        sel_hi,
    output logic        running,
    output logic        busy,
    output logic        calibrating,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [7:0]  kvco
);

    // waits and windows in reference cycles
    localparam logic [8:0] MID_SETTLE     = 9'd128;
    localparam logic [8:0] LEVEL_SETTLE   = 9'd128;
    localparam logic [8:0] BAND_GUARD     = 9'd4;
    localparam logic [8:0] SEARCH_WINDOW  = 9'd64;
    localparam logic [8:0] COMPARE_WINDOW = 9'd128;
    localparam logic [8:0] TRIM_WINDOW    = 9'd256;

    // an end band is kept while its count lies within this many of the 128 expected,
    // that is half a band step plus one count
    localparam logic [11:0] END_MARGIN = 12'd7;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        SEARCH,
        COMPARE_LOW,
        COMPARE_HIGH,
        TRIM_LOW,
        TRIM_HIGH,
        TRIM_CALC,
        RUN,
        FAIL
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic        counting;
    logic [11:0] start_count;
    logic [11:0] count;
    logic [3:0]  result;
    logic [3:0]  trial_bit;
    logic [11:0] count_low;
    logic [11:0] count_mid;
    logic [11:0] count_high;
    logic [3:0]  kept;
    logic [4:0]  lookup;

    logic signed [12:0] error_low;
    logic signed [12:0] error_high;
    logic signed [12:0] swing;
    logic signed [15:0] bend;
    logic signed [13:0] offset;
    logic [15:0]        bend_size;
    logic [13:0]        offset_size;
    logic [3:0]         eighths_next;
    logic [3:0]         eighths;
    logic [16:0]        correction;
    logic signed [17:0] adjusted;
    logic signed [12:0] difference_next;
    logic signed [12:0] difference;

    assign count = div_count - start_count;

    // search step: keep the trial bit while the band is at or below the target
    assign kept = (count <= {3'b000, SEARCH_WINDOW}) ? band : result;

    // final comparison, both errors as magnitudes
    always_comb begin
        error_low  = 13'sd128 - $signed({1'b0, count_low});
        error_high = $signed({1'b0, count}) - 13'sd128;
        if (error_low < 0)  error_low  = -error_low;
        if (error_high < 0) error_high = -error_high;
    end

    // gain at the lock point from the parabola through the three counts. The lock lies
    // 16*offset/swing eighths of the half swing above mid-window, limited to 8. The
    // counts are held in registers, and the eighths and the difference take one cycle
    // each of the calculation step.
    always_comb begin
        swing  = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
        bend   = $signed({4'b0000, count_high}) + $signed({4'b0000, count_low}) - $signed({2'b00, count_mid, 2'b00});
        offset = 14'sd256 - $signed({1'b0, count_mid, 1'b0});
        bend_size   = bend < 0 ? 16'(-bend) : 16'(bend);
        offset_size = offset < 0 ? 14'(-offset) : 14'(offset);

        eighths_next = 4'd0;
        for (int k = 1; k <= 8; k++) begin
            if (swing > 0 && {offset_size, 5'b00000} >= 19'((2 * k - 1) * swing)) eighths_next = 4'(k);
        end

        correction = 17'((20'(bend_size) * eighths + 20'd2) >> 2);
        if ((bend < 0) != (offset < 0)) adjusted = 18'(swing) - $signed({1'b0, correction});
        else                            adjusted = 18'(swing) + $signed({1'b0, correction});

        // clipped so that a wild count cannot wrap into the table
        if (adjusted > 18'sd4095)       difference_next = 13'sd4095;
        else if (adjusted < -18'sd4096) difference_next = -13'sd4096;
        else                            difference_next = adjusted[12:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eighths    <= '0;
            difference <= '0;
        end else begin
            eighths    <= eighths_next;
            difference <= difference_next;
        end
    end

    assign lookup = trim_lookup(difference);

    // state, band and trim
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            counting    <= 1'b0;
            start_count <= '0;
            result      <= '0;
            trial_bit   <= '0;
            count_low   <= '0;
            count_mid   <= '0;
            count_high  <= '0;
            band        <= 4'd8;
            trim        <= 4'd8;
            kvco        <= '0;
        end else if (!enable) begin
            state    <= IDLE;
            counting <= 1'b0;
        end else if (restart || state == IDLE) begin
            state    <= SETTLE;
            timer    <= MID_SETTLE;
            counting <= 1'b0;
            if (!manual_band) band <= 4'd8;
        end else if (state != RUN && state != FAIL) begin
            if (timer != 0) begin
                timer <= timer - 1'b1;
            end else if (!counting && state != TRIM_CALC && (state != SETTLE || (manual_band && !manual_trim))) begin
                // a manual band has no final comparison, so the settle step takes its mid count
                start_count <= div_count;
                counting    <= 1'b1;
                case (state)
                    SEARCH:                            timer <= SEARCH_WINDOW - 1'b1;
                    SETTLE, COMPARE_LOW, COMPARE_HIGH: timer <= COMPARE_WINDOW - 1'b1;
                    default:                           timer <= TRIM_WINDOW - 1'b1;
                endcase
            end else begin
                counting <= 1'b0;
                case (state)
                    SETTLE: begin
                        count_mid <= count;
                        if (!manual_band) begin
                            state     <= SEARCH;
                            timer     <= BAND_GUARD;
                            result    <= 4'd0;
                            trial_bit <= 4'b0100;
                            band      <= 4'b1000;
                        end else if (!manual_trim) begin
                            state <= TRIM_LOW;
                            timer <= LEVEL_SETTLE;
                        end else begin
                            state <= RUN;
                        end
                    end

                    SEARCH: begin
                        result <= kept;
                        timer  <= BAND_GUARD;
                        if (trial_bit == 4'b0000) begin
                            state <= COMPARE_LOW;
                            band  <= kept;
                        end else begin
                            band      <= kept | trial_bit;
                            trial_bit <= trial_bit >> 1;
                        end
                    end

                    COMPARE_LOW: begin
                        count_low <= count;
                        count_mid <= count;
                        if (result == 4'd15) begin
                            if (count + END_MARGIN < 12'd128) begin
                                state <= FAIL;
                            end else if (!manual_trim) begin
                                state <= TRIM_LOW;
                                timer <= LEVEL_SETTLE;
                            end else begin
                                state <= RUN;
                            end
                        end else if (result == 4'd0 && count > 12'd128 + END_MARGIN) begin
                            state <= FAIL;
                        end else begin
                            state <= COMPARE_HIGH;
                            timer <= BAND_GUARD;
                            band  <= result + 1'b1;
                        end
                    end

                    COMPARE_HIGH: begin
                        if (error_high < error_low) begin
                            band      <= result + 1'b1;
                            count_mid <= count;
                        end else begin
                            band      <= result;
                        end
                        if (!manual_trim) begin
                            state <= TRIM_LOW;
                            timer <= LEVEL_SETTLE;
                        end else begin
                            state <= RUN;
                        end
                    end

                    TRIM_LOW: begin
                        count_low <= count;
                        state     <= TRIM_HIGH;
                        timer     <= LEVEL_SETTLE;
                    end

                    // the eighths are ready one cycle after the high count, the difference two
                    TRIM_HIGH: begin
                        count_high <= count;
                        state      <= TRIM_CALC;
                        timer      <= 9'd2;
                    end

                    TRIM_CALC: begin
                        if (difference < 0)             kvco <= 8'd0;
                        else if (difference > 13'sd255) kvco <= 8'd255;
                        else                            kvco <= difference[7:0];
                        if (lookup[4]) begin
                            trim  <= lookup[3:0];
                            state <= RUN;
                        end else begin
                            state <= FAIL;
                        end
                    end

                    default: state <= FAIL;
                endcase
            end
        end
    end

    // calibration under way, from the state itself, so that it is high from the cycle after
    // a start to the cycle in which the sequence reaches RUN or FAIL
    assign calibrating = state != IDLE && state != RUN && state != FAIL;

    // controls, registered from the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hiz      <= 1'b1;
            sel_mid  <= 1'b1;
            sel_lo   <= 1'b0;
            sel_hi   <= 1'b0;
            running  <= 1'b0;
            busy     <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            hiz      <= state != RUN;
            sel_lo   <= state == TRIM_LOW;
            sel_hi   <= state == TRIM_HIGH || state == TRIM_CALC;
            sel_mid  <= state != RUN && state != TRIM_LOW && state != TRIM_HIGH && state != TRIM_CALC;
            running  <= state == RUN;
            busy     <= state != IDLE && state != RUN && state != FAIL;
            cal_done <= state == RUN;
            cal_fail <= state == FAIL;
        end
    end

endmodule
