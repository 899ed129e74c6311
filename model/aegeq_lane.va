`include "disciplines.vams"

// A pole is a node with a unit conductance to its drive and a capacitance tau. Delays are chains
// of such poles, because OpenVAF's absdelay and transition give wrong results.
`define POLE(out, drive, tau) \
    I(out) <+ V(out) - (drive); \
    I(out) <+ ddt((tau) * V(out));

// INPUT STAGE
module aegeq_input(inp, inn, x0);
    inout inp, inn;
    output x0;
    electrical inp, inn, x0, n1, n2, n3;
    parameter real gain = 1.0;
    parameter real vcm = 2.3;
    parameter real rterm = 50.0 from (0:inf);
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real tau4 = 0 from [0:inf);

    analog begin
        I(inp) <+ (V(inp) - vcm) / rterm;
        I(inn) <+ (V(inn) - vcm) / rterm;
        `POLE(n1, gain * (V(inp) - V(inn)) / 2, tau1)
        `POLE(n2, V(n1), tau2)
        `POLE(n3, V(n2), tau3)
        `POLE(x0, V(n3), tau4)
    end
endmodule

// DELAY CELL
module aegeq_cell(in, out);
    input in;
    output out;
    electrical in, out, n1, n2, n3;
    parameter real gain = 1.0;
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real tau4 = 0 from [0:inf);

    analog begin
        `POLE(n1, gain * V(in), tau1)
        `POLE(n2, V(n1), tau2)
        `POLE(n3, V(n2), tau3)
        `POLE(out, V(n3), tau4)
    end
endmodule

// TAP MULTIPLIER
// h(w) is a cubic in the differential weight voltage, taken at the tap's own data input.
module aegeq_tap(x, w, out);
    input x, w;
    output out;
    electrical x, w, out;
    parameter real h0 = 0;
    parameter real h1 = 1;
    parameter real h2 = 0;
    parameter real h3 = 0;
    parameter real limit = 1.0 from (0:inf);
    parameter real offset = 0;
    real h;

    analog begin
        h = h0 + V(w) * (h1 + V(w) * (h2 + V(w) * h3));
        I(out) <+ V(out) - (h * limit * tanh(V(x) / limit) + offset);
    end
endmodule

// ADDER
// The offset loop's state s is the correction (oc - od) in volts. It takes k s from the sum and
// integrates y, so its unity-gain angular frequency is rate times k. The state's capacitance is
// 1 / rate against a unit transconductance from y, which keeps its row as well scaled as a pole's.
module aegeq_adder(a, b, y);
    input a, b;
    output y;
    electrical a, b, y, n1, n2, n3, s;
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real tau4 = 0 from [0:inf);
    parameter real k = 0.3 from (0:inf);       // y volts per volt of correction
    parameter real rate = 1e7 from (0:inf);    // correction volts per second per volt of y

    analog begin
        `POLE(n1, V(a) + V(b) - k * V(s), tau1)
        `POLE(n2, V(n1), tau2)
        `POLE(n3, V(n2), tau3)
        `POLE(y, V(n3), tau4)
        I(s) <+ ddt(V(s) / rate);
        I(s) <+ -V(y);
    end
endmodule

// ERROR CORE
// e = P[a y(t - t1) - b y(t - t2)^3] + c, so its own amplitude is sqrt(a / b). Data, x_eq and the
// regressors are single-ended voltages, while e, the gradients and the weights are differential,
// as the lane bench reads them.
module aegeq_errcore(y, e);
    input y;
    output e;
    electrical y, e, l1, l2, l3, c1, c2, c3;
    parameter real a = 0.01;
    parameter real b = 1.0;
    parameter real c = 0;
    parameter real lin1 = 0 from [0:inf);
    parameter real lin2 = 0 from [0:inf);
    parameter real lin3 = 0 from [0:inf);
    parameter real cub1 = 0 from [0:inf);
    parameter real cub2 = 0 from [0:inf);
    parameter real cub3 = 0 from [0:inf);
    parameter real tau = 0 from [0:inf);

    analog begin
        `POLE(l1, a * V(y), lin1)
        `POLE(l2, V(l1), lin2)
        `POLE(l3, V(l2), lin3)
        `POLE(c1, b * pow(V(y), 3), cub1)
        `POLE(c2, V(c1), cub2)
        `POLE(c3, V(c2), cub3)
        I(e) <+ V(e) - (V(l3) - V(c3) + c);
        I(e) <+ ddt(tau * (V(e) - c));
    end
endmodule

// GRADIENT MULTIPLIER
// The crossed regressor network is a two-port: each quad sees both neighbouring delay outputs,
// each through its own gain and delay, then the quad's own pole. The product passes the gradient
// node's pole.
module aegeq_gradmul(own, other, e, g);
    input own, other, e;
    output g;
    electrical own, other, e, g, o1, o2, o3, x1, x2, x3, q, e1, e2, e3, p;
    parameter real own_gain = 1.0;
    parameter real own1 = 0 from [0:inf);
    parameter real own2 = 0 from [0:inf);
    parameter real own3 = 0 from [0:inf);
    parameter real other_gain = -0.7;
    parameter real other1 = 0 from [0:inf);
    parameter real other2 = 0 from [0:inf);
    parameter real other3 = 0 from [0:inf);
    parameter real quad_tau = 0 from [0:inf);
    parameter real quad_offset = 0;
    parameter real quad_limit = 1.0 from (0:inf);
    parameter real error_limit = 1.0 from (0:inf);
    parameter real error1 = 0 from [0:inf);
    parameter real error2 = 0 from [0:inf);
    parameter real error3 = 0 from [0:inf);
    parameter real gain = 1.0;
    parameter real offset = 0;
    parameter real node_tau = 0 from [0:inf);

    analog begin
        `POLE(o1, own_gain * V(own), own1)
        `POLE(o2, V(o1), own2)
        `POLE(o3, V(o2), own3)
        `POLE(x1, other_gain * V(other), other1)
        `POLE(x2, V(x1), other2)
        `POLE(x3, V(x2), other3)
        `POLE(q, V(o3) + V(x3) + quad_offset, quad_tau)
        `POLE(e1, V(e), error1)
        `POLE(e2, V(e1), error2)
        `POLE(e3, V(e2), error3)
        I(p) <+ V(p) - gain * error_limit * tanh(V(e3) / error_limit) * quad_limit * tanh(V(q) / quad_limit);
        `POLE(g, V(p) + offset, node_tau)
    end
endmodule

// INTEGRATOR
// Rate in weight volts per second per volt of gradient, leak in 1/s, offset in gradient volts.
// The weight is held on its preset through a conductance that is released with a 20 ps edge at
// t_release, as the preset switches open.
module aegeq_integ(g, w);
    input g;
    output w;
    electrical g, w, d1, d2;
    parameter real rate = 1e9;
    parameter real leak = 0 from [0:inf);
    parameter real offset = 0;
    parameter real lag1 = 0 from [0:inf);
    parameter real lag2 = 0 from [0:inf);
    parameter real preset = 0;
    parameter real t_release = 0;
    parameter real scale = 1e-12 from (0:inf);
    real hold;

    analog begin
        `POLE(d1, V(g) + offset, lag1)
        `POLE(d2, V(d1), lag2)
        hold = 0.5 * (1 - tanh(($abstime - t_release) / 10e-12));
        I(w) <+ ddt(scale * V(w));
        I(w) <+ -scale * (rate * V(d2) - leak * V(w));
        I(w) <+ hold * (V(w) - preset);
    end
endmodule
