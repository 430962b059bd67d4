module fenring_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic [3:0] band_found,
    input  logic [3:0] trim_found,
    input  logic [3:0] band_in_use,
    input  logic [3:0] trim_in_use,
    input  logic [7:0] kvco,
    input  logic       lock,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       mon_flag,
    input  logic       overflow,
    input  logic [11:0] mon,
    input  logic       busy,
    input  logic       lock_lost,
    output logic       enable,
    output logic       recalibrate,
    output logic       auto_recalibrate,
    output logic       manual_band,
    output logic       manual_trim,
    output logic       ndiv_changed,
    output logic       restart_write,
    output logic [3:0] p,
    output logic [3:0] band_manual,
    output logic [3:0] trim_manual,
    output logic [7:0] rdata
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] TRIM   = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] MON_LOW  = 3'd5;
    localparam logic [2:0] MON_HIGH = 3'd6;
    localparam logic [2:0] KVCO   = 3'd7;

    logic accepted;
    logic err;
    logic lost;
    logic [11:0] mon_held;
    logic        at_mon_low;

    assign accepted = wdata >= 8'd16 && wdata <= 8'd31;

    // a write that restarts or stops the sequence, seen before the edge that takes it
    assign restart_write = we && ((addr == CTRL && (wdata[1] || !wdata[0]))
        || (addr == NDIV && accepted && wdata[3:0] != p));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b1;
            recalibrate      <= 1'b0;
            auto_recalibrate <= 1'b0;
            manual_band      <= 1'b0;
            manual_trim      <= 1'b0;
            ndiv_changed     <= 1'b0;
            p                <= 4'd4;
            band_manual      <= 4'd8;
            trim_manual      <= 4'd8;
            err              <= 1'b0;
            lost             <= 1'b0;
        end else begin
            recalibrate  <= 1'b0;
            ndiv_changed <= 1'b0;

            // the manual codes follow the found ones, so that a switch to manual keeps them
            if (!manual_band) band_manual <= band_found;
            if (!manual_trim) trim_manual <= trim_found;

            if (we) begin
                case (addr)
                    CTRL: begin
                        enable           <= wdata[0];
                        recalibrate      <= wdata[1];
                        auto_recalibrate <= wdata[2];
                        manual_band      <= wdata[3];
                        manual_trim      <= wdata[4];
                    end
                    NDIV: begin
                        if (!accepted) begin
                            err <= 1'b1;
                        end else if (wdata[3:0] != p) begin
                            p            <= wdata[3:0];
                            ndiv_changed <= 1'b1;
                        end
                    end
                    BAND:    if (manual_band) band_manual <= wdata[3:0];
                    TRIM:    if (manual_trim) trim_manual <= wdata[3:0];
                    STATUS: begin
                        if (wdata[5]) err <= 1'b0;
                        if (wdata[7]) lost <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // a loss in the cycle of the clearing write still sets the bit
            if (lock_lost) lost <= 1'b1;
        end
    end

    // the whole count is held from the first cycle at address 5, so that a read of 5 and then
    // 6 returns one count however long address 5 stays on the bus and wherever a window ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mon_held   <= '0;
            at_mon_low <= 1'b0;
        end else begin
            at_mon_low <= addr == MON_LOW;
            if (addr == MON_LOW && !at_mon_low) mon_held <= mon;
        end
    end

    // rdata follows addr one reference cycle later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL:    rdata <= {3'b000, manual_trim, manual_band, auto_recalibrate, 1'b0, enable};
                NDIV:    rdata <= {4'b0001, p};
                BAND:    rdata <= {4'b0000, band_in_use};
                TRIM:    rdata <= {4'b0000, trim_in_use};
                STATUS:  rdata <= {lost, busy, err, overflow, mon_flag, cal_fail, cal_done, lock};
                MON_LOW:  rdata <= at_mon_low ? mon_held[7:0] : mon[7:0];
                MON_HIGH: rdata <= {4'b0000, mon_held[11:8]};
                KVCO:    rdata <= kvco;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
