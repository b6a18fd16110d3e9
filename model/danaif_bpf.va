// DANAIF behavioural view: one second-order band-pass section a mode, with input and output loading
`include "disciplines.vams"
`include "constants.vams"

module danaif_bpf(inp, inn, outp, outn, narrow, vdd, vss);
    inout inp, inn, outp, outn, narrow, vdd, vss;
    electrical inp, inn, outp, outn, narrow, vdd, vss;
    electrical bp, lp, drvp, drvn;

    // narrow mode: centre (Hz), quality factor, peak gain (V/V, across the pins to before r_out)
    parameter real f0_narrow = 401.5e6 from (0:inf);
    parameter real q_narrow = 15 from (0:inf);
    parameter real gain_narrow = 9 from [0:inf);
    // wide mode
    parameter real f0_wide = 401.5e6 from (0:inf);
    parameter real q_wide = 3 from (0:inf);
    parameter real gain_wide = 2.2 from [0:inf);

    // supply: nominal level, centre pushing (1/V), ripple to output common and differential mode
    parameter real vdd_nom = 1.8 from (0:inf);
    parameter real push = 0;
    parameter real supply_cm = 0;
    parameter real supply_dm = 0;

    // loading: input capacitance a pin, output common-mode level and resistance
    parameter real c_in = 0 from [0:inf);
    parameter real vo_cm = 0.9;
    parameter real r_out = 100 from (0:inf);

    real mode, w0, q, k, vin, ripple;

    analog begin
        // mode pin as a smooth switch about half the supply
        mode = 0.5 * (1 + tanh((V(narrow, vss) - 0.5 * V(vdd, vss)) / 0.05));
        ripple = V(vdd, vss) - vdd_nom;
        w0 = 2 * `M_PI * (mode * f0_narrow + (1 - mode) * f0_wide) * (1 + push * ripple);
        q = mode * q_narrow + (1 - mode) * q_wide;
        k = mode * gain_narrow + (1 - mode) * gain_wide;
        vin = V(inp, inn);

        // states: s bp = w0 (k vin / q - bp / q - lp), s lp = w0 bp
        I(bp) <+ ddt(V(bp)) / w0 - (k * vin / q - V(bp) / q - V(lp));
        I(lp) <+ ddt(V(lp)) / w0 - V(bp);

        // outputs behind r_out, so that the load sets its own pole
        V(drvp, vss) <+ vo_cm + supply_cm * ripple + 0.5 * (V(bp) + supply_dm * ripple);
        V(drvn, vss) <+ vo_cm + supply_cm * ripple - 0.5 * (V(bp) + supply_dm * ripple);
        I(drvp, outp) <+ V(drvp, outp) / r_out;
        I(drvn, outn) <+ V(drvn, outn) / r_out;

        I(inp, vss) <+ c_in * ddt(V(inp, vss));
        I(inn, vss) <+ c_in * ddt(V(inn, vss));
    end
endmodule
