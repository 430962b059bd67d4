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
    localparam real R_FILTER = 6.0e3;
    localparam real C1 = 30.0e-12;
    localparam real C2 = 1.0e-12;
    localparam real R_LADDER = 1.2e3;

    // detector reset delay and pump
    localparam int  RESET_STEPS = 4;
    localparam real I_UNIT = 20.0e-6;
    localparam real I_RATIO = 2.5;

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
    longint tick;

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
                f_base = 1.45e9; band_step = 1.105; gain = 0.62; drift = -1.8e-4;
                temperature = 125.0; vdd = 0.665;
            end
            "fast": begin
                f_base = 3.40e9; band_step = 1.100; gain = 0.78; drift = 1.8e-4;
                temperature = -40.0; vdd = 0.735;
            end
            "too_fast": begin
                f_base = 5.20e9; band_step = 1.100; gain = 0.78; drift = 1.8e-4;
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
                f_base = 3.40e9; band_step = 1.100; gain = 0.78; drift = 0.0;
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
        inject_request = 0;
        inject_state = 0;
        mask = 1'b0;
        pulse = 1'b0;
        fdiv_logic = 1'b0;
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

            // tri-state detector with its reset delay
            if (clk_ref && !ref_before) up = 1'b1;
            if (fdiv && !fdiv_before) dn = 1'b1;
            if (up && dn) begin
                reset_count++;
                if (reset_count >= RESET_STEPS) begin
                    up = 1'b0;
                    dn = 1'b0;
                    reset_count = 0;
                end
            end

            // pump, ladder and filter
            current = hiz ? 0.0 : I_UNIT * (I_RATIO ** (real'(trim) / 15.0)) * (real'(up) - real'(dn));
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
