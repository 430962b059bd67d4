`timescale 1ps / 1ps

module tb_logic;
    import fenring_trim_table::*;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] KVCO = 3'd7;
    localparam real F_REF = 250.0e6;

    logic        rst_n;
    logic        we;
    logic [2:0]  addr;
    logic [7:0]  wdata;
    logic [7:0]  rdata;
    logic [3:0]  p;
    logic [14:0] band_t;
    logic [3:0]  trim;
    logic        hiz;
    logic        sel_lo;
    logic        sel_mid;
    logic        sel_hi;
    logic        lock;
    logic        cal_done;
    logic        cal_fail;
    logic        mon_flag;
    logic        clk_ref;
    logic        fdiv_logic;
    logic        mon_clk;

    fenring_analog_model model (
        .p         (p),
        .band_t    (band_t),
        .trim      (trim),
        .hiz       (hiz),
        .sel_lo    (sel_lo),
        .sel_mid   (sel_mid),
        .sel_hi    (sel_hi),
        .clk_ref   (clk_ref),
        .fdiv_logic(fdiv_logic),
        .mon_clk   (mon_clk)
    );

    fenring_ctrl dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .fdiv    (fdiv_logic),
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

    int  cases;
    int  failures;
    real started;

    // the bandwidth row after gain trim, from the limits file through benches/logic.tcl
    real bandwidth_low;
    real bandwidth_high;

    // watched events, cleared by each case
    int          bad_controls;
    int          flag_cycles;
    int          band_moves;
    bit          saw_sel_lo;
    bit          saw_sel_hi;
    bit          saw_hiz;
    bit          saw_lock;
    bit          lock_dropped;
    logic        lock_before;
    logic [14:0] band_before;

    always @(posedge clk_ref) begin
        if (rst_n) begin
            if (!hiz && (sel_lo || sel_mid || sel_hi)) bad_controls++;
            if (int'(sel_lo) + int'(sel_mid) + int'(sel_hi) > 1) bad_controls++;
            if (mon_flag) flag_cycles++;
            if (lock && (hiz || sel_lo || sel_mid || sel_hi)) bad_controls++;
        end
        if (sel_lo) saw_sel_lo = 1'b1;
        if (sel_hi) saw_sel_hi = 1'b1;
        if (hiz) saw_hiz = 1'b1;
        if (lock) saw_lock = 1'b1;
        if (lock_before && !lock) lock_dropped = 1'b1;
        if (band_t != band_before) band_moves++;
        lock_before = lock;
        band_before = band_t;
    end

    function automatic void clear_watch();
        bad_controls = 0;
        flag_cycles = 0;
        band_moves = 0;
        saw_sel_lo = 1'b0;
        saw_sel_hi = 1'b0;
        saw_hiz = 1'b0;
        saw_lock = 1'b0;
        lock_dropped = 1'b0;
        model.bad_thermometer = 0;
    endfunction

    function automatic real microseconds(input real at);
        return (at - started) * 1.0e-6;
    endfunction

    `include "bus.svh"
    `include "loop_bandwidth.svh"

    // closed-loop bandwidth of the loop as it stands, from the current of the leading side at
    // the trim in use, the filter, the gain at the lock point (vc1, which carries the mean of
    // vctrl) and N
    function automatic real trimmed_bandwidth(input int n);
        return loop_bandwidth(F_REF, model.leading_current(int'(trim)), model.kvco(model.band_code(), model.vc1),
            real'(n), model.R_FILTER, model.C1, model.C2, model.sampling_delay());
    endfunction

    // the same loop with both pump currents at the trim law's value
    function automatic real nominal_bandwidth(input int n);
        return loop_bandwidth(F_REF, model.trim_current(int'(trim)), model.kvco(model.band_code(), model.vc1),
            real'(n), model.R_FILTER, model.C1, model.C2, 0.5 / F_REF + model.RESET_DELAY);
    endfunction

    task automatic start(input string ring);
        // every case starts at the same reference phase, so that runs repeat to the count
        @(negedge clk_ref);
        rst_n = 1'b0;
        we = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;
        model.set_ring(ring);
        model.reset_analog();
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        started = $realtime;
        clear_watch();

        // the bus is held in reset until the reset synchroniser lets go
        repeat (2) @(negedge clk_ref);
    endtask

    // waits up to limit reference cycles; at is -1 when the condition never came
    task automatic wait_for(input string condition, input int limit, output real at);
        bit seen;
        at = -1.0;
        for (int cycle = 0; cycle < limit; cycle++) begin
            @(posedge clk_ref);
            #1;
            case (condition)
                "lock":    seen = lock;
                "unlock":  seen = !lock;
                "settled": seen = cal_done || cal_fail;
                "sel_lo":  seen = sel_lo;
                "sel_hi":  seen = sel_hi;
                "hiz":     seen = hiz;
                default:   $fatal(1, "unknown condition %s", condition);
            endcase
            if (seen) begin
                at = $realtime;
                return;
            end
        end
    endtask

    // the expected band, or a neighbour whose 128-cycle count lies within one count of
    // the mean distance of the two, since each count of the comparison can be one edge off
    function automatic bit band_acceptable(input int found, input int n);
        int expected;
        expected = model.expected_band(n);
        if (found == expected) return 1'b1;
        if (found != expected + 1 && found != expected - 1) return 1'b0;
        return model.count_error(found, n) <= 0.5 * (model.count_error(found, n) + model.count_error(expected, n)) + 1.0;
    endfunction

    // the trim difference from the counts at 2/7, 1/2 and 5/7 of vdd, written apart
    // from the logic's own
    function automatic int lock_difference(input int low, input int mid, input int high);
        int swing;
        int bend;
        int offset;
        int eighths;
        int correction;
        swing = high - low;
        bend = high + low - 4 * mid;
        offset = 256 - 2 * mid;
        eighths = 0;
        for (int k = 1; k <= 8; k++) begin
            if (swing > 0 && 32 * (offset < 0 ? -offset : offset) >= (2 * k - 1) * swing) eighths = k;
        end
        correction = ((bend < 0 ? -bend : bend) * eighths + 2) / 4;
        return (bend < 0) != (offset < 0) ? swing - correction : swing + correction;
    endfunction

    // exact counts of a band at N: 256 cycles at 2/7 and 5/7 of vdd, 128 at mid-window
    function automatic real exact_count(input int band, input int n, input int level);
        real fraction;
        fraction = level == 0 ? 2.0 / 7.0 : level == 1 ? 0.5 : 5.0 / 7.0;
        return (level == 1 ? 128.0 : 256.0) * model.frequency(band, model.vdd * fraction) / (n * F_REF);
    endfunction

    function automatic int nearest_count(input int band, input int n, input int level);
        return $rtoi(exact_count(band, n, level) + 0.5);
    endfunction

    // least and most difference over counts that each lie within one edge of exact
    function automatic void difference_range(input int band, input int n, output int least, output int most);
        int value;
        least = 1 << 20;
        most = -(1 << 20);
        for (int combination = 0; combination < 8; combination++) begin
            value = lock_difference($rtoi(exact_count(band, n, 0)) + combination % 2,
                $rtoi(exact_count(band, n, 1)) + (combination / 2) % 2,
                $rtoi(exact_count(band, n, 2)) + combination / 4);
            if (value < least) least = value;
            if (value > most) most = value;
        end
    endfunction

    // code of the table at the difference of the nearest counts; -1 outside the table
    function automatic int ideal_trim(input int band, input int n);
        logic [4:0] row;
        row = trim_lookup(13'(lock_difference(nearest_count(band, n, 0), nearest_count(band, n, 1),
            nearest_count(band, n, 2))));
        return row[4] ? int'(row[3:0]) : -1;
    endfunction

    // a code that the table gives for some difference the counts can yield
    function automatic bit trim_acceptable(input int code, input int band, input int n);
        int         least;
        int         most;
        logic [4:0] row;
        difference_range(band, n, least, most);
        for (int difference = least; difference <= most; difference++) begin
            row = trim_lookup(13'(difference));
            if (row[4] && int'(row[3:0]) == code) return 1'b1;
        end
        return 1'b0;
    endfunction

    // cold start, calibration and lock; kvco is the KVCO register afterwards
    task automatic cold_start(input string name, input string ring, input int n, output int kvco,
            input int place_band = -1, input real place_count = 0.0);
        real        calibrated;
        real        locked;
        int         band;
        int         ideal;
        int         expected;
        int         least;
        int         most;
        logic [7:0] value;
        bit         ok;
        bit         held;
        real        bandwidth;
        string      detail;

        start(ring);
        if (place_band >= 0) model.place_band(place_band, n, place_count);
        if (n != 20) write_register(NDIV, 8'(n));
        wait_for("settled", 4000, calibrated);
        wait_for("lock", 4000, locked);
        band = model.band_code();
        expected = model.expected_band(n);
        ideal = ideal_trim(band, n);
        difference_range(band, n, least, most);
        read_register(KVCO, value);
        kvco = int'(value);
        lock_dropped = 1'b0;
        repeat (500) @(posedge clk_ref);
        held = lock && !lock_dropped;
        read_register(BAND, value);
        bandwidth = trimmed_bandwidth(n);

        ok = calibrated > 0.0 && cal_done && !cal_fail && locked > 0.0 && held
            && band_acceptable(band, n) && int'(value) == band
            && trim_acceptable(int'(trim), band, n)
            && kvco >= least && kvco <= most
            && bandwidth >= bandwidth_low * 1.0e6 && bandwidth <= bandwidth_high * 1.0e6
            && p == 4'(n - 16) && bad_controls == 0 && flag_cycles == 0 && model.bad_thermometer == 0;
        $sformat(detail, "band %0d (expected %0d), trim %0d (ideal %0d), kvco %0d (%0d to %0d), vctrl %.3f V, cal %.3f us, lock %.3f us, bandwidth %.3f MHz",
            band, expected, trim, ideal, kvco, least, most, model.vctrl,
            calibrated > 0.0 ? microseconds(calibrated) : -1.0,
            locked > 0.0 ? microseconds(locked) : -1.0, bandwidth * 1.0e-6);
        if (!held) detail = {detail, ", lock not held"};
        report(name, ok, detail);
    endtask

    // a cold start with the up or dn current low and the detector skewed. The side that leads in
    // lock follows from the currents and the skew, and must be the one the case names both in
    // the model's balance of charge and in the edges of the last 500 cycles. The gain trim counts
    // the ring's gain only, so the trim is judged as in a cold start, and the bandwidth of the
    // trimmed loop, from the leading side's current, must lie within the bandwidth row.
    task automatic pump_mismatch(input string name, input string ring, input int n, input real up_scale,
            input real dn_scale, input int skew_steps, input bit reference_leads);
        real   calibrated;
        real   locked;
        real   bandwidth;
        real   nominal;
        real   lead;
        int    band;
        int    led;
        int    cycles;
        bit    held;
        bit    ok;
        string leader;
        string side;
        string detail;

        start(ring);
        model.up_scale = up_scale;
        model.dn_scale = dn_scale;
        model.skew_steps = skew_steps;
        if (n != 20) write_register(NDIV, 8'(n));
        wait_for("settled", 4000, calibrated);
        wait_for("lock", 4000, locked);
        lock_dropped = 1'b0;
        repeat (250) @(posedge clk_ref);
        model.clear_leads();
        repeat (500) @(posedge clk_ref);
        held = lock && !lock_dropped;
        band = model.band_code();
        lead = model.static_lead();
        cycles = model.reference_first + model.divider_first + model.edges_together;
        led = reference_leads ? model.reference_first : model.divider_first;
        bandwidth = trimmed_bandwidth(n);
        nominal = nominal_bandwidth(n);
        leader = lead > 0.0 ? "reference" : "divider";
        side = lead > 0.0 ? "up" : "dn";

        ok = calibrated > 0.0 && cal_done && !cal_fail && locked > 0.0 && held
            && band_acceptable(band, n) && trim_acceptable(int'(trim), band, n)
            && (lead > 0.0) == reference_leads && lead != 0.0 && cycles >= 490 && led * 10 >= cycles * 9
            && bandwidth >= bandwidth_low * 1.0e6 && bandwidth <= bandwidth_high * 1.0e6
            && bad_controls == 0 && flag_cycles == 0 && model.bad_thermometer == 0;
        $sformat(detail, "up %.2f uA, dn %.2f uA at trim %0d (ideal %0d), skew %0d ps, %s leads by %.1f ps in the model and first in %0d of %0d cycles, kvco %.3f GHz/V at %.3f V, band %0d, bandwidth %.3f MHz from the %s current against %.1f to %.1f (%.3f MHz with both at the trim law's), lock %.3f us",
            model.up_current(int'(trim)) * 1.0e6, model.dn_current(int'(trim)) * 1.0e6, trim, ideal_trim(band, n),
            skew_steps * 10, leader, (lead > 0.0 ? lead : -lead) * 1.0e12, led, cycles,
            model.kvco(band, model.vc1) * 1.0e-9, model.vc1, band, bandwidth * 1.0e-6, side,
            bandwidth_low, bandwidth_high, nominal * 1.0e-6, locked > 0.0 ? microseconds(locked) : -1.0);
        if (!held) detail = {detail, ", lock not held"};
        report(name, ok, detail);
    endtask

    // no band reaches the target, or the gain lies outside the trim table
    task automatic unreachable(input string name, input string ring, input int n,
            input int place_band = -1, input real place_count = 0.0);
        real   settled;
        bit    ok;
        string detail;

        start(ring);
        if (place_band >= 0) model.place_band(place_band, n, place_count);
        if (n != 20) write_register(NDIV, 8'(n));
        wait_for("settled", 4000, settled);
        repeat (500) @(posedge clk_ref);
        ok = settled > 0.0 && cal_fail && !cal_done && !lock && !saw_lock && hiz && sel_mid && !sel_lo && !sel_hi
            && bad_controls == 0 && flag_cycles == 0;
        $sformat(detail, "cal_fail %0d, lock %0d, hiz %0d, sel_mid %0d, band %0d, after %.3f us",
            cal_fail, lock, hiz, sel_mid, model.band_code(), settled > 0.0 ? microseconds(settled) : -1.0);
        report(name, ok, detail);
    endtask

    // one count added to or taken from one trim count through the divider input. KVCO
    // must move by what the rule gives for that count at one of the counts the baseline
    // can have seen, and away from zero where every one of them moves it.
    task automatic count_error(input string name, input string level, input int error, input int baseline);
        real        settled;
        real        locked;
        real        forced;
        int         band;
        int         ideal;
        int         shift;
        int         low;
        int         mid;
        int         high;
        int         moved;
        bit         allowed;
        bit         always_moves;
        logic [7:0] value;
        bit         ok;
        string      detail;

        start("slow");
        wait_for(level, 4000, forced);
        repeat (188) @(posedge clk_ref);
        model.inject_request = error;
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        band = model.band_code();
        ideal = ideal_trim(band, 20);
        read_register(KVCO, value);
        shift = int'(value) - baseline;
        allowed = 1'b0;
        always_moves = 1'b1;
        for (int combination = 0; combination < 8; combination++) begin
            low = $rtoi(exact_count(band, 20, 0)) + combination % 2;
            mid = $rtoi(exact_count(band, 20, 1)) + (combination / 2) % 2;
            high = $rtoi(exact_count(band, 20, 2)) + combination / 4;
            if (level == "sel_hi") moved = lock_difference(low, mid, high + error) - lock_difference(low, mid, high);
            else                   moved = lock_difference(low + error, mid, high) - lock_difference(low, mid, high);
            if (moved == shift) allowed = 1'b1;
            if (moved == 0) always_moves = 1'b0;
        end
        ok = forced > 0.0 && settled > 0.0 && cal_done && locked > 0.0
            && trim_acceptable(int'(trim), band, 20) && allowed && (shift != 0 || !always_moves);
        $sformat(detail, "kvco %0d against %0d without the error, trim %0d (ideal %0d)",
            value, baseline, trim, ideal);
        report(name, ok, detail);
    endtask

    // output forced low after lock at N = 24 for 20,000 reference cycles
    task automatic slipping(input string name, input real offset);
        real        settled;
        real        locked;
        int         dropped;
        int         high_after;
        logic [7:0] loss_before;
        logic [7:0] loss_after;
        logic [7:0] loss_cleared;
        bit         ok;
        string      detail;

        start("slow");
        write_register(NDIV, 8'd24);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (256) @(posedge clk_ref);
        read_register(STATUS, loss_before);
        clear_watch();
        ok = locked > 0.0 && lock && !loss_before[7];

        model.forced_frequency = 24.0 * F_REF * (1.0 - offset);
        dropped = -1;
        high_after = 0;
        for (int cycle = 0; cycle < 20000; cycle++) begin
            @(posedge clk_ref);
            #1;
            if (dropped < 0 && !lock) dropped = cycle;
            if (dropped >= 0 && lock) high_after++;
        end

        read_register(STATUS, loss_after);
        write_register(STATUS, 8'h80);
        read_register(STATUS, loss_cleared);
        ok = ok && dropped >= 0 && high_after == 0 && loss_after[7] && !loss_cleared[7] && !saw_hiz && bad_controls == 0 && flag_cycles == 0;
        $sformat(detail, "lock dropped %0d reference cycles after the offset, high for %0d cycles of the %0d after, loss bit %0d before, %0d after, %0d after a write of 1",
            dropped, high_after, dropped >= 0 ? 20000 - dropped : 0, loss_before[7], loss_after[7], loss_cleared[7]);
        report(name, ok, detail);
    endtask

    // a write in lock; fell is set when lock is low just after the edge that takes it
    task automatic write_in_lock(input logic [2:0] where, input logic [7:0] value, output bit high_before,
            output bit fell);
        @(negedge clk_ref);
        high_before = lock;
        addr = where;
        wdata = value;
        we = 1'b1;
        @(posedge clk_ref);
        #1;
        fell = !lock;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    initial begin
        int kvco;
        int baseline;
        int cycle;
        int band;
        int expected;
        int ideal;
        int manual_band;
        int manual_trim;
        int least;
        int most;
        real settled;
        real locked;
        real at;
        bit high_before;
        bit fell;
        logic [7:0] value;
        logic [7:0] status;
        logic [7:0] status_before;
        bit ok;
        string name;
        string detail;

        cases = 0;
        failures = 0;
        rst_n = 1'b0;
        we = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;
        lock_before = 1'b0;
        band_before = '0;
        if (!$value$plusargs("bandwidth_low_mhz=%f", bandwidth_low) || !$value$plusargs("bandwidth_high_mhz=%f", bandwidth_high))
            $fatal(1, "the bandwidth row needs +bandwidth_low_mhz= and +bandwidth_high_mhz=");

        // cold start at every N on both rings
        baseline = -1;
        for (int ring_index = 0; ring_index < 2; ring_index++) begin
            for (int n = 16; n <= 24; n++) begin
                $sformat(name, "cold_%s_n%0d", ring_index == 0 ? "slow" : "fast", n);
                cold_start(name, ring_index == 0 ? "slow" : "fast", n, kvco);
                if (ring_index == 0 && n == 20) baseline = kvco;
            end
        end

        // a gain that only the top row of the trim table takes (102 counts)
        cold_start("cold_high_gain_n20", "high_gain", 20, kvco);

        // targets that calibration cannot meet
        unreachable("fail_above_band_15", "slow", 31);
        unreachable("fail_below_band_0", "too_fast", 16);
        unreachable("fail_gain_outside_table", "low_gain", 20);
        unreachable("fail_gain_above_table", "too_high_gain", 20);

        // end bands just inside and just outside the 7-count margin
        cold_start("band_0_above_6", "end_band", 16, kvco, 0, 134.0);
        unreachable("band_0_above_8", "end_band", 16, 0, 136.0);
        cold_start("band_15_below_6", "end_band", 31, kvco, 15, 122.0);
        unreachable("band_15_below_8", "end_band", 31, 15, 120.0);

        // up or dn current 30% low, with the reference and then the divider leading in lock, on the
        // fast ring, whose trimmed loop has the lowest bandwidth of the bench's rings, at N = 22.
        // The leading side needs no skew where the low current leads, and 50 ps of skew on the
        // other side's pulse where the full current leads.
        pump_mismatch("pump_up_low_reference_leads", "fast", 22, 0.7, 1.0, 0, 1'b1);
        pump_mismatch("pump_up_low_divider_leads", "fast", 22, 0.7, 1.0, 5, 1'b0);
        pump_mismatch("pump_dn_low_divider_leads", "fast", 22, 1.0, 0.7, 0, 1'b0);
        pump_mismatch("pump_dn_low_reference_leads", "fast", 22, 1.0, 0.7, -5, 1'b1);

        // one-count errors in each trim count, slow ring at N = 20
        count_error("count_error_low_plus", "sel_lo", 1, baseline);
        count_error("count_error_low_minus", "sel_lo", -1, baseline);
        count_error("count_error_high_plus", "sel_hi", 1, baseline);
        count_error("count_error_high_minus", "sel_hi", -1, baseline);

        // a steady 0.9% offset after lock at N = 24
        start("slow");
        write_register(NDIV, 8'd24);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (256) @(posedge clk_ref);
        ok = locked > 0.0 && lock;
        model.forced_frequency = 24.0 * F_REF * (1.0 - 0.009);
        for (cycle = 0; cycle < 1024 && lock; cycle++) @(posedge clk_ref);
        $sformat(detail, "lock dropped %0d reference cycles after the offset", cycle);
        report("offset_0p9pct_n24", ok && !lock, detail);

        // slow steady slips, after which lock must stay low
        slipping("offset_0p3pct_n24", 0.003);
        slipping("offset_0p1pct_n24", 0.001);

        // a real recovery: lock returns without a recalibration, after the long span
        start("slow");
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (64) @(posedge clk_ref);
        clear_watch();
        model.forced_frequency = 20.0 * F_REF * 0.99;
        wait_for("unlock", 1024, at);
        model.forced_frequency = 0.0;
        cycle = 0;
        while (cycle < 12000 && !lock) begin
            @(posedge clk_ref);
            #1;
            cycle++;
        end
        read_register(STATUS, status);
        ok = locked > 0.0 && at > 0.0 && lock && cycle >= 4096 && !saw_hiz && status[7] && bad_controls == 0;
        // the forced offset and the reacquisition after it move the output by 1% or more, so
        // mon_flag may rise here and is only reported
        $sformat(detail, "lock back %0d reference cycles after the loss, pump released throughout %0d, loss bit %0d, mon_flag high %0d cycles",
            cycle, !saw_hiz, status[7], flag_cycles);
        report("relock_after_recovery", ok, detail);

        // lock falls at the edge that takes an NDIV write or a recalibrate write
        start("slow");
        write_register(NDIV, 8'd24);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (64) @(posedge clk_ref);
        write_in_lock(NDIV, 8'd23, high_before, fell);
        ok = locked > 0.0 && high_before && fell && p == 4'd7;
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        ok = ok && locked > 0.0 && cal_done && bad_controls == 0;
        $sformat(detail, "lock %0d before the write, low after its edge %0d, p %0d, lock back %0d", high_before, fell, p,
            locked > 0.0);
        report("lock_falls_ndiv_write", ok, detail);

        repeat (64) @(posedge clk_ref);
        clear_watch();
        write_in_lock(CTRL, 8'h03, high_before, fell);
        ok = high_before && fell;
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        ok = ok && locked > 0.0 && cal_done && saw_sel_lo && saw_sel_hi && bad_controls == 0;
        $sformat(detail, "lock %0d before the write, low after its edge %0d, calibrated again %0d, lock back %0d",
            high_before, fell, saw_sel_lo && saw_sel_hi, locked > 0.0);
        report("lock_falls_recalibrate", ok, detail);

        // lock held through a 20 us ramp from 125 to -40 C, which the loop follows
        start("slow");
        write_register(NDIV, 8'd24);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (64) @(posedge clk_ref);
        clear_watch();
        at = model.vctrl;
        for (cycle = 0; cycle < 5000; cycle++) begin
            @(posedge clk_ref);
            model.temperature = 125.0 - 165.0 * (cycle + 1) / 5000.0;
        end
        ok = locked > 0.0 && lock && !lock_dropped && model.temperature < -39.9;
        $sformat(detail, "lock dropped %0d, vctrl %.3f V at 125 C and %.3f V at -40 C", lock_dropped, at, model.vctrl);
        report("temperature_ramp_n24", ok, detail);

        // loss of lock with auto_recalibrate set starts calibration again
        start("slow");
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        write_register(CTRL, 8'h05);
        repeat (64) @(posedge clk_ref);
        clear_watch();
        started = $realtime;
        model.forced_frequency = 20.0 * F_REF * 0.99;
        wait_for("unlock", 1024, at);
        model.forced_frequency = 0.0;
        wait_for("hiz", 16, settled);
        ok = at > 0.0 && settled > 0.0;
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        band = model.band_code();
        ok = ok && locked > 0.0 && cal_done && saw_sel_lo && saw_sel_hi && band_acceptable(band, 20) && bad_controls == 0;
        // a calibration after a loss of lock raises mon_flag for each window in which it runs,
        // so the flag is only reported here
        $sformat(detail, "lock lost at %.3f us, calibrated again by %.3f us, lock back at %.3f us, band %0d, mon_flag high %0d cycles",
            at > 0.0 ? microseconds(at) : -1.0, settled > 0.0 ? microseconds(settled) : -1.0,
            locked > 0.0 ? microseconds(locked) : -1.0, band, flag_cycles);
        report("auto_recalibrate", ok, detail);

        // N from 16 to 17 in lock, then the same N again
        start("slow");
        write_register(NDIV, 8'd16);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        repeat (64) @(posedge clk_ref);
        clear_watch();
        started = $realtime;
        write_register(NDIV, 8'd17);
        wait_for("unlock", 16, at);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        band = model.band_code();
        expected = model.expected_band(17);
        ideal = ideal_trim(band, 17);
        ok = locked > 0.0 && at > 0.0 && cal_done && band_moves >= 4 && saw_sel_lo && saw_sel_hi
            && band_acceptable(band, 17) && trim_acceptable(int'(trim), band, 17) && p == 4'd1 && bad_controls == 0;
        $sformat(detail, "search and trim ran (%0d band moves), band %0d (expected %0d), trim %0d (ideal %0d), cal %.3f us, lock %.3f us after the write",
            band_moves, band, expected, trim, ideal, settled > 0.0 ? microseconds(settled) : -1.0,
            locked > 0.0 ? microseconds(locked) : -1.0);
        report("ndiv_16_to_17", ok, detail);

        repeat (64) @(posedge clk_ref);
        clear_watch();
        write_register(NDIV, 8'd17);
        repeat (750) @(posedge clk_ref);
        ok = lock && !lock_dropped && !saw_hiz && !saw_sel_lo && !saw_sel_hi && band_moves == 0 && cal_done && p == 4'd1;
        $sformat(detail, "lock %0d, dropped %0d, band moves %0d, pump released throughout %0d", lock, lock_dropped,
            band_moves, !saw_hiz);
        report("ndiv_same_value", ok, detail);

        // refused values leave N and lock alone and set ERR
        for (int index = 0; index < 3; index++) begin
            int refused;
            refused = index == 0 ? 15 : index == 1 ? 32 : 40;
            write_register(STATUS, 8'h20);
            read_register(STATUS, status_before);
            clear_watch();
            write_register(NDIV, 8'(refused));
            repeat (8) @(posedge clk_ref);
            read_register(NDIV, value);
            read_register(STATUS, status);
            ok = !status_before[5] && status[5] && value == 8'd17 && p == 4'd1 && lock && !lock_dropped && !saw_hiz;
            $sformat(detail, "NDIV reads %0d, err %0d before and %0d after, lock %0d", value, status_before[5],
                status[5], lock);
            $sformat(name, "refused_n%0d", refused);
            report(name, ok, detail);
        end

        // manual band and trim, a band above the one the search would find
        start("slow");
        write_register(CTRL, 8'h00);
        write_register(BAND, 8'd3);
        read_register(BAND, value);
        ok = value == 8'd8;
        expected = model.expected_band(20);
        manual_band = expected < 15 ? expected + 1 : expected - 1;
        ideal = ideal_trim(manual_band, 20);
        manual_trim = ideal + 2 <= 15 ? ideal + 2 : ideal - 2;
        write_register(CTRL, 8'h18);
        write_register(BAND, 8'(manual_band));
        write_register(TRIM, 8'(manual_trim));
        repeat (4) @(posedge clk_ref);
        clear_watch();
        started = $realtime;
        write_register(CTRL, 8'h19);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        read_register(BAND, value);
        ok = ok && value == 8'(manual_band);
        read_register(TRIM, value);
        ok = ok && value == 8'(manual_trim) && locked > 0.0 && cal_done && band_moves == 0 && !saw_sel_lo && !saw_sel_hi
            && model.band_code() == manual_band && int'(trim) == manual_trim && bad_controls == 0;
        $sformat(detail, "band %0d and trim %0d written, bank at %0d, trim %0d, band moves %0d, lock %.3f us after enable",
            manual_band, manual_trim, model.band_code(), trim, band_moves, locked > 0.0 ? microseconds(locked) : -1.0);
        report("manual_band_trim", ok, detail);

        // manual band with the trim calibrated, which takes its mid count in the settle step
        start("slow");
        write_register(CTRL, 8'h00);
        expected = model.expected_band(20);
        write_register(CTRL, 8'h08);
        write_register(BAND, 8'(expected));
        repeat (4) @(posedge clk_ref);
        clear_watch();
        started = $realtime;
        write_register(CTRL, 8'h09);
        wait_for("settled", 4000, settled);
        wait_for("lock", 4000, locked);
        ideal = ideal_trim(expected, 20);
        difference_range(expected, 20, least, most);
        read_register(KVCO, value);
        ok = locked > 0.0 && cal_done && band_moves == 0 && saw_sel_lo && saw_sel_hi && model.band_code() == expected
            && trim_acceptable(int'(trim), expected, 20) && int'(value) >= least && int'(value) <= most && bad_controls == 0;
        $sformat(detail, "band %0d written, trim %0d (ideal %0d), kvco %0d (%0d to %0d), cal %.3f us, lock %.3f us after enable",
            expected, trim, ideal, value, least, most, settled > 0.0 ? microseconds(settled) : -1.0,
            locked > 0.0 ? microseconds(locked) : -1.0);
        report("manual_band_auto_trim", ok, detail);

        $display("logic bench complete: %0d cases, %0d failed", cases, failures);
        $finish;
    end

    // a hung case ends the run without a figure
    initial begin
        #(2.0e9);
        $fatal(1, "logic bench did not finish within 2 ms of simulated time");
    end

endmodule
