`timescale 1ps / 1ps

module tb_monitor;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] MON_LOW = 3'd5;
    localparam logic [2:0] MON_HIGH = 3'd6;
    localparam real F_REF = 250.0e6;
    localparam int WINDOW = 2048;
    localparam int FLAG_LIMIT = 4;

    // the monitor_flag row: windows from the start of an offset to the flag
    localparam int FLAG_DEADLINE = 2;

    // output moved by 10% at the trim levels, which the trim table takes (a difference near 51)
    localparam real VSET_RESPONSE = 0.1;

    // reference cycles allowed for a calibration and lock, about twice what they take
    localparam int LOCK_LIMIT = 4096;

    logic        clk_ref;
    logic        rst_n;
    logic        fdiv;
    logic        mon_clk;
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

    fenring_ctrl dut (.*);

    // the ring's output as a set frequency, divided by 16 into mon_clk and by N into fdiv,
    // each edge placed to the picosecond from its own running phase. With vset_response above
    // zero the output moves by that share down at sel_lo and up at sel_hi, so that a gain trim
    // can succeed and lock can rise; stopped holds both dividers, as a dead oscillator does.
    real output_frequency = 5.0e9;
    real vset_response = 0.0;
    bit  stopped = 1'b0;
    real mon_edge;
    real div_edge;

    function automatic real running_frequency();
        if (sel_lo) return output_frequency * (1.0 - vset_response);
        if (sel_hi) return output_frequency * (1.0 + vset_response);
        return output_frequency;
    endfunction

    initial begin
        clk_ref = 1'b0;
        forever #2000 clk_ref = ~clk_ref;
    end

    initial begin
        mon_clk = 1'b0;
        mon_edge = 311.0;
        forever begin
            if (stopped) begin
                wait (!stopped);
                mon_edge = $realtime;
            end
            mon_edge += 8.0e12 / running_frequency();
            #(mon_edge - $realtime);
            if (!stopped) mon_clk = ~mon_clk;
        end
    end

    initial begin
        fdiv = 1'b0;
        div_edge = 577.0;
        forever begin
            if (stopped) begin
                wait (!stopped);
                div_edge = $realtime;
            end
            div_edge += (16.0 + real'(p)) * 0.5e12 / running_frequency();
            #(div_edge - $realtime);
            if (!stopped) fdiv = ~fdiv;
        end
    end

    int cases;
    int failures;
    int readings;
    int flag_counts;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int threshold(input int n);
        return (32 * n) / 25;
    endfunction

    function automatic real exact_count(input real frequency);
        return frequency / 16.0 * real'(WINDOW) / F_REF;
    endfunction

    // the flag as the monitor must set it from a count
    function automatic bit expected_flag(input int count, input int n);
        int error;
        error = count - 128 * n;
        if (error < 0) error = -error;
        return count >= 4095 || error >= threshold(n);
    endfunction

    `include "bus.svh"

    // MON as software reads it: address 5 for some cycles, then address 6
    task automatic read_mon_held(input int cycles, output int value);
        logic [7:0] low;
        @(negedge clk_ref);
        addr = MON_LOW;
        repeat (cycles) @(negedge clk_ref);
        low = rdata;
        addr = MON_HIGH;
        repeat (2) @(negedge clk_ref);
        value = rdata[7:4] == 4'd0 ? int'({rdata[3:0], low}) : -1;
    endtask

    task automatic read_mon(output int value);
        read_mon_held(2, value);
    endtask

    task automatic start();
        @(negedge clk_ref);
        rst_n = 1'b0;
        we = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
    endtask

    // the window timer is watched only to place events within a window
    task automatic wait_timer(input int value);
        do @(negedge clk_ref); while (int'(dut.monitor.timer) != value);
    endtask

    task automatic wait_windows(input int count);
        repeat (count) wait_timer(0);
    endtask

    // window ends from now until mon_flag shows level; -1 past the limit
    task automatic windows_to(input bit level, input int limit, output int windows);
        windows = 0;
        forever begin
            @(negedge clk_ref);
            if (int'(dut.monitor.timer) == 0) windows++;
            if (mon_flag == level) return;
            if (windows > limit) begin
                windows = -1;
                return;
            end
        end
    endtask

    task automatic set_n(input int n);
        if (int'(p) != n - 16) write_register(NDIV, 8'(n));
    endtask

    // readings at one N over the output range, and half a count either side of each flag threshold
    task automatic reading_case(input int n);
        real        outputs[$];
        real        exact;
        real        worst;
        int         value;
        int         wrong_flags;
        int         unread;
        logic [7:0] status;
        bit         ok;
        string      detail;

        for (int step = 0; step <= 22; step++) outputs.push_back(3.5e9 + 0.2e9 * step);
        // the grid moves by 0.01% from one N to the next, so that each N meets other fractions of a count
        foreach (outputs[index]) outputs[index] = outputs[index] * (1.0 + 1.0e-4 * real'(n - 20));
        outputs[0] = 3.5e9;
        outputs[22] = 7.9e9;
        for (int side = -1; side <= 1; side += 2) begin
            for (int outside = 0; outside <= 1; outside++) begin
                exact = real'(128 * n + side * (threshold(n) - 1 + outside)) + 0.5 * real'(side);
                outputs.push_back(exact * 16.0 * F_REF / real'(WINDOW));
            end
        end

        set_n(n);
        wait_windows(2);
        wait_timer(WINDOW / 2);
        worst = 0.0;
        wrong_flags = 0;
        unread = 0;
        foreach (outputs[index]) begin
            output_frequency = outputs[index];
            wait_windows(2);
            wait_timer(WINDOW / 2);
            read_mon(value);
            read_register(STATUS, status);
            exact = exact_count(outputs[index]);
            readings++;
            $display("reading: n %0d, output %.6f GHz, mon %0d", n, outputs[index] * 1.0e-9, value);
            if (value < 0) unread++;
            else if (magnitude(real'(value) - exact) > worst) worst = magnitude(real'(value) - exact);
            if (status[3] != expected_flag(value, n) || mon_flag != status[3] || status[4]) wrong_flags++;
        end
        ok = unread == 0 && worst < 1.0 && wrong_flags == 0;
        $sformat(detail, "%0d outputs from 3.5 to 7.9 GHz, largest count error %.3f, %0d flags wrong, %0d unreadable",
            outputs.size(), worst, wrong_flags, unread);
        report($sformatf("reading_n%0d", n), ok, detail);
    endtask

    // an offset starting at 16 points across a window, each until the flag and back until it falls
    task automatic offset_case(input string name, input int n, input real offset);
        real        nominal;
        int         windows;
        int         fall;
        int         fewest;
        int         most;
        int         missed;
        logic [7:0] status;

        nominal = real'(n) * F_REF;
        output_frequency = nominal;
        set_n(n);
        wait_windows(3);
        fewest = FLAG_LIMIT + 1;
        most = 0;
        missed = 0;
        for (int point = 0; point < 16; point++) begin
            wait_timer((point * (WINDOW - 1)) / 15);
            if (mon_flag) missed++;
            output_frequency = nominal * (1.0 + offset);
            windows_to(1'b1, FLAG_LIMIT, windows);
            read_register(STATUS, status);
            output_frequency = nominal;
            flag_counts++;
            $display("flag: %s_start%0d, windows %0d", name, point, windows);
            if (windows < 0 || !status[3] || status[4]) missed++;
            if (windows >= 0 && windows < fewest) fewest = windows;
            if (windows > most) most = windows;
            windows_to(1'b0, 2, fall);
            if (fall < 0) missed++;
        end
        report(name, missed == 0, $sformatf("flag after %0d to %0d windows from 16 starts, %0d misses", fewest, most, missed));
    endtask

    // an output beyond the count range: MON saturates, overflow and mon_flag rise, and clear again
    task automatic overflow_case(input string name, input real frequency);
        int         windows;
        int         fall;
        int         value;
        int         after;
        logic [7:0] status;
        logic [7:0] cleared;

        output_frequency = 20.0 * F_REF;
        set_n(20);
        wait_windows(3);
        wait_timer(WINDOW - 1);
        output_frequency = frequency;
        windows_to(1'b1, FLAG_LIMIT, windows);
        flag_counts++;
        $display("flag: %s, windows %0d", name, windows);
        wait_windows(1);
        wait_timer(WINDOW / 2);
        read_mon(value);
        read_register(STATUS, status);
        output_frequency = 20.0 * F_REF;
        windows_to(1'b0, 2, fall);
        wait_timer(WINDOW / 2);
        read_mon(after);
        read_register(STATUS, cleared);
        report(name, windows >= 0 && value == 4095 && status[3] && status[4] && fall >= 0 && !cleared[3] && !cleared[4]
            && magnitude(real'(after) - 2560.0) < 1.0,
            $sformatf("flag after %0d windows, mon %0d, status 0x%02h, then 0x%02h and mon %0d at 5 GHz",
                windows, value, status, cleared, after));
    endtask

    // an offset under the threshold raises nothing
    task automatic quiet_case(input string name, input int n, input real offset);
        int         windows;
        int         value;
        logic [7:0] status;
        real        exact;

        output_frequency = real'(n) * F_REF;
        set_n(n);
        wait_windows(3);
        wait_timer(WINDOW / 3);
        output_frequency = real'(n) * F_REF * (1.0 + offset);
        windows_to(1'b1, 4, windows);
        wait_timer(WINDOW / 2);
        read_mon(value);
        read_register(STATUS, status);
        exact = exact_count(output_frequency);
        output_frequency = real'(n) * F_REF;
        report(name, windows < 0 && !status[3] && magnitude(real'(value) - exact) < 1.0,
            $sformatf("no flag over 4 windows %0d, mon %0d against %.2f, status 0x%02h", windows < 0, value, exact, status));
    endtask

    // lock, after a calibration that runs by itself after a loss of lock or, once one has
    // failed, after a write of recalibrate with auto_recalibrate kept set
    task automatic relock(output bit locked);
        bit written;
        written = 1'b0;
        for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) begin
            if (cal_fail && !written) begin
                write_register(CTRL, 8'h07);
                written = 1'b1;
            end
            @(negedge clk_ref);
        end
        locked = lock;
    endtask

    // with auto_recalibrate set and lock held, an offset of the output (or, with stop, a dead
    // oscillator) starting at 16 points spread across a window. Lock is lost and calibration
    // starts again, and the flag must still rise within two windows of the start. The windows
    // are counted from the reference cycles between the start and the flag, 2048 to a window,
    // because a window that restarts in between no longer ends where the counting started.
    task automatic auto_recalibrate_case(input string name, input int n, input real offset, input bit stop);
        real        nominal;
        int         cycles;
        int         windows;
        int         lost_at;
        int         calibrating_at;
        int         fall;
        int         fewest;
        int         most;
        int         longest;
        int         missed;
        int         late;
        int         unrestarted;
        int         unlocked;
        bit         locked;
        logic [7:0] status;

        nominal = real'(n) * F_REF;
        output_frequency = nominal;
        vset_response = VSET_RESPONSE;
        set_n(n);
        write_register(CTRL, 8'h07);
        fewest = FLAG_LIMIT + 1;
        most = 0;
        longest = 0;
        missed = 0;
        late = 0;
        unrestarted = 0;
        unlocked = 0;
        for (int point = 0; point < 16; point++) begin
            relock(locked);
            windows_to(1'b0, 3, fall);
            if (!locked || fall < 0) begin
                unlocked++;
                continue;
            end
            wait_timer((point * (WINDOW - 1)) / 15);
            if (mon_flag || !lock) missed++;
            if (stop) stopped = 1'b1;
            else output_frequency = nominal * (1.0 + offset);
            cycles = 0;
            lost_at = -1;
            calibrating_at = -1;
            while (!mon_flag && cycles <= (FLAG_LIMIT + 1) * WINDOW) begin
                @(negedge clk_ref);
                cycles++;
                if (lost_at < 0 && !lock) lost_at = cycles;
                if (calibrating_at < 0 && hiz) calibrating_at = cycles;
            end
            windows = mon_flag ? (cycles + WINDOW - 1) / WINDOW : -1;
            read_register(STATUS, status);
            stopped = 1'b0;
            output_frequency = nominal;
            flag_counts++;
            $display("flag: %s_start%0d, windows %0d", name, point, windows);
            if (windows < 0 || !status[3] || status[4]) missed++;
            else if (windows > FLAG_DEADLINE) late++;
            if (lost_at < 0 || calibrating_at < 0 || calibrating_at >= cycles) unrestarted++;
            if (windows >= 0 && windows < fewest) fewest = windows;
            if (windows > most) most = windows;
            if (windows >= 0 && cycles > longest) longest = cycles;
            // after an offset the flag falls by itself; after a dead oscillator only once
            // a recalibration has run
            if (!stop) begin
                windows_to(1'b0, 2, fall);
                if (fall < 0) missed++;
            end
        end
        vset_response = 0.0;
        report(name, missed == 0 && late == 0 && unrestarted == 0 && unlocked == 0,
            $sformatf("flag after %0d to %0d windows from 16 starts in lock (at most %.3f us), %0d misses, %0d later than %0d windows, %0d without a loss of lock and a start of calibration before the flag, %0d starts without lock",
                fewest, most, real'(longest) / F_REF * 1.0e6, missed, late, FLAG_DEADLINE, unrestarted, unlocked));
    endtask

    // reads whose first cycle at address 5 lies from 4 cycles before to 3 after a window end,
    // with address 5 held for 2 cycles and for 6
    task automatic straddle_case();
        int  earlier;
        int  later;
        int  value;
        int  torn;
        int  flat;
        int  cycles[2];
        real counts[2];

        // whole windows of 2302.5 and 2305.5 counts, whose high bytes differ, in turn
        counts[0] = 2302.5;
        counts[1] = 2305.5;
        cycles[0] = 2;
        cycles[1] = 6;
        set_n(20);
        torn = 0;
        flat = 0;
        foreach (cycles[hold]) begin
            for (int offset = -3; offset <= 4; offset++) begin
                output_frequency = counts[offset & 1] * 16.0 * F_REF / real'(WINDOW);
                wait_windows(2);
                output_frequency = counts[(offset + 1) & 1] * 16.0 * F_REF / real'(WINDOW);
                wait_timer(WINDOW / 2);
                read_mon(earlier);
                wait_timer((WINDOW - 3 + offset) % WINDOW);
                read_mon_held(cycles[hold], value);
                wait_timer(WINDOW / 2);
                read_mon(later);
                if (earlier >> 8 == later >> 8) flat++;
                if (value != (offset <= 1 ? earlier : later)) torn++;
                $display("straddle: address 5 for %0d cycles, offset %0d, before 0x%03h, read 0x%03h, after 0x%03h",
                    cycles[hold], offset, earlier, value, later);
            end
        end
        report("straddle_read", torn == 0 && flat == 0,
            $sformatf("16 reads across a window end, %0d torn or from the wrong window, %0d without a change of high byte", torn, flat));
    endtask

    initial begin
        int  value;
        int  first;
        int  windows;
        logic [7:0] status;
        bit  quiet;

        cases = 0;
        failures = 0;
        readings = 0;
        flag_counts = 0;
        rst_n = 1'b0;
        we = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;

        // cold start: 7 us 10% slow as during calibration, then at the target of N = 20
        output_frequency = 4.5e9;
        start();
        quiet = 1'b1;
        for (int cycle = 0; cycle < 2 * WINDOW - 16; cycle++) begin
            @(negedge clk_ref);
            if (cycle == 1750) output_frequency = 5.0e9;
            if (mon_flag) quiet = 1'b0;
        end
        read_mon(first);
        wait_windows(1);
        wait_timer(WINDOW / 2);
        read_mon(value);
        read_register(STATUS, status);
        report("first_window_after_reset", quiet && first == 0 && !status[3] && magnitude(real'(value) - 2560.0) < 1.0,
            $sformatf("no flag %0d, mon %0d before the second window end and %0d after, status 0x%02h",
                quiet, first, value, status));

        // N from 20 to 24 with the output 7 us late at the new target
        wait_timer(700);
        write_register(NDIV, 8'd24);
        quiet = 1'b1;
        for (int cycle = 0; cycle < 2 * WINDOW - 16; cycle++) begin
            @(negedge clk_ref);
            if (cycle == 1750) output_frequency = 6.0e9;
            if (mon_flag) quiet = 1'b0;
        end
        read_mon(first);
        repeat (64) @(negedge clk_ref);
        read_mon(value);
        read_register(STATUS, status);
        report("ndiv_change", quiet && magnitude(real'(first) - 2560.0) < 1.0 && !status[3] && magnitude(real'(value) - 3072.0) < 1.0,
            $sformatf("no flag %0d, mon %0d before the second window end after the write and %0d after, status 0x%02h",
                quiet, first, value, status));

        // recalibration at N = 24 with the output 10% low for 7 us, as during the band search
        wait_timer(700);
        write_register(CTRL, 8'h03);
        output_frequency = 5.4e9;
        quiet = 1'b1;
        for (int cycle = 0; cycle < 2 * WINDOW - 16; cycle++) begin
            @(negedge clk_ref);
            if (cycle == 1750) output_frequency = 6.0e9;
            if (mon_flag) quiet = 1'b0;
        end
        repeat (64) @(negedge clk_ref);
        read_mon(value);
        read_register(STATUS, status);
        report("recalibrate", quiet && !status[3] && magnitude(real'(value) - 3072.0) < 1.0,
            $sformatf("no flag %0d, mon %0d after the second window end after the write, status 0x%02h",
                quiet, value, status));

        for (int n = 16; n <= 24; n++) reading_case(n);

        for (int n = 16; n <= 24; n += 4) begin
            offset_case($sformatf("plus_1pct_n%0d", n), n, 0.01);
            offset_case($sformatf("minus_1pct_n%0d", n), n, -0.01);
        end

        quiet_case("plus_0p9pct_n16", 16, 0.009);
        quiet_case("minus_0p9pct_n16", 16, -0.009);

        overflow_case("overflow_9ghz", 9.0e9);
        overflow_case("overflow_13ghz", 13.0e9);
        overflow_case("overflow_14ghz", 14.0e9);

        straddle_case();

        // with auto_recalibrate set, a loss of lock starts calibration, which must not delay the flag
        auto_recalibrate_case("auto_recalibrate_plus_1pct_n16", 16, 0.01, 1'b0);
        auto_recalibrate_case("auto_recalibrate_minus_1pct_n16", 16, -0.01, 1'b0);
        auto_recalibrate_case("auto_recalibrate_dead_n16", 16, 0.0, 1'b1);

        $display("monitor bench complete: %0d cases, %0d failed, %0d readings, %0d flag counts",
            cases, failures, readings, flag_counts);
        $finish;
    end

    // a hung case ends the run without a figure
    initial begin
        #(40.0e9);
        $fatal(1, "monitor bench did not finish within 40 ms of simulated time");
    end

endmodule
