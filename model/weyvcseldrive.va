// Behavioural model of the weyvcseldrive VCSEL driver, pin for pin with its subcircuit.

`include "constants.vams"
`include "disciplines.vams"

module weyvcseldrive_model(inp, inn, outp, outn, vterm, ibias, iref, range, mod2, mod1, mod0, bias2, bias1, bias0, vdd, vss);
    inout inp, inn, outp, outn, vterm, ibias, iref, range, mod2, mod1, mod0, bias2, bias1, bias0, vdd, vss;
    electrical inp, inn, outp, outn, vterm, ibias, iref, range, mod2, mod1, mod0, bias2, bias1, bias0, vdd, vss;
    electrical vcm, y1, y2, y3, y4, yout;

    // INPUT
    parameter real rterm = 50 from (0:inf);         // each input to VCM
    parameter real cin = 30e-15 from [0:inf);       // each input pin
    parameter real vcm_ratio = 0.8 from (0:1);      // VCM over VDD
    parameter real rdivider = 18e3 from (0:inf);    // VCM divider, top plus bottom
    parameter real cvcm = 1.8e-12 from [0:inf);

    // STAGES: small-signal gain, differential limiting level (V), pole (Hz)
    parameter real gain1 = 1.6 from (0:inf);
    parameter real gain2 = 1.6 from (0:inf);
    parameter real gain3 = 1.6 from (0:inf);
    parameter real gain4 = 2.0 from (0:inf);
    parameter real level1 = 0.6 from (0:inf);
    parameter real level2 = 0.6 from (0:inf);
    parameter real level3 = 0.6 from (0:inf);
    parameter real level4 = 0.7 from (0:inf);
    parameter real pole1 = 8e9 from (0:inf);
    parameter real pole2 = 8e9 from (0:inf);
    parameter real pole3 = 8e9 from (0:inf);
    parameter real pole4 = 5e9 from (0:inf);

    // OUTPUT STAGE
    parameter real vswitch = 0.1 from (0:inf);      // pair switching voltage: slope imod / (2 vswitch)
    parameter real pole_out = 10e9 from (0:inf);
    parameter real rback = 50 from (0:inf);         // back-termination of each pad, returned to VTERM
    parameter real cvterm = 12.8e-12 from [0:inf);  // VTERM decoupling to VSS
    parameter real cpad = 250e-15 from [0:inf);     // capacitance of each pad, IBIAS tied to OUTP
    parameter real vcomply = 0.1 from (0:inf);      // pad voltage below which the current collapses

    // CURRENTS at IREF = 100 uA, MOD and BIAS codes 0 and 7
    parameter real imod_low_min = 2.75e-3 from (0:inf);
    parameter real imod_low_max = 4.35e-3 from (0:inf);
    parameter real imod_high_min = 5.5e-3 from (0:inf);
    parameter real imod_high_max = 8.6e-3 from (0:inf);
    parameter real ibias_min = 4.0e-3 from (0:inf);
    parameter real ibias_max = 7.0e-3 from (0:inf);
    parameter real iquiet = 20e-3 from [0:inf);      // supply current besides pads and bias
    parameter real rref = 8e3 from (0:inf);          // IREF pin resistance
    parameter real iref_nominal = 100e-6 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);       // width of a static pin's threshold

    real vdd_v, scale, range_bit, mod_code, bias_code, imod, ibias_i, share;

    analog function real level_of;
        input pin_v, supply_v, width;
        real pin_v, supply_v, width;
        begin
            level_of = 0.5 * (1 + tanh((pin_v - 0.5 * supply_v) / width));
        end
    endfunction

    analog begin
        vdd_v = V(vdd, vss);

        // REFERENCE AND CODES
        I(iref, vss) <+ V(iref, vss) / rref;
        scale = V(iref, vss) / (rref * iref_nominal);
        range_bit = level_of(V(range, vss), vdd_v, vlogic);
        mod_code = 4 * level_of(V(mod2, vss), vdd_v, vlogic) + 2 * level_of(V(mod1, vss), vdd_v, vlogic)
                   + level_of(V(mod0, vss), vdd_v, vlogic);
        bias_code = 4 * level_of(V(bias2, vss), vdd_v, vlogic) + 2 * level_of(V(bias1, vss), vdd_v, vlogic)
                    + level_of(V(bias0, vss), vdd_v, vlogic);
        imod = scale * ((1 - range_bit) * (imod_low_min + (imod_low_max - imod_low_min) * mod_code / 7)
                        + range_bit * (imod_high_min + (imod_high_max - imod_high_min) * mod_code / 7));
        ibias_i = scale * (ibias_min + (ibias_max - ibias_min) * bias_code / 7);

        // INPUT TERMINATION
        I(vdd, vcm) <+ V(vdd, vcm) / ((1 - vcm_ratio) * rdivider);
        I(vcm, vss) <+ V(vcm, vss) / (vcm_ratio * rdivider);
        I(vcm, vss) <+ cvcm * ddt(V(vcm, vss));
        I(inp, vcm) <+ V(inp, vcm) / rterm;
        I(inn, vcm) <+ V(inn, vcm) / rterm;
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // STAGES
        // Each stage is level * tanh(gain * x / level) behind one pole: y + ddt(y) / (2 pi pole) = target.
        I(y1) <+ V(y1) - level1 * tanh(gain1 * V(inp, inn) / level1);
        I(y1) <+ ddt(V(y1)) / (`M_TWO_PI * pole1);
        I(y2) <+ V(y2) - level2 * tanh(gain2 * V(y1) / level2);
        I(y2) <+ ddt(V(y2)) / (`M_TWO_PI * pole2);
        I(y3) <+ V(y3) - level3 * tanh(gain3 * V(y2) / level3);
        I(y3) <+ ddt(V(y3)) / (`M_TWO_PI * pole3);
        I(y4) <+ V(y4) - level4 * tanh(gain4 * V(y3) / level4);
        I(y4) <+ ddt(V(y4)) / (`M_TWO_PI * pole4);

        // OUTPUT STAGE
        // The pair steers imod between the pads behind its own pole.
        I(yout) <+ V(yout) - V(y4);
        I(yout) <+ ddt(V(yout)) / (`M_TWO_PI * pole_out);
        share = 0.5 * (1 + tanh(V(yout) / vswitch));
        I(outp, vss) <+ imod * share * tanh(V(outp, vss) / vcomply);
        I(outn, vss) <+ imod * (1 - share) * tanh(V(outn, vss) / vcomply);
        I(vterm, outp) <+ V(vterm, outp) / rback;
        I(vterm, outn) <+ V(vterm, outn) / rback;
        I(vterm, vss) <+ cvterm * ddt(V(vterm, vss));
        I(outp, vss) <+ cpad * ddt(V(outp, vss));
        I(outn, vss) <+ cpad * ddt(V(outn, vss));

        // BIAS AND SUPPLY
        I(ibias, vss) <+ ibias_i * tanh(V(ibias, vss) / vcomply);
        I(vdd, vss) <+ scale * iquiet;
    end
endmodule
