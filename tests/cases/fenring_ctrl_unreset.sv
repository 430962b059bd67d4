// fenring_ctrl's ports, with band_t and lock never driven by a reset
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

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
            p <= 4'd4;
            trim <= 4'd8;
            hiz <= 1'b1;
            sel_lo <= 1'b0;
            sel_mid <= 1'b1;
            sel_hi <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            mon_flag <= 1'b0;
        end else begin
            rdata <= {5'd0, addr} ^ wdata;
        end
    end

    always_ff @(posedge fdiv) begin
        band_t <= band_t ^ {15{mon_clk}};
        lock <= lock | we;
    end

endmodule
