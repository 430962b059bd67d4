// vlnggen does not keep a module's port order, so every pin travels in one input and
// one output vector, most significant bit first in the d_cosim node lists, and the
// bench reads the order of the two outputs from vlnggen's port list. rdata stays
// inside because the shim masks bits with a 32-bit shift.
module fenring_cosim (
    input  [15:0] pins_in,
    output [30:0] pins_out,
    output [3:0]  band_count
);

    /* verilator lint_off UNUSEDSIGNAL */
    wire [7:0]  rdata;
    /* verilator lint_on UNUSEDSIGNAL */
    wire [3:0]  p;
    wire [14:0] band_t;
    wire [3:0]  trim;
    wire        hiz, sel_lo, sel_mid, sel_hi, lock, cal_done, cal_fail, mon_flag;

    fenring_ctrl ctrl (
        .clk_ref (pins_in[15]),
        .rst_n   (pins_in[14]),
        .fdiv    (pins_in[13]),
        .mon_clk (pins_in[12]),
        .we      (pins_in[11]),
        .addr    (pins_in[10:8]),
        .wdata   (pins_in[7:0]),
        .rdata   (rdata),
        .p       (p),
        .band_t  (band_t),
        .trim    (trim),
        .hiz     (hiz),
        .sel_lo  (sel_lo),
        .sel_mid (sel_mid),
        .sel_hi  (sel_hi),
        .lock    (lock),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .mon_flag(mon_flag)
    );

    assign pins_out = {p, band_t, trim, hiz, sel_lo, sel_mid, sel_hi, lock, cal_done, cal_fail, mon_flag};

    // units on, for the ring model: four bridge outputs instead of fifteen, each of
    // which costs the analog solver time at every step
    reg [3:0] units_on;
    integer   unit;
    always @* begin
        units_on = 4'd0;
        for (unit = 0; unit < 15; unit = unit + 1)
            units_on = units_on + {3'd0, band_t[unit]};
    end
    assign band_count = units_on;

endmodule
