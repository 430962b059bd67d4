module fenring_monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic        mon_rst_n,
    input  logic [3:0]  p,
    input  logic        restart,
    input  logic        disturb,
    output logic [11:0] mon,
    output logic        mon_flag,
    output logic        overflow
);

    localparam int WINDOW = 2048;

    logic [13:0] mon_gray;
    logic [13:0] sample;
    logic [13:0] start;
    logic [13:0] count;
    logic [13:0] expected;
    logic [13:0] error;
    logic [10:0] timer;
    logic        window_end;
    logic        primed;
    logic        off_target;
    logic        past_range;
    logic        disturbed;

    // monitor count, reference domain
    fenring_gray_counter #(.WIDTH(14)) counter (
        .clk  (mon_clk),
        .rst_n(mon_rst_n),
        .gray (mon_gray)
    );

    fenring_gray_sampler #(.WIDTH(14)) sampler (
        .clk  (clk),
        .rst_n(rst_n),
        .gray (mon_gray),
        .count(sample)
    );

    // window count against 128 N
    assign window_end = timer == 11'(WINDOW - 1);
    assign count      = sample - start;
    assign expected   = {2'b00, 1'b1, p, 7'd0};
    assign error      = count >= expected ? count - expected : expected - count;
    assign past_range = count > 14'd4095;

    // an integer error e reaches floor(32 N / 25) exactly when 25 (e + 1) > 32 N, so the
    // threshold of floor(1.28 N) counts needs no divider
    assign off_target = (20'(error) + 20'd1) * 20'd25 > 20'({1'b1, p}) * 20'd32;

    // the window that starts at release, or at a start of calibration by a write of recalibrate or
    // of a new N, only takes the starting count, so the first reading covers a whole window after
    // the calibration; a loss of lock does not restart the window. A window in any cycle of which
    // disturb is high (a calibration after a loss of lock) raises the flag whatever its count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer     <= '0;
            start     <= '0;
            primed    <= 1'b0;
            disturbed <= 1'b0;
            mon       <= '0;
            mon_flag  <= 1'b0;
            overflow  <= 1'b0;
        end else if (restart) begin
            timer     <= '0;
            start     <= sample;
            primed    <= 1'b0;
            disturbed <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (window_end) begin
                start     <= sample;
                primed    <= 1'b1;
                disturbed <= 1'b0;
                if (primed) begin
                    mon      <= past_range ? 12'hfff : count[11:0];
                    overflow <= past_range;
                    mon_flag <= past_range || off_target || disturbed || disturb;
                end
            end else if (disturb) begin
                disturbed <= 1'b1;
            end
        end
    end

endmodule
