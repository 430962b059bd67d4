module fenring_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [11:0] div_count,
    output logic        lock,
    output logic        lost
);

    localparam int WINDOW = 64;
    localparam int QUALIFY = 4;

    // after a loss, lock is declared again only once the running difference has held
    // within one count for 64 windows, which no steady error above 0.073% can do
    localparam int REQUALIFY = 64;

    logic [5:0]  timer;
    logic [11:0] ref_count;
    logic [11:0] running_difference;
    logic [11:0] anchor;
    logic [11:0] moved;
    logic        primed;
    logic        relock;
    logic [5:0]  good;
    logic        steady;
    logic        qualified;

    // divider minus reference edges, counted since the detector started; the
    // difference wraps at 4096, far beyond what moves in one window
    assign running_difference = div_count - ref_count;
    assign moved  = running_difference - anchor;
    assign steady = moved == 12'd0 || moved == 12'd1 || moved == 12'hfff;
    assign qualified = good == 6'((relock ? REQUALIFY : QUALIFY) - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer     <= '0;
            ref_count <= '0;
            anchor    <= '0;
            primed    <= 1'b0;
            relock    <= 1'b0;
            good      <= '0;
            lock      <= 1'b0;
            lost      <= 1'b0;
        end else if (!enable || clear) begin
            timer     <= '0;
            ref_count <= div_count;
            primed    <= 1'b0;
            relock    <= 1'b0;
            good      <= '0;
            lock      <= 1'b0;
            lost      <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            timer     <= timer + 1'b1;
            lost      <= 1'b0;
            if (timer == 6'(WINDOW - 1)) begin
                if (!primed) begin
                    primed <= 1'b1;
                    anchor <= running_difference;
                end else if (!steady) begin
                    anchor <= running_difference;
                    good   <= '0;
                    lock   <= 1'b0;
                    if (lock) begin
                        lost   <= 1'b1;
                        relock <= 1'b1;
                    end
                end else if (!lock) begin
                    if (qualified) begin
                        lock   <= 1'b1;
                        anchor <= running_difference;
                        good   <= '0;
                    end else begin
                        good <= good + 1'b1;
                    end
                end
            end
        end
    end

endmodule
