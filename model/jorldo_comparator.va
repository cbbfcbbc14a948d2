// jorldo comparator with swap switches and latch

`include "disciplines.vams"

module jorldo_comparator_model(vlogic, gnd, vout, vref, swap, strobe, cmp_en, dout);
    inout vlogic, gnd, vout, vref, swap, strobe, cmp_en, dout;
    electrical vlogic, gnd, vout, vref, swap, strobe, cmp_en, dout;
    electrical state;

    parameter real offset = 0.0;
    parameter real resolution = 1e-6 from (0:inf);
    parameter real track = 2e-9 from (0:inf);
    parameter real rout = 100.0 from (0:inf);
    parameter real rin = 1e12 from (0:inf);

    real threshold, enabled, tracking, difference, decision;

    analog begin
        // Read the controls against half the logic rail
        threshold = V(vlogic, gnd) / 2;
        enabled = V(cmp_en, gnd) > threshold ? 1.0 : 0.0;
        tracking = enabled * (V(strobe, gnd) > threshold ? 1.0 : 0.0);

        // Swap the inputs, then add the offset at the positive input
        if (V(swap, gnd) > threshold)
            difference = V(vref, gnd) - V(vout, gnd);
        else
            difference = V(vout, gnd) - V(vref, gnd);
        decision = 0.5 * (1.0 + tanh((difference + offset) / resolution));

        // Latch state: tracks the decision while strobed, holds otherwise, cleared while disabled
        I(state, gnd) <+ ddt(track * V(state, gnd));
        I(state, gnd) <+ tracking * (V(state, gnd) - decision);
        I(state, gnd) <+ (1.0 - enabled) * V(state, gnd);
        I(state, gnd) <+ 1e-12 * V(state, gnd);

        // Output at the logic rail
        I(dout, gnd) <+ (V(dout, gnd) - V(state, gnd) * V(vlogic, gnd)) / rout;

        // Inputs draw only leakage
        I(vout, gnd) <+ V(vout, gnd) / rin;
        I(vref, gnd) <+ V(vref, gnd) / rin;
        I(swap, gnd) <+ V(swap, gnd) / rin;
        I(strobe, gnd) <+ V(strobe, gnd) / rin;
        I(cmp_en, gnd) <+ V(cmp_en, gnd) / rin;
        I(vlogic, gnd) <+ V(vlogic, gnd) / rin;
    end
endmodule
