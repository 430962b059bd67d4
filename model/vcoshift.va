`include "disciplines.vams"
`include "constants.vams"

// oscillator and feedback divider in the phase domain, as vcodiv, with the divider
// output moved later by the instance parameter delay so that a run can start at any
// phase from the same initial state
module vcoshift(vctrl, fdiv, x, y, vdd, vss);
    inout vctrl, fdiv, x, y, vdd, vss;
    electrical vctrl, fdiv, x, y, vdd, vss, out;

    parameter real f0 = 5e9;
    parameter real f1 = 3.5e9;
    parameter real f2 = 0;
    parameter real vmid = 0.35;
    parameter real ratio = 20 from [1:inf);
    parameter real sharpness = 20 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cstate = 1e-12 from (0:inf);
    (*type="instance"*) parameter real delay = 0;

    real dv, omega, radius, angle;

    analog begin
        dv = V(vctrl, vss) - vmid;
        omega = 2 * `M_PI * (f0 + dv * (f1 + dv * f2)) / ratio;
        angle = 2 * `M_PI * f0 / ratio * delay;
        radius = V(x, vss) * V(x, vss) + V(y, vss) * V(y, vss);

        I(x, vss) <+ cstate * (ddt(V(x, vss)) + omega * V(y, vss) - omega * (1 - radius) * V(x, vss));
        I(y, vss) <+ cstate * (ddt(V(y, vss)) - omega * V(x, vss) - omega * (1 - radius) * V(y, vss));

        // fdiv rises as the rotated y passes zero upwards
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * (V(y, vss) * cos(angle) - V(x, vss) * sin(angle))));
        I(out, fdiv) <+ V(out, fdiv) / rout;
    end
endmodule
