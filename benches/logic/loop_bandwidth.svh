    // closed-loop -3 dB bandwidth of the charge-pump loop, found as bandwidth() of model/pll.py
    // finds it: the open loop is G(s) = Icp Kvco Z(s) e^(-s delay) / (N s) with the filter
    // Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), Kvco in Hz/V, and delay
    // the detector's sampling delay (half a reference period and its reset pulse). The first
    // of 6000 points spaced evenly in log f from 1 kHz to half the reference at which
    // |G / (1 + G)| is below -3.0103 dB is bisected with the point before it. -1 when the
    // response never falls that far below half the reference.

    function automatic real closed_loop_db(input real icp, input real kvco, input real n, input real r,
            input real c1, input real c2, input real delay, input real f);
        real w;
        real total;
        real pole;
        real a_re;
        real a_im;
        real den;
        real b_re;
        real b_im;
        real scale;
        real g_re;
        real g_im;
        w = 2.0 * 3.14159265358979323846 * f;
        total = c1 + c2;
        pole = r * c1 * c2 / total;
        // (1 + j w R C1) e^(-j w delay)
        a_re = $cos(w * delay) + w * r * c1 * $sin(w * delay);
        a_im = w * r * c1 * $cos(w * delay) - $sin(w * delay);
        // over (1 + j w pole)
        den = 1.0 + (w * pole) * (w * pole);
        b_re = (a_re + a_im * w * pole) / den;
        b_im = (a_im - a_re * w * pole) / den;
        // times Icp Kvco / (N (j w)^2 (C1 + C2))
        scale = -icp * kvco / (n * w * w * total);
        g_re = scale * b_re;
        g_im = scale * b_im;
        return 10.0 * $log10((g_re * g_re + g_im * g_im) / ((1.0 + g_re) * (1.0 + g_re) + g_im * g_im));
    endfunction

    function automatic real loop_bandwidth(input real fref, input real icp, input real kvco, input real n,
            input real r, input real c1, input real c2, input real delay);
        localparam int POINTS = 6000;
        real top;
        real f;
        real low;
        real high;
        real middle;
        real value;
        real value_low;
        low = -1.0;
        high = -1.0;
        top = $log10(fref / 2.0);
        for (int index = 0; index < POINTS; index++) begin
            f = 10.0 ** (3.0 + (top - 3.0) * real'(index) / real'(POINTS - 1));
            if (closed_loop_db(icp, kvco, n, r, c1, c2, delay, f) < -3.0103) begin
                if (index == 0) return -1.0;
                high = f;
                break;
            end
            low = f;
        end
        if (high < 0.0) return -1.0;
        value_low = closed_loop_db(icp, kvco, n, r, c1, c2, delay, low) + 3.0103;
        for (int iteration = 0; iteration < 200; iteration++) begin
            middle = $sqrt(low * high);
            value = closed_loop_db(icp, kvco, n, r, c1, c2, delay, middle) + 3.0103;
            if (value == 0.0) return middle;
            if ((value < 0.0) == (value_low < 0.0)) begin
                low = middle;
                value_low = value;
            end else begin
                high = middle;
            end
            if (high / low - 1.0 < 1.0e-12) break;
        end
        return $sqrt(low * high);
    endfunction
