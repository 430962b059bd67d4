`include "disciplines.vams"
`include "constants.vams"

// oscillator and feedback divider in the phase domain, for the settling run of the loop
// bench; the tuning curve is a cubic about vmid, fitted to the band's transistor sweep
module vcodiv(vctrl, fdiv, vdd, vss);
    inout vctrl, fdiv, vdd, vss;
    electrical vctrl, fdiv, vdd, vss, phase, out;

    parameter real f0 = 5e9;
    parameter real f1 = 3.5e9;
    parameter real f2 = 0;
    parameter real f3 = 0;
    parameter real vmid = 0.35;
    parameter real ratio = 20 from [1:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 20 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    real dv, freq;

    analog begin
        dv = V(vctrl, vss) - vmid;
        freq = f0 + dv * (f1 + dv * (f2 + dv * f3));

        // phase in divided cycles integrates on a 1 F node
        I(phase) <+ -freq / ratio;
        I(phase) <+ ddt(V(phase));

        // rising edge of fdiv where the divided phase passes a whole cycle
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * sin(2 * `M_PI * (V(phase) + phase0))));
        I(out, fdiv) <+ V(out, fdiv) / rout;
    end
endmodule
