`timescale 1ps / 1ps

module tb_reset;

    logic        clk_ref;
    logic        fdiv;
    logic        mon_clk;
    logic        rst_n;
    logic [2:0]  addr;
    logic [7:0]  wdata;
    logic        we;
    wire  [7:0]  rdata;
    wire  [3:0]  p;
    wire  [14:0] band_t;
    wire  [3:0]  trim;
    wire         hiz;
    wire         sel_lo;
    wire         sel_mid;
    wire         sel_hi;
    wire         lock;
    wire         cal_done;
    wire         cal_fail;
    wire         mon_flag;

    fenring_ctrl dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .fdiv    (fdiv),
        .mon_clk (mon_clk),
        .addr    (addr),
        .wdata   (wdata),
        .we      (we),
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

    // reference, divider and monitor clocks of unrelated phase
    initial begin
        clk_ref = 1'b0;
        forever #2000 clk_ref = ~clk_ref;
    end

    initial begin
        fdiv = 1'b0;
        #700;
        forever #1900 fdiv = ~fdiv;
    end

    initial begin
        mon_clk = 1'b0;
        #300;
        forever #1600 mon_clk = ~mon_clk;
    end

    int unknown;
    int checked;

    task automatic check_bits(input string name, input logic [31:0] value, input int width, input string when);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            checked++;
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                unknown++;
                if (width == 1) $display("unknown output: %s (%s)", name, when);
                else $display("unknown output: %s[%0d] (%s)", name, bit_index, when);
            end
        end
    endtask

    task automatic check_outputs(input string when);
        check_bits("rdata", {24'd0, rdata}, 8, when);
        check_bits("p", {28'd0, p}, 4, when);
        check_bits("band_t", {17'd0, band_t}, 15, when);
        check_bits("trim", {28'd0, trim}, 4, when);
        check_bits("hiz", {31'd0, hiz}, 1, when);
        check_bits("sel_lo", {31'd0, sel_lo}, 1, when);
        check_bits("sel_mid", {31'd0, sel_mid}, 1, when);
        check_bits("sel_hi", {31'd0, sel_hi}, 1, when);
        check_bits("lock", {31'd0, lock}, 1, when);
        check_bits("cal_done", {31'd0, cal_done}, 1, when);
        check_bits("cal_fail", {31'd0, cal_fail}, 1, when);
        check_bits("mon_flag", {31'd0, mon_flag}, 1, when);
    endtask

    // reset asserted with every clock running, then released on a falling reference edge
    initial begin
        unknown = 0;
        checked = 0;
        rst_n = 1'b1;
        addr = 3'd0;
        wdata = 8'd0;
        we = 1'b0;
        #1000;
        rst_n = 1'b0;
        repeat (5) @(posedge clk_ref);
        #100;
        check_outputs("in reset");
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #100;
        check_outputs("after release");
        $display("reset test complete: %0d output bits checked twice, %0d unknown", checked / 2, unknown);
        $finish;
    end

endmodule
