// Two-stage Miller macromodel of rejamp, the folded cascode as its first stage.
`include "constants.vams"
`include "disciplines.vams"

module rejamp_macro(inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, vdd, vss);
    inout inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, vdd, vss;
    electrical inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, vdd, vss;
    electrical drivep, driven, compp, compn;

    // The defaults are the fit at tt. The model bench writes every element at its own corner.

    // FIRST STAGE
    parameter real gm1 = 10.2m from (0:inf);     // pair transconductance, each half
    parameter real g1 = 105u from (0:inf);       // output conductance of a drive node
    parameter real c1 = 4.44p from (0:inf);      // capacitance of a drive node
    parameter real isrc1 = 1.03m from (0:inf);   // largest current pushed into a drive node
    parameter real isnk1 = 178u from (0:inf);    // largest current pulled out of it

    // COMPENSATION AND FEEDTHROUGH
    parameter real cc = 1.6p from (0:inf);       // Miller capacitor
    parameter real rz = 400 from (0:inf);        // zero resistor in series with it
    parameter real cf = 1.93p from [0:inf);      // direct capacitance from a drive node to the output

    // SECOND STAGE
    parameter real gm2 = 66.9m from (0:inf);     // output transconductance, each half
    parameter real g2 = 2.13m from (0:inf);      // output conductance
    parameter real c2 = 1f from (0:inf);         // output capacitance
    parameter real isrc2 = 23.9m from (0:inf);   // largest current the output sources
    parameter real isnk2 = 19.6m from (0:inf);   // largest current the output sinks

    // PINS
    parameter real cin = 1.05p from [0:inf);     // input capacitance, each side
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
        // inp pulls drivep down through the fold, and stage 2 turns that into a rising outp
        I(vss, drivep) <+ stage_current(-gm1 * vid / 2, isrc1, isnk1);
        I(vss, driven) <+ stage_current(gm1 * vid / 2, isrc1, isnk1);
        I(drivep, vss) <+ g1 * V(drivep, vss) + c1 * ddt(V(drivep, vss));
        I(driven, vss) <+ g1 * V(driven, vss) + c1 * ddt(V(driven, vss));

        // COMPENSATION
        I(drivep, compp) <+ V(drivep, compp) / rz;
        I(driven, compn) <+ V(driven, compn) / rz;
        I(compp, outp) <+ cc * ddt(V(compp, outp));
        I(compn, outn) <+ cc * ddt(V(compn, outn));
        I(drivep, outp) <+ cf * ddt(V(drivep, outp));
        I(driven, outn) <+ cf * ddt(V(driven, outn));

        // SECOND STAGE
        I(vss, outp) <+ stage_current(-gm2 * V(drivep, vss), isrc2, isnk2);
        I(vss, outn) <+ stage_current(-gm2 * V(driven, vss), isrc2, isnk2);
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
