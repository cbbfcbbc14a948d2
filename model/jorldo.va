// jorldo regulator, stand-in model

`include "disciplines.vams"

module jorldo_model(vin, gnd, vout, fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0);
    inout vin, gnd, vout, fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0;
    electrical vin, gnd, vout, fb, vref, vlogic, en, trim4, trim3, trim2, trim1, trim0;
    electrical level;

    parameter real voff = 0.0;
    parameter real step0 = 2.5e-3;
    parameter real step1 = 5.0e-3;
    parameter real step2 = 10.0e-3;
    parameter real step3 = 20.0e-3;
    parameter real step4 = 40.0e-3;
    parameter real tau = 200e-9 from (0:inf);
    parameter real rout = 1e-3 from (0:inf);
    parameter real rin = 1e12 from (0:inf);

    real threshold, on, target;

    analog begin
        // Read the trim bits and EN against half the logic rail
        threshold = V(vlogic, gnd) / 2;
        on = V(en, gnd) > threshold ? 1.0 : 0.0;

        // Target level, with bit 4 set at code 16
        target = V(vref, gnd) + voff
                 + step0 * (V(trim0, gnd) > threshold ? 1.0 : 0.0)
                 + step1 * (V(trim1, gnd) > threshold ? 1.0 : 0.0)
                 + step2 * (V(trim2, gnd) > threshold ? 1.0 : 0.0)
                 + step3 * (V(trim3, gnd) > threshold ? 1.0 : 0.0)
                 + step4 * ((V(trim4, gnd) > threshold ? 1.0 : 0.0) - 1.0);

        // First-order settling onto the target, held at 0 V while EN is low
        I(level, gnd) <+ V(level, gnd) - on * target;
        I(level, gnd) <+ ddt(tau * V(level, gnd));

        // Output through rout
        I(vout, gnd) <+ (V(vout, gnd) - V(level, gnd)) / rout;

        // Inputs draw only leakage
        I(vref, gnd) <+ V(vref, gnd) / rin;
        I(fb, gnd) <+ V(fb, gnd) / rin;
        I(vlogic, gnd) <+ V(vlogic, gnd) / rin;
        I(en, gnd) <+ V(en, gnd) / rin;
        I(vin, gnd) <+ V(vin, gnd) / rin;
        I(trim0, gnd) <+ V(trim0, gnd) / rin;
        I(trim1, gnd) <+ V(trim1, gnd) / rin;
        I(trim2, gnd) <+ V(trim2, gnd) / rin;
        I(trim3, gnd) <+ V(trim3, gnd) / rin;
        I(trim4, gnd) <+ V(trim4, gnd) / rin;
    end
endmodule
