// Quadrature oscillator on the fitted tuning curve of the LC oscillator

`include "constants.vams"
`include "disciplines.vams"

module vco_quad(vctrl, x, y, yd);
    input vctrl;
    output x, y, yd;
    electrical vctrl, x, y, yd;

    // f(vctrl) = f0 + k1*(vctrl - v0) + k2*(vctrl - v0)^2
    parameter real f0 = 3.7e9 from (0:inf);
    parameter real k1 = 32e6;
    parameter real k2 = 0;
    parameter real v0 = 0.6;

    // phase at time zero, in cycles
    parameter real phase0 = 0;

    // delay of the yd tap behind y
    parameter real tdel = 0 from [0:inf);

    parameter real amp = 1.0 from (0:inf);

    // amplitude loop rate as a share of the radian frequency
    parameter real gain_amp = 0.02 from (0:1);

    // Trapezoidal steps of h turn the phase by 2*atan(w*h/2) instead of w*h, which lowers the
    // frequency by (w*h)^2/12. With hstep set to the run's step the rotation rate is prewarped
    // so that steps of exactly hstep are exact.
    parameter real hstep = 0 from [0:inf);

    real dv, f, w, w0, w_sim, r2, theta0;

    analog begin
        w0 = `M_TWO_PI * f0;
        dv = V(vctrl) - v0;
        f = f0 + k1 * dv + k2 * dv * dv;
        w = `M_TWO_PI * f;
        if (hstep > 0)
            w_sim = 2.0 / hstep * tan(w * hstep / 2.0);
        else
            w_sim = w;

        // dx/dt = -w*y + g*x, dy/dt = w*x + g*y, g = gain_amp*w0*(1 - r^2)
        r2 = (V(x) * V(x) + V(y) * V(y)) / (amp * amp);
        I(x) <+ ddt(V(x)) / w0;
        I(y) <+ ddt(V(y)) / w0;

        // The operating point holds the state at the initial phase. The charges are
        // contributed in both cases, so the first step starts from that state.
        if ($abstime > 0) begin
            I(x) <+ (w_sim / w0) * V(y) - gain_amp * (1 - r2) * V(x);
            I(y) <+ -(w_sim / w0) * V(x) - gain_amp * (1 - r2) * V(y);
        end else begin
            theta0 = `M_TWO_PI * phase0;
            I(x) <+ V(x) - amp * cos(theta0);
            I(y) <+ V(y) - amp * sin(theta0);
        end

        // yd = amp*sin(theta - w*tdel)
        V(yd) <+ V(y) * cos(w * tdel) - V(x) * sin(w * tdel);
    end
endmodule
