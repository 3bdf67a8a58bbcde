`include "constants.vams"
`include "disciplines.vams"

module iq_downconverter_model(vdd, vss, clk_p, clk_n, if_p, if_n, iref, trim2, trim1, trim0,
                              out_ip, out_in, out_qp, out_qn);
    inout vdd, vss, clk_p, clk_n, if_p, if_n, iref, trim2, trim1, trim0;
    inout out_ip, out_in, out_qp, out_qn;
    electrical vdd, vss, clk_p, clk_n, if_p, if_n, iref, trim2, trim1, trim0;
    electrical out_ip, out_in, out_qp, out_qn;
    electrical x1i, x1q, x2i, x2q;

    parameter real flo = 71.5e6 from (0:inf);
    parameter real lo_sharpness = 4.0 from (0:inf);
    parameter real lo_quadrature_deg = 0 from (-90:90);
    parameter real duty_i = 0.5 from (0:1);
    parameter real duty_q = 0.5 from (0:1);
    parameter real conversion = 1.0;
    parameter real rif = 1e3 from (0:inf);

    parameter real a1 = 1.5e6 from (0:inf);
    parameter real w1 = 1.17e7;
    parameter real g1_re = 1e6;
    parameter real g1_im = 0;
    parameter real a2 = 1.5e6 from (0:inf);
    parameter real w2 = 9.0e6;
    parameter real g2_re = 1e6;
    parameter real g2_im = 0;
    parameter real cubic1 = 0;
    parameter real cubic2 = 0;

    parameter real cm_fraction = 0.25;
    parameter real rout = 10 from (0:inf);
    parameter real rpin = 1e6 from (0:inf);
    parameter real riref = 15e3 from (0:inf);

    // The states are node voltages in volts. Each state row is its rate equation times
    // gnorm*tnorm, so a volt of state carries 0.1 to 1 mA, far above abstol, and the ddt
    // term is a 100 pF capacitor.
    localparam real tnorm = 1e-7;
    localparam real gnorm = 1e-3;

    // IF pin bias to vcm, as on the chip
    localparam real rif_bias = 4e3;

    real theta, eps, offset_i, offset_q, lo_i, lo_q, v_if, v_if_cm, u_i, u_q;
    real y1i, y1q, y2i, y2q, vcm;
    real rate1i, rate1q, rate2i, rate2q;

    analog begin
        // ngspice takes long steps on the smooth states and would sample the lo too coarsely,
        // so the step is bounded to 40 points per lo period.
        $bound_step(1 / (40 * flo));

        // free-running lo
        theta = `M_TWO_PI * flo * $abstime;
        eps = lo_quadrature_deg * `M_PI / 180;
        offset_i = sin(`M_PI * (duty_i - 0.5));
        offset_q = sin(`M_PI * (duty_q - 0.5));
        lo_i = tanh(lo_sharpness * (sin(theta) + offset_i));
        lo_q = tanh(lo_sharpness * (sin(theta + `M_PI / 2 + eps) + offset_q));

        // mixer quads
        v_if = V(if_p, if_n);
        u_i = conversion * v_if * lo_i;
        u_q = conversion * v_if * lo_q;

        // section 1
        rate1i = -a1 * V(x1i) - w1 * V(x1q) + g1_re * u_i - g1_im * u_q;
        rate1q = w1 * V(x1i) - a1 * V(x1q) + g1_im * u_i + g1_re * u_q;
        y1i = V(x1i) + cubic1 * pow(V(x1i), 3);
        y1q = V(x1q) + cubic1 * pow(V(x1q), 3);

        // section 2
        rate2i = -a2 * V(x2i) - w2 * V(x2q) + g2_re * y1i - g2_im * y1q;
        rate2q = w2 * V(x2i) - a2 * V(x2q) + g2_im * y1i + g2_re * y1q;
        y2i = V(x2i) + cubic2 * pow(V(x2i), 3);
        y2q = V(x2q) + cubic2 * pow(V(x2q), 3);

        // Hold the states at zero in the operating point, so every transient starts at rest
        // whatever the IF pins carry at time zero. The test is on the time because ngspice
        // flags its transient operating point as not static and its first step as static.
        if ($abstime == 0 && !analysis("ac")) begin
            I(x1i) <+ gnorm * V(x1i);
            I(x1q) <+ gnorm * V(x1q);
            I(x2i) <+ gnorm * V(x2i);
            I(x2q) <+ gnorm * V(x2q);
        end else begin
            I(x1i) <+ gnorm * (tnorm * ddt(V(x1i)) - tnorm * rate1i);
            I(x1q) <+ gnorm * (tnorm * ddt(V(x1q)) - tnorm * rate1q);
            I(x2i) <+ gnorm * (tnorm * ddt(V(x2i)) - tnorm * rate2i);
            I(x2q) <+ gnorm * (tnorm * ddt(V(x2q)) - tnorm * rate2q);
        end

        // outputs
        vcm = cm_fraction * V(vdd, vss);
        I(out_ip, vss) <+ (V(out_ip, vss) - vcm - y2i / 2) / rout;
        I(out_in, vss) <+ (V(out_in, vss) - vcm + y2i / 2) / rout;
        I(out_qp, vss) <+ (V(out_qp, vss) - vcm - y2q / 2) / rout;
        I(out_qn, vss) <+ (V(out_qn, vss) - vcm + y2q / 2) / rout;

        // pin loads
        I(if_p, if_n) <+ v_if / rif;
        I(clk_p, vss) <+ V(clk_p, vss) / rpin;
        I(clk_n, vss) <+ V(clk_n, vss) / rpin;
        I(trim2, vss) <+ V(trim2, vss) / rpin;
        I(trim1, vss) <+ V(trim1, vss) / rpin;
        I(trim0, vss) <+ V(trim0, vss) / rpin;
        I(iref, vss) <+ V(iref, vss) / riref;

        // An AC-coupled IF needs a dc path. The bias current follows the common mode of the
        // pins only, so the differential load stays rif.
        v_if_cm = (V(if_p, vss) + V(if_n, vss)) / 2;
        I(if_p, vss) <+ (v_if_cm - vcm) / rif_bias;
        I(if_n, vss) <+ (v_if_cm - vcm) / rif_bias;
    end
endmodule
