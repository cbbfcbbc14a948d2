// jorldo state-space model

`include "constants.vams"
`include "disciplines.vams"

module jorldo_model(vin, gnd, vout, fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0);
    inout vin, gnd, vout;
    input fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0;
    electrical vin, gnd, vout, fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0;

    // states
    electrical ea1, ea2, node_a, track, ssf1, ssf2, ramp;

    // operating point of the fit (5 mA)
    parameter real vin0 = 1.8;
    parameter real vout0 = 1.20124;
    parameter real gate0 = 1.02039;

    // error amplifier
    parameter real k_ea = 2568.24;
    parameter real wp1 = 1982.23 from (0:inf);
    parameter real wp2 = 2.08548e+08 from (0:inf);
    parameter real psr_ea_in = -1.35032e-05;
    parameter real psr_ea = 0.001458;

    // FVF block: node a and track
    parameter real tau_a = 4.09091e-08 from (0:inf);
    parameter real zeta_a = 4.36516 from (0:inf);
    parameter real k_a = 2.64959;
    parameter real k_a1 = 6.91316e-07;
    parameter real ff0 = -1.92417;
    parameter real ff1 = -6.18472e-07;
    parameter real ffd = 1.94043;
    parameter real psr_a = 0.720343;
    parameter real psr_a1 = 2.54277e-07;
    parameter real psr_ad = 0.267786;

    // super source follower
    parameter real tau_n = 1.0042e-09 from (0:inf);
    parameter real zeta = 0.416869 from (0:inf);
    parameter real k_ssf = 0.959507;
    parameter real psr_ssf = -0.0418119;
    parameter real psr_ssf1 = -1.40974e-11;
    parameter real psr_ssfd = 0.0420598;

    // pass device and output node
    parameter real c_out = 2.95579e-10 from (0:inf);
    parameter real ispec = 0.000521636 from (0:inf);
    parameter real vt_p = 0.573216;
    parameter real n_pass = 1.3 from (0:inf);
    parameter real lambda_p = 0.0695739;
    parameter real i_fvf = 6e-05 from (0:inf);
    parameter real g_x = -4.63391e-05;

    // enable, wake-up ramp and trim
    parameter real t_boot = 0.3e-6 from (0:inf);
    parameter real t_off = 50e-9 from (0:inf);
    parameter real r_off = 1e3 from (0:inf);
    parameter real v_edge = 0.02 from (0:inf);
    parameter real voff = 0;
    parameter real step0 = 2.43e-3;
    parameter real step1 = 4.85e-3;
    parameter real step2 = 9.7e-3;
    parameter real step3 = 19.4e-3;
    parameter real step4 = 38.8e-3;

    real half, on, r, vtrim, w, v_dev, set_dev, u, a_dev, gate_dev;
    real vsg, x, soft, ipass;
    real tau1, tau2;

    analog begin
        // logic levels
        half = V(vlogic, gnd) / 2;
        on = 0.5 * (1 + tanh((V(en, gnd) - half) / v_edge));
        vtrim = step0 * (0.5 * (1 + tanh((V(trim0, gnd) - half) / v_edge)))
              + step1 * (0.5 * (1 + tanh((V(trim1, gnd) - half) / v_edge)))
              + step2 * (0.5 * (1 + tanh((V(trim2, gnd) - half) / v_edge)))
              + step3 * (0.5 * (1 + tanh((V(trim3, gnd) - half) / v_edge)))
              + step4 * (0.5 * (1 + tanh((V(trim4, gnd) - half) / v_edge)) - 1);

        // deviations from the fitted operating point
        r = V(ramp, gnd);
        w = V(vin, gnd) - vin0;
        v_dev = V(vout, gnd) - r * vout0;
        set_dev = V(ea2, gnd) + psr_ea * w;
        u = v_dev - set_dev;
        a_dev = V(node_a, gnd) + ffd * v_dev + psr_ad * w;
        gate_dev = V(ssf1, gnd) + psr_ssfd * w;

        // wake-up ramp of the reference
        I(ramp, gnd) <+ ddt(t_boot * V(ramp, gnd)) + V(ramp, gnd) - on;

        // error amplifier, two poles
        tau1 = 1 / wp1;
        tau2 = 1 / wp2;
        I(ea1, gnd) <+ ddt(tau1 * V(ea1, gnd)) - on * (k_ea * (r * (V(vref, gnd) + voff + vtrim) - V(fb, gnd) + psr_ea_in * w) - V(ea1, gnd)) + (1 - on) * V(ea1, gnd) * tau1 / t_off;
        I(ea2, gnd) <+ ddt(tau2 * V(ea2, gnd)) - on * (V(ea1, gnd) - V(ea2, gnd)) + (1 - on) * V(ea2, gnd) * tau2 / t_off;

        // FVF block, node a and track
        I(node_a, gnd) <+ ddt(tau_a * V(node_a, gnd)) - on * (V(track, gnd) + (k_a1 * u + ff1 * v_dev + psr_a1 * w) / tau_a - 2 * zeta_a * V(node_a, gnd)) + (1 - on) * V(node_a, gnd) * tau_a / t_off;
        I(track, gnd) <+ ddt(tau_a * V(track, gnd)) - on * (k_a * u + ff0 * v_dev + psr_a * w - V(node_a, gnd)) + (1 - on) * V(track, gnd) * tau_a / t_off;

        // super source follower, second order
        I(ssf1, gnd) <+ ddt(tau_n * V(ssf1, gnd)) - on * (V(ssf2, gnd) + psr_ssf1 * w / tau_n - 2 * zeta * V(ssf1, gnd)) + (1 - on) * V(ssf1, gnd) * tau_n / t_off;
        I(ssf2, gnd) <+ ddt(tau_n * V(ssf2, gnd)) - on * (k_ssf * a_dev + psr_ssf * w - V(ssf1, gnd)) + (1 - on) * V(ssf2, gnd) * tau_n / t_off;

        // pass device, EKV law so that gm follows the load
        vsg = V(vin, gnd) - gate0 - gate_dev;
        x = (vsg - vt_p) / (2 * n_pass * $vt);
        if (x > 40)
            soft = x;
        else
            soft = ln(1 + exp(x));
        ipass = ispec * soft * soft * (1 + lambda_p * (w - v_dev));

        // output node
        I(vout, gnd) <+ ddt(c_out * V(vout, gnd)) - on * (ipass - i_fvf - g_x * v_dev) + (1 - on) * V(vout, gnd) / r_off;
        I(vin, gnd) <+ on * ipass;
    end
endmodule
