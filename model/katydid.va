// katydid-guard power-rail clamp between VDD and VSS: detector law, trigger, snap, holding branch
// standby laws and the reverse diode. Parameters come from python/katydid/fit.py, one card for each corner.

`include "disciplines.vams"
`include "constants.vams"

module katydid(vdd, vss);
    inout vdd, vss;
    electrical vdd, vss;
    electrical gate, tap, base, collector, anode;

    // detector: R_det from VDD to GATE, n junctions from GATE to VSS with TAP above the lowest, and
    // the loads on GATE and TAP
    parameter real r_det = 3e6 from (0:inf);           // Ohm at 27 C
    parameter real tc1_det = -2.3e-3;                  // 1/K
    parameter real tc2_det = 2.1e-6;                   // 1/K^2
    parameter real is_str = 1.7e-17 from (0:inf);      // A, one junction at 27 C
    parameter real nf_str = 1.04 from (0:inf);
    parameter real eg_str = 1.01 from (0:inf);         // eV
    parameter real xti_str = 3.0;
    parameter integer n_str = 3 from [2:inf);
    parameter real c_gate = 80e-15 from [0:inf);       // F
    parameter real i_gox = 0 from [0:inf);             // A at 1.2 V, gate tunnelling of MP
    parameter real v_gox = 0.1 from (0:inf);           // V for each factor of e
    parameter real g_gate = 0 from [0:inf);            // S, ngspice's gmin across the junctions on GATE
    parameter real i_cs_str = 0 from [0:inf);          // A at 27 C, the string's collector-substrate junctions
    parameter real ea_cs_str = 0.9;                    // eV
    parameter real i_gtap = 0 from [0:inf);            // A at 0.4 V and 27 C, the keeper's gate on TAP
    parameter real ea_gtap = 0;                        // eV
    parameter real p_gtap = 3 from [1:inf);

    // trigger: MP's overdrive sets the current that the Darlington puts into the array's base, and
    // MN, gated by GATE, sinks part of it
    parameter real vtp = 0.45;                         // V at t_fit
    parameter real tc_vtp = -1e-3;                     // V/K
    parameter real tc2_vtp = 0;                        // V/K^2
    parameter real k_trig = 0.3 from (0:inf);          // A/V^2
    parameter real s_trig = 0.04 from (0:inf);         // V at t_fit, in proportion to absolute temperature
    parameter real i_trig_max = 0.02 from (0:inf);     // A
    parameter real i_keep = 1e-6 from [0:inf);         // A, keeper's sink from the base with GATE at 1.2 V
    parameter real v_keep = 0.1 from (0:inf);          // V, base at which that sink is three quarters full

    // array: lumped base with its bleed, recombination, high injection and avalanche feed
    parameter real is_arr = 1e-5 from (0:inf);         // A at 27 C
    parameter real nf_arr = 4.0 from (0:inf);
    parameter real eg_arr = 1.11 from (0:inf);         // eV
    parameter real xti_arr = 3.0;
    parameter real beta = 300 from (0:inf);
    parameter real ise = 1e-16 from [0:inf);           // A
    parameter real ne = 2.0 from (0:inf);
    parameter real ikf = 0.01 from (0:inf);            // A
    parameter real r_b = 10 from (0:inf);              // Ohm
    parameter real a_av = 3.0 from [0:inf);
    parameter real b_av = 6.0 from (0:inf);            // V at 27 C
    parameter real tc_bav = 0;                         // 1/K
    parameter real c_b = 2e-12 from [0:inf);           // F
    parameter real tf = 1e-12 from [0:inf);            // s
    parameter real c_fast = 0 from [0:inf);            // F, fast paths from VDD into BASE and B2

    // series path: array straps and buses, the drop grows as the array heats
    parameter real r_on = 2.0 from (0:inf);            // Ohm at 27 C
    parameter real tc_ron = 0;                         // 1/K
    parameter real i_heat = 3.0 from (0:inf);          // A

    parameter real t_fit = 27;                         // C, temperature of the clamp fit

    // standby: MP's off current and the array's collector-substrate junctions, each activated in
    // temperature. The g_ terms carry ngspice's gmin across the transistors' junctions, which is
    // nearly all of their standby current at -40 C
    parameter real i_mp = 0 from [0:inf);              // A at 27 C with GATE at VDD
    parameter real ea_mp = 0.5;                        // eV
    parameter real n_mp = 1.5 from (0:inf);
    parameter real i_mp_max = 1e-6 from (0:inf);       // A, where the off law leaves MP to the trigger law
    parameter real i_cs = 0 from [0:inf);              // A at 27 C, the whole array
    parameter real ea_cs = 0.9;                        // eV
    parameter real g_cs = 0 from [0:inf);              // S

    // reverse diode: the kit's ESD diode from VSS to VDD behind its series resistance
    parameter real is_rev = 3.8e-14 from (0:inf);      // A at 27 C
    parameter real n_rev = 1.0 from (0:inf);
    parameter real r_rev = 0.05 from (0:inf);          // Ohm
    parameter real eg_rev = 1.11 from (0:inf);         // eV
    parameter real xti_rev = 3.0;
    parameter real g_rev = 0 from [0:inf);             // S

    real vt, celsius, ratio, resistance, is_string, is_array, is_reverse;
    real overdrive, width, drive, square_law, ic, multiplication, drop, series, on_resistance, off;

    analog begin
        vt = $vt;
        celsius = $temperature - `P_CELSIUS0;
        ratio = $temperature / (27 + `P_CELSIUS0);

        // detector law
        resistance = r_det * (1 + tc1_det * (celsius - 27) + tc2_det * (celsius - 27) * (celsius - 27));
        is_string = is_str * pow(ratio, xti_str / nf_str) * exp((ratio - 1) * eg_str / (nf_str * vt));
        I(vdd, gate) <+ V(vdd, gate) / resistance;
        I(gate, tap) <+ is_string * (limexp(V(gate, tap) / ((n_str - 1) * nf_str * vt)) - 1);
        I(tap, vss) <+ is_string * (limexp(V(tap, vss) / (nf_str * vt)) - 1);
        I(gate, vss) <+ i_gox * V(gate, vss) / 1.2 * limexp((V(gate, vss) - 1.2) / v_gox);
        I(gate, vss) <+ g_gate * V(gate, vss);
        I(gate, vss) <+ i_cs_str * exp(ea_cs_str / vt * (ratio - 1)) * tanh(V(gate, vss) / vt);

        // keeper's gate on TAP; the 1 mV under the power keeps its slope finite at 0 V
        I(tap, vss) <+ i_gtap * exp(ea_gtap / vt * (ratio - 1)) * V(tap, vss)
            * pow((V(tap, vss) * V(tap, vss) + 1e-6) / 0.16, (p_gtap - 1) / 2);
        I(gate, vss) <+ c_gate * ddt(V(gate, vss));

        // trigger branch
        overdrive = V(vdd, gate) - (vtp + tc_vtp * (celsius - t_fit) + tc2_vtp * (celsius - t_fit) * (celsius - t_fit));
        width = s_trig * $temperature / (t_fit + `P_CELSIUS0);
        if (overdrive > 0)
            drive = overdrive + width * ln(1 + exp(-overdrive / width));
        else
            drive = width * ln(1 + exp(overdrive / width));
        square_law = k_trig * drive * drive;
        I(vdd, base) <+ square_law / (1 + square_law / i_trig_max);
        I(base, vss) <+ i_keep * V(gate, vss) * V(gate, vss) / 1.44 * tanh(V(base, vss) / v_keep);

        // array and its base
        is_array = is_arr * pow(ratio, xti_arr / nf_arr) * exp((ratio - 1) * eg_arr / (nf_arr * vt));
        ic = is_array * (limexp(V(base, vss) / (nf_arr * vt)) - 1);
        I(collector, vss) <+ ic;
        I(base, vss) <+ ic * (1 + ic / ikf) / beta + ise * (limexp(V(base, vss) / (ne * vt)) - 1);
        I(base, vss) <+ V(base, vss) / r_b;
        I(base, vss) <+ ddt(c_b * V(base, vss) + tf * ic);

        // fast path: the rail's edge coupled into the base
        I(vdd, base) <+ c_fast * ddt(V(vdd, base));

        // avalanche feed into the base, the snap and the holding branch. Only a forward collector
        // current is multiplied, because a multiplied reverse current let the model drive VDD above
        // its source in DC
        multiplication = a_av * exp(-b_av * (1 + tc_bav * (celsius - 27)) / max(V(collector, vss), 1e-3));
        I(collector, base) <+ multiplication * max(ic, 0);

        // series drop r_on * i * (1 + i / i_heat), solved for the current
        on_resistance = r_on * (1 + tc_ron * (celsius - 27));
        drop = V(vdd, collector);
        if (drop > 0)
            series = 0.5 * i_heat * (sqrt(1 + 4 * drop / (on_resistance * i_heat)) - 1);
        else
            series = drop / on_resistance;
        I(vdd, collector) <+ series;

        // MP's off current
        off = i_mp * exp(ea_mp / vt * (ratio - 1)) * limexp(V(vdd, gate) / (n_mp * vt));
        I(vdd, vss) <+ off / (1 + off / i_mp_max) * tanh(V(vdd, vss) / vt);

        // collector-substrate junctions; tanh keeps them bounded when the rail goes below VSS
        I(collector, vss) <+ i_cs * exp(ea_cs / vt * (ratio - 1)) * tanh(V(collector, vss) / vt);
        I(collector, vss) <+ g_cs * V(collector, vss);

        // reverse diode
        is_reverse = is_rev * pow(ratio, xti_rev / n_rev) * exp((ratio - 1) * eg_rev / (n_rev * vt));
        I(vss, anode) <+ V(vss, anode) / r_rev;
        I(anode, vdd) <+ is_reverse * (limexp(V(anode, vdd) / (n_rev * vt)) - 1);
        I(anode, vdd) <+ g_rev * V(anode, vdd);
    end
endmodule
