// Two-stage Miller macromodel of tia_opamp, fitted in the 10 MHz range.
`include "constants.vams"
`include "disciplines.vams"

module tia_opamp_macro(inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, sel, sel_b, vdd, vss);
    inout inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, sel, sel_b, vdd, vss;
    electrical inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, sel, sel_b, vdd, vss;
    electrical stage1p, stage1n, compp, compn;

    // The defaults are the fit at tt. The model bench writes every element at its own corner.

    // FIRST STAGE
    parameter real gm1 = 20.8m from (0:inf);     // pair transconductance, each half
    parameter real g1 = 261u from (0:inf);       // output conductance of a first-stage node
    parameter real c1 = 0.62p from (0:inf);      // capacitance of a first-stage node
    parameter real isrc1 = 1.07m from (0:inf);   // largest current pushed into a first-stage node
    parameter real isnk1 = 1.22m from (0:inf);   // largest current pulled out of it

    // COMPENSATION AND FEEDTHROUGH
    parameter real cc = 3p from (0:inf);         // Miller capacitor
    parameter real rz = 200 from (0:inf);        // zero resistor in series with it
    parameter real cf = 3.36p from [0:inf);      // direct capacitance from a first-stage node to the output

    // SECOND STAGE
    parameter real gm2 = 32.4m from (0:inf);     // output transconductance, each half
    parameter real g2 = 2.32m from (0:inf);      // output conductance
    parameter real c2 = 1f from (0:inf);         // output capacitance
    parameter real isrc2 = 19.1m from (0:inf);   // largest current the output sources
    parameter real isnk2 = 16.7m from (0:inf);   // largest current the output sinks

    // PINS
    parameter real cin = 1.8p from [0:inf);      // input capacitance, each side
    parameter real gcm = 1 from (0:inf);         // holds the output common mode at vcm
    parameter real gbias = 20u from (0:inf);     // load of each bias pin, a diode at 10 uA

    // A stage's current follows its transconductance and bends into its source or sink limit
    // over the last tenth or so, as a pair or a mirror does. Both branches have unit slope at
    // zero and agree there up to the fourth derivative.
    analog function real stage_current;
        input drive, source, sink;
        real drive, source, sink, limit;
        begin
            limit = (drive >= 0) ? source : sink;
            stage_current = drive / pow(1 + pow(drive / limit, 4), 0.25);
        end
    endfunction

    real vid, vocm;

    analog begin
        vid = V(inp, inn);
        vocm = (V(outp, vss) + V(outn, vss)) / 2;

        // FIRST STAGE
        // inp pulls stage1p down, and stage 2 turns that into a rising outp
        I(vss, stage1p) <+ stage_current(-gm1 * vid / 2, isrc1, isnk1);
        I(vss, stage1n) <+ stage_current(gm1 * vid / 2, isrc1, isnk1);
        I(stage1p, vss) <+ g1 * V(stage1p, vss) + c1 * ddt(V(stage1p, vss));
        I(stage1n, vss) <+ g1 * V(stage1n, vss) + c1 * ddt(V(stage1n, vss));

        // COMPENSATION
        I(stage1p, compp) <+ V(stage1p, compp) / rz;
        I(stage1n, compn) <+ V(stage1n, compn) / rz;
        I(compp, outp) <+ cc * ddt(V(compp, outp));
        I(compn, outn) <+ cc * ddt(V(compn, outn));
        I(stage1p, outp) <+ cf * ddt(V(stage1p, outp));
        I(stage1n, outn) <+ cf * ddt(V(stage1n, outn));

        // SECOND STAGE
        I(vss, outp) <+ stage_current(-gm2 * V(stage1p, vss), isrc2, isnk2);
        I(vss, outn) <+ stage_current(-gm2 * V(stage1n, vss), isrc2, isnk2);
        I(outp, vss) <+ g2 * V(outp, vcm) + c2 * ddt(V(outp, vss));
        I(outn, vss) <+ g2 * V(outn, vcm) + c2 * ddt(V(outn, vss));

        // COMMON MODE AND PINS
        I(outp, vss) <+ gcm * (vocm - V(vcm, vss));
        I(outn, vss) <+ gcm * (vocm - V(vcm, vss));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(ibias1, vss) <+ gbias * V(ibias1, vss);
        I(ibias2, vss) <+ gbias * V(ibias2, vss);
    end
endmodule
