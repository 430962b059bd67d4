`include "disciplines.vams"
`include "constants.vams"

// oscillator and feedback divider in the phase domain, for the settling run of the loop
// bench; the tuning curve is a cubic about vmid, fitted to the band's transistor sweep.
// The divided phase is carried as a unit vector on the nodes x and y, which the deck
// starts on the circle, because an unbounded phase node loses its absolute accuracy
// to the simulator's relative tolerance as it grows.
module vcodiv(vctrl, fdiv, x, y, vdd, vss);
    inout vctrl, fdiv, x, y, vdd, vss;
    electrical vctrl, fdiv, x, y, vdd, vss, out;

    parameter real f0 = 5e9;
    parameter real f1 = 3.5e9;
    parameter real f2 = 0;
    parameter real f3 = 0;
    parameter real vmid = 0.35;
    parameter real ratio = 20 from [1:inf);
    parameter real sharpness = 20 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cstate = 1e-12 from (0:inf);

    real dv, omega, radius;

    analog begin
        dv = V(vctrl, vss) - vmid;
        omega = 2 * `M_PI * (f0 + dv * (f1 + dv * (f2 + dv * f3))) / ratio;
        radius = V(x, vss) * V(x, vss) + V(y, vss) * V(y, vss);

        // rotation at the divided frequency, pulled back onto the unit circle
        I(x, vss) <+ cstate * (ddt(V(x, vss)) + omega * V(y, vss) - omega * (1 - radius) * V(x, vss));
        I(y, vss) <+ cstate * (ddt(V(y, vss)) - omega * V(x, vss) - omega * (1 - radius) * V(y, vss));

        // fdiv rises as y passes zero upwards
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * V(y, vss)));
        I(out, fdiv) <+ V(out, fdiv) / rout;
    end
endmodule
