`timescale 1ps / 1ps

module fenring_analog_model (
    input  logic [3:0]  p,
    input  logic [14:0] band_t,
    input  logic [3:0]  trim,
    input  logic        hiz,
    input  logic        sel_lo,
    input  logic        sel_mid,
    input  logic        sel_hi,
    output logic        clk_ref,
    output logic        fdiv_logic,
    output logic        mon_clk
);

    localparam int  STEP_PS = 10;
    localparam longint REF_HALF_STEPS = 200;
    localparam real STEP = 10.0e-12;
    localparam real F_REF = 250.0e6;

    // filter and ladder
    localparam real R_FILTER = 6.7e3;
    localparam real C1 = 22.25e-12;
    localparam real C2 = 0.225e-12;
    localparam real R_LADDER = 1.2e3;

    // detector reset delay and pump
    localparam int  RESET_STEPS = 4;
    localparam real I_UNIT = 20.0e-6;
    localparam real I_RATIO = 2.5;

    // both pulses carry current from the step of the later edge for RESET_STEPS - 1 steps
    localparam real RESET_DELAY = real'(RESET_STEPS - 1) * STEP;

    // ring: band 0 at mid-window and 25 C, band step, relative gain per volt, drift per kelvin
    real f_base;
    real band_step;
    real gain;
    real drift;
    real temperature;
    real vdd;

    real vctrl;
    real vc1;
    real div_phase;
    real mon_phase;
    real forced_frequency;
    logic fdiv;
    logic up;
    logic dn;
    int reset_count;
    bit resetting;
    longint tick;

    // pump mismatch: the up and dn currents as shares of the trim law's current, and the
    // detector's skew in steps, by which the up pulse (above zero) or the dn pulse (below)
    // outlasts the other once both are high
    real up_scale;
    real dn_scale;
    int skew_steps;

    // detector cycles since clear_leads() in which the reference edge came first, the
    // divider edge came first, or both came in one step
    int reference_first;
    int divider_first;
    int edges_together;

    // count errors injected into the logic's divider input
    int inject_request;
    int inject_state;
    int inject_timer;
    logic mask;
    logic pulse;
    int bad_thermometer;

    initial begin
        clk_ref = 1'b0;
        tick = 0;
        bad_thermometer = 0;
        set_ring("slow");
        reset_analog();
    end

    function automatic void set_ring(input string kind);
        case (kind)
            "slow": begin
                f_base = 1.45e9; band_step = 1.105; gain = 0.75; drift = -1.8e-4;
                temperature = 125.0; vdd = 0.665;
            end
            "fast": begin
                f_base = 3.40e9; band_step = 1.100; gain = 0.97; drift = 1.8e-4;
                temperature = -40.0; vdd = 0.735;
            end
            "too_fast": begin
                f_base = 5.20e9; band_step = 1.100; gain = 0.97; drift = 1.8e-4;
                temperature = -40.0; vdd = 0.735;
            end
            "high_gain": begin
                f_base = 3.40e9; band_step = 1.100; gain = 1.34; drift = 0.0;
                temperature = 25.0; vdd = 0.70;
            end
            "too_high_gain": begin
                f_base = 3.40e9; band_step = 1.100; gain = 1.60; drift = 0.0;
                temperature = 25.0; vdd = 0.70;
            end
            "end_band": begin
                f_base = 3.40e9; band_step = 1.100; gain = 0.88; drift = 0.0;
                temperature = 25.0; vdd = 0.70;
            end
            "low_gain": begin
                f_base = 2.40e9; band_step = 1.100; gain = 0.25; drift = 0.0;
                temperature = 25.0; vdd = 0.70;
            end
            default: $fatal(1, "unknown ring %s", kind);
        endcase
    endfunction

    function automatic void reset_analog();
        vctrl = 0.0;
        vc1 = 0.0;
        div_phase = 0.0;
        mon_phase = 0.0;
        mon_clk = 1'b0;
        forced_frequency = 0.0;
        fdiv = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        reset_count = 0;
        resetting = 1'b0;
        up_scale = 1.0;
        dn_scale = 1.0;
        skew_steps = 0;
        clear_leads();
        inject_request = 0;
        inject_state = 0;
        mask = 1'b0;
        pulse = 1'b0;
        fdiv_logic = 1'b0;
    endfunction

    function automatic void clear_leads();
        reference_first = 0;
        divider_first = 0;
        edges_together = 0;
    endfunction

    // the pump's trim law, the current of either side before mismatch
    function automatic real trim_current(input int code);
        return I_UNIT * (I_RATIO ** (real'(code) / 15.0));
    endfunction

    function automatic real up_current(input int code);
        return up_scale * trim_current(code);
    endfunction

    function automatic real dn_current(input int code);
        return dn_scale * trim_current(code);
    endfunction

    // widths of the up and dn pulses at zero phase error
    function automatic real up_width();
        return RESET_DELAY + real'(skew_steps > 0 ? skew_steps : 0) * STEP;
    endfunction

    function automatic real dn_width();
        return RESET_DELAY + real'(skew_steps < 0 ? -skew_steps : 0) * STEP;
    endfunction

    // static phase by which the reference leads the divider in lock (negative when the divider
    // leads): the leading pulse lengthens until the up and dn charges of a cycle are equal
    function automatic real static_lead();
        real up_charge;
        real dn_charge;
        up_charge = up_scale * up_width();
        dn_charge = dn_scale * dn_width();
        if (up_charge < dn_charge) return (dn_charge - up_charge) / up_scale;
        return -(up_charge - dn_charge) / dn_scale;
    endfunction

    // at a lock point with a static phase only the leading pulse's width moves with phase, so
    // the loop's gain takes the up current when the reference leads and the dn current when
    // the divider leads; with no static phase both move, and the gain takes their mean
    function automatic real leading_current(input int code);
        real lead;
        lead = static_lead();
        if (lead > 0.0) return up_current(code);
        if (lead < 0.0) return dn_current(code);
        return 0.5 * (up_current(code) + dn_current(code));
    endfunction

    // the detector's sampling delay: half a reference period and the leading pulse at zero phase
    function automatic real sampling_delay();
        real lead;
        lead = static_lead();
        if (lead > 0.0) return 0.5 / F_REF + up_width();
        if (lead < 0.0) return 0.5 / F_REF + dn_width();
        return 0.5 / F_REF + 0.5 * (up_width() + dn_width());
    endfunction

    // the band steps are uneven by 1% either way, as a graded bank is
    function automatic real mid_frequency(input int band);
        real frequency;
        frequency = f_base;
        for (int index = 0; index < band; index++) begin
            frequency = frequency * band_step * (1.0 + 0.01 * real'((index * 7) % 3 - 1));
        end
        return frequency * (1.0 + drift * (temperature - 25.0));
    endfunction

    function automatic real frequency(input int band, input real voltage);
        return mid_frequency(band) * $exp(gain * (voltage - vdd / 2.0));
    endfunction

    // tuning gain in Hz/V; the curve is exponential, so it is the relative gain times f
    function automatic real kvco(input int band, input real voltage);
        return gain * frequency(band, voltage);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // divider count over 128 reference cycles at mid-window, as the final comparison sees it
    function automatic real comparison_count(input int band, input int n);
        return 128.0 * mid_frequency(band) / (n * F_REF);
    endfunction

    function automatic real count_error(input int band, input int n);
        return magnitude(comparison_count(band, n) - 128.0);
    endfunction

    // scales the whole ring so that one band counts exactly count in the final comparison
    function automatic void place_band(input int band, input int n, input real count);
        f_base = f_base * count / comparison_count(band, n);
    endfunction

    function automatic int expected_band(input int n);
        int found;
        found = 0;
        for (int band = 1; band < 16; band++) begin
            if (count_error(band, n) < count_error(found, n)) found = band;
        end
        return found;
    endfunction

    function automatic int band_code();
        int units;
        units = 0;
        for (int unit = 0; unit < 15; unit++) units += int'(band_t[unit]);
        return 15 - units;
    endfunction

    function automatic bit thermometer_valid();
        for (int unit = 1; unit < 15; unit++) begin
            if (band_t[unit] && !band_t[unit-1]) return 1'b0;
        end
        return 1'b1;
    endfunction

    // one step of every block
    initial begin
        real f;
        real current;
        real level;
        real into_c1;
        real into_c2;
        logic ref_before;
        logic fdiv_before;
        logic ref_rise;
        logic div_rise;
        logic driven;
        forever begin
            #(STEP_PS);
            tick++;
            ref_before = clk_ref;
            fdiv_before = fdiv;
            if (tick % REF_HALF_STEPS == 0) clk_ref = ~clk_ref;

            if (!thermometer_valid()) bad_thermometer++;

            // ring and dividers
            if (forced_frequency > 0.0) f = forced_frequency;
            else f = frequency(band_code(), vctrl);
            div_phase += f * STEP;
            if (div_phase >= (16.0 + p) / 2.0) begin
                div_phase -= (16.0 + p) / 2.0;
                fdiv = ~fdiv;
            end
            mon_phase += f * STEP;
            if (mon_phase >= 8.0) begin
                mon_phase -= 8.0;
                mon_clk = ~mon_clk;
            end

            // tri-state detector with its reset delay, which the skew lengthens on one side
            ref_rise = clk_ref && !ref_before;
            div_rise = fdiv && !fdiv_before;
            if (ref_rise && div_rise && !up && !dn) edges_together++;
            else if (ref_rise && dn && !up) divider_first++;
            else if (div_rise && up && !dn) reference_first++;
            if (ref_rise) up = 1'b1;
            if (div_rise) dn = 1'b1;
            if (up && dn) resetting = 1'b1;
            if (resetting) begin
                reset_count++;
                if (reset_count >= RESET_STEPS + (skew_steps > 0 ? skew_steps : 0)) up = 1'b0;
                if (reset_count >= RESET_STEPS + (skew_steps < 0 ? -skew_steps : 0)) dn = 1'b0;
                if (!up && !dn) begin
                    resetting = 1'b0;
                    reset_count = 0;
                end
            end

            // pump, ladder and filter
            current = hiz ? 0.0 : trim_current(int'(trim)) * (up_scale * real'(up) - dn_scale * real'(dn));
            driven = 1'b1;
            if (sel_lo) level = vdd * 2.0 / 7.0;
            else if (sel_mid) level = vdd / 2.0;
            else if (sel_hi) level = vdd * 5.0 / 7.0;
            else driven = 1'b0;
            into_c1 = (vctrl - vc1) / R_FILTER;
            into_c2 = current - into_c1;
            if (driven) begin
                into_c1 += (level - vc1) / R_LADDER;
                into_c2 += (level - vctrl) / R_LADDER;
            end
            vc1 += into_c1 * STEP / C1;
            vctrl += into_c2 * STEP / C2;

            // a swallowed edge masks one whole divider period from a falling edge,
            // an added edge is a 0.5 ns pulse in the low half
            if (fdiv_before && !fdiv && inject_request != 0 && inject_state == 0) begin
                inject_state = inject_request;
                inject_request = 0;
                inject_timer = 0;
                if (inject_state < 0) mask = 1'b1;
            end else if (inject_state < 0 && fdiv_before && !fdiv) begin
                mask = 1'b0;
                inject_state = 0;
            end else if (inject_state > 0) begin
                inject_timer++;
                if (inject_timer == 50) pulse = 1'b1;
                if (inject_timer == 100) begin
                    pulse = 1'b0;
                    inject_state = 0;
                end
            end
            fdiv_logic = (fdiv & ~mask) | pulse;
        end
    end

endmodule
