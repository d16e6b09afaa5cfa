// nair voltage reference

`include "constants.vams"
`include "disciplines.vams"

// SI values, so the fit in Python uses exactly the same thermal voltage
`define BOLTZMANN 1.380649e-23
`define CHARGE 1.602176634e-19
`define KELVIN 273.15

module nair(avdd, avss, vref, vref_s, vref2, vref2_s, trim0, trim1, trim2, trim3);
    inout avdd, avss, vref, vref_s, vref2, vref2_s, trim0, trim1, trim2, trim3;
    electrical avdd, avss, vref, vref_s, vref2, vref2_s, trim0, trim1, trim2, trim3;
    electrical supply_zero, supply_pole, tap_supply_zero, tap_supply_pole;

    // temperature
    parameter real tnom = 27.0;

    // npn13G2 and its bias leg: I = i_unit*(T/T0)^m*(w + code) through the saturation-current law
    parameter real nf = 1.018 from (0:inf);
    parameter real xti = 2.3;
    parameter real eg = 1.056 from (0:inf);
    parameter real log_ratio = 13.0;
    parameter real m = 0.5;
    parameter real w = 5.0 from (0:inf);

    // stack of self-cascode cells and follower
    parameter real vptat0 = 0.5;
    parameter real ptat_tc = 0.0;
    parameter real ptat_offset = 0.0;
    parameter real ptat_vbe = 0.0;
    parameter real vos0 = 0.0;
    parameter real vos_tc = 0.0;

    // supply path: line*(1 + s/wz1)(1 + s/wz2)/((1 + s/wp1)(1 + s/wp2)) on VDD - vnom
    parameter real vnom = 3.3;
    parameter real line = 4e-5;
    parameter real fz1 = 10.0 from (0:inf);
    parameter real fz2 = 1e5 from (0:inf);
    parameter real fp1 = 1e4 from (0:inf);
    parameter real fp2 = 1e4 from (0:inf);

    // output, coupling from the supply, and supply current
    parameter real rout = 3e5 from (0:inf);
    parameter real cff = 1e-14 from [0:inf);
    parameter real idd = 7e-7;

    // tap: vraw divided near 1/(n + 1), the ratio drifting as n does, plus one self-cascode step
    parameter real tap_div = 0.45 from (0:1);
    parameter real tap_div_tc = 0.0;
    parameter real tap_step0 = 0.01;
    parameter real tap_curve = 0.0;
    parameter real tap_offset = 0.0;

    // tap follower's offset
    parameter real tap_vos0 = 0.0;
    parameter real tap_vos_tc = 0.0;

    // VREF2's own supply path and output, in the form of VREF's
    parameter real tap_line = 5e-4;
    parameter real tap_fz1 = 100.0 from (0:inf);
    parameter real tap_fz2 = 1e5 from (0:inf);
    parameter real tap_fp1 = 1e4 from (0:inf);
    parameter real tap_fp2 = 1e4 from (0:inf);
    parameter real tap_rout = 3e5 from (0:inf);
    parameter real tap_cff = 1e-14 from [0:inf);

    // one part: npn area, leg current errors, PTAT and offset errors (zero for the nominal part)
    (* type="instance" *) parameter real area = 1.0 from (0:inf);
    (* type="instance" *) parameter real e_main = 0.0;
    (* type="instance" *) parameter real e_bit0 = 0.0;
    (* type="instance" *) parameter real e_bit1 = 0.0;
    (* type="instance" *) parameter real e_bit2 = 0.0;
    (* type="instance" *) parameter real e_bit3 = 0.0;
    (* type="instance" *) parameter real d_ptat = 0.0;
    (* type="instance" *) parameter real offset = 0.0;

    real t, t0, vt, supply, bit0, bit1, bit2, bit3, leg, vbe, vptat, vfollow, vtarget;
    real vraw, vtap, vfollow2, vtarget2;

    analog begin
        t = $temperature;
        t0 = tnom + `KELVIN;
        vt = `BOLTZMANN*t/`CHARGE;
        supply = V(avdd, avss);

        // trim pins, high above half the supply
        bit0 = 0.5*(1 + tanh((V(trim0, avss) - 0.5*supply)/0.05));
        bit1 = 0.5*(1 + tanh((V(trim1, avss) - 0.5*supply)/0.05));
        bit2 = 0.5*(1 + tanh((V(trim2, avss) - 0.5*supply)/0.05));
        bit3 = 0.5*(1 + tanh((V(trim3, avss) - 0.5*supply)/0.05));
        leg = w*(1 + e_main) + bit0*(1 + e_bit0) + 2*bit1*(1 + e_bit1) + 4*bit2*(1 + e_bit2) + 8*bit3*(1 + e_bit3);

        // V_BE of the npn at the leg current
        vbe = nf*vt*(log_ratio + ln(leg/area) + m*ln(t/t0)) - xti*vt*ln(t/t0) + eg*(1 - t/t0);

        // PTAT sum of the stack, which rides on vbe and so sees its body effect
        vptat = ptat_offset + vptat0*(t/t0)*(1 + ptat_tc*(t - t0)) + ptat_vbe*vbe + vt*d_ptat;

        // follower's offset
        vfollow = vos0 + vos_tc*(t - t0) + offset;

        // tap: divided stack top plus the cell's step, and the tap follower's offset
        vraw = vbe + vptat;
        vtap = tap_div*(1 + tap_div_tc*(t - t0))*vraw + tap_step0*t/t0 + tap_curve*(t - t0)*(t - t0) + tap_offset;
        vfollow2 = tap_vos0 + tap_vos_tc*(t - t0);

        // supply rejection of each output, two first-order sections on unit conductances
        I(supply_zero) <+ V(supply_zero) - line*(supply - vnom) - ddt(line*(supply - vnom))/(2*`M_PI*fz1)
                          + ddt(V(supply_zero))/(2*`M_PI*fp1);
        I(supply_pole) <+ V(supply_pole) - V(supply_zero) - ddt(V(supply_zero))/(2*`M_PI*fz2)
                          + ddt(V(supply_pole))/(2*`M_PI*fp2);
        I(tap_supply_zero) <+ V(tap_supply_zero) - tap_line*(supply - vnom) - ddt(tap_line*(supply - vnom))/(2*`M_PI*tap_fz1)
                              + ddt(V(tap_supply_zero))/(2*`M_PI*tap_fp1);
        I(tap_supply_pole) <+ V(tap_supply_pole) - V(tap_supply_zero) - ddt(V(tap_supply_zero))/(2*`M_PI*tap_fz2)
                              + ddt(V(tap_supply_pole))/(2*`M_PI*tap_fp2);

        // output through the follower's closed-loop resistance, sensed at vref_s
        vtarget = vraw + vfollow + V(supply_pole);
        I(vref, avss) <+ (V(vref_s, avss) - vtarget)/rout;
        I(avdd, vref) <+ cff*ddt(V(avdd, vref));

        // VREF2 likewise through the tap follower, sensed at vref2_s
        vtarget2 = vtap + vfollow2 + V(tap_supply_pole);
        I(vref2, avss) <+ (V(vref2_s, avss) - vtarget2)/tap_rout;
        I(avdd, vref2) <+ tap_cff*ddt(V(avdd, vref2));

        // supply current
        I(avdd, avss) <+ idd;
    end
endmodule
