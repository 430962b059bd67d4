module fenring_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        mon_clk,
    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [3:0]  p,
    output logic [14:0] band_t,
    output logic [3:0]  trim,
    output logic        hiz,
    output logic        sel_lo,
    output logic        sel_mid,
    output logic        sel_hi,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        mon_flag
);

    logic [11:0] div_gray;
    logic [11:0] div_count;
    logic [3:0]  band_found;
    logic [3:0]  trim_found;
    logic [3:0]  band_manual;
    logic [3:0]  trim_manual;
    logic [3:0]  band_in_use;
    logic [7:0]  kvco;
    logic        enable;
    logic        recalibrate;
    logic        auto_recalibrate;
    logic        manual_band;
    logic        manual_trim;
    logic        ndiv_changed;
    logic        running;
    logic        busy;
    logic        lock_lost;
    logic        restart_write;
    logic        restart;
    logic        window_restart;
    logic        calibrating;
    logic        recovering;
    logic        overflow;
    logic [11:0] mon;
    logic        rst_ref_n;

    // reset asserts at once and is released on clk_ref; the divider's own counter takes
    // rst_n directly, since only differences of its count are used
    fenring_reset_sync reset_sync (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_sync_n(rst_ref_n)
    );

    // divider count, reference domain
    fenring_gray_counter #(.WIDTH(12)) div_counter (
        .clk  (fdiv),
        .rst_n(rst_n),
        .gray (div_gray)
    );

    fenring_gray_sampler #(.WIDTH(12)) div_sampler (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .gray (div_gray),
        .count(div_count)
    );

    fenring_registers registers (
        .clk             (clk_ref),
        .rst_n           (rst_ref_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .band_found      (band_found),
        .trim_found      (trim_found),
        .band_in_use     (band_in_use),
        .trim_in_use     (trim),
        .kvco            (kvco),
        .lock            (lock),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .mon_flag        (mon_flag),
        .overflow        (overflow),
        .mon             (mon),
        .busy            (busy),
        .lock_lost       (lock_lost),
        .enable          (enable),
        .recalibrate     (recalibrate),
        .auto_recalibrate(auto_recalibrate),
        .manual_band     (manual_band),
        .manual_trim     (manual_trim),
        .ndiv_changed    (ndiv_changed),
        .restart_write   (restart_write),
        .p               (p),
        .band_manual     (band_manual),
        .trim_manual     (trim_manual),
        .rdata           (rdata)
    );

    // loss of lock restarts calibration when CTRL asks for it
    assign restart = recalibrate || ndiv_changed || (auto_recalibrate && lock_lost);

    fenring_sequencer sequencer (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (enable),
        .restart    (restart),
        .manual_band(manual_band),
        .manual_trim(manual_trim),
        .div_count  (div_count),
        .band       (band_found),
        .trim       (trim_found),
        .hiz        (hiz),
        .sel_lo     (sel_lo),
        .sel_mid    (sel_mid),
        .sel_hi     (sel_hi),
        .running    (running),
        .busy       (busy),
        .calibrating(calibrating),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail),
        .kvco       (kvco)
    );

    fenring_lock_detect lock_detect (
        .clk      (clk_ref),
        .rst_n    (rst_ref_n),
        .enable   (running),
        .clear    (restart_write),
        .div_count(div_count),
        .lock     (lock),
        .lost     (lock_lost)
    );

    // a calibration that software starts restarts the monitor's window, so that its search
    // raises no flag. One started by a loss of lock keeps the window running, and since its
    // search and trim levels move the output on purpose, by enough to pull a window's count
    // back inside the threshold, every window in which it runs raises the flag. The offset
    // that lost lock is so flagged within two windows of its start.
    assign window_restart = recalibrate || ndiv_changed;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            recovering <= 1'b0;
        end else if (restart) begin
            recovering <= !window_restart;
        end else if (!calibrating) begin
            recovering <= 1'b0;
        end
    end

    // the monitor's counter, like the divider's, takes rst_n directly
    fenring_monitor monitor (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .mon_clk     (mon_clk),
        .mon_rst_n   (rst_n),
        .p           (p),
        .restart     (window_restart),
        .disturb     (recovering),
        .mon         (mon),
        .mon_flag    (mon_flag),
        .overflow    (overflow)
    );

    assign band_in_use = manual_band ? band_manual : band_found;
    assign trim = manual_trim ? trim_manual : trim_found;

    // bank thermometer: unit k is on while the band is below 15 - k
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band_t <= 15'h007f;
        end else begin
            for (int unit = 0; unit < 15; unit++) begin
                band_t[unit] <= band_in_use < 4'(15 - unit);
            end
        end
    end

endmodule
