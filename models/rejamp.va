// Two-stage Miller macromodel of rejamp, the folded cascode as its first stage.
`include "constants.vams"
`include "disciplines.vams"

module rejamp_macro(inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, wide, vdd, vss);
    inout inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, wide, vdd, vss;
    electrical inp, inn, outp, outn, sensep, sensen, vcm, ibias1, ibias2, wide, vdd, vss;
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

    // RAIL LIMIT
    parameter real headroom_vdd = -6.75m from (-inf:inf);  // output level below vdd where the push current runs out
    parameter real headroom_vss = -10.9m from (-inf:inf);  // output level above vss where the pull current runs out
    parameter real soft_vdd = 120m from (0:inf);        // room over which the push current bends into its full value
    parameter real soft_vss = 126m from (0:inf);        // the same for the pull current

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

    // The share of its current that an output device can give with the given room to its rail.
    // It grows as a device in triode does, bends into the full current once the room passes soft,
    // and turns negative past the limit, so the device then holds the output back.
    analog function real room;
        input margin, soft;
        real margin, soft;
        begin
            room = (margin / soft) / pow(1 + pow(margin / soft, 4), 0.25);
        end
    endfunction

    // A first-stage node stops where its stage runs out of current, three times the swing that
    // turns the output stage fully on each way. Unbounded, it winds up to volts while an output
    // sits on a rail and recovers far later than the transistors do.
    analog function real node_limit;
        input level, reach_up, reach_down, source, sink;
        real level, reach_up, reach_down, source, sink, ratio;
        begin
            ratio = (level >= 0) ? level / reach_up : level / reach_down;
            node_limit = ((level >= 0) ? source : sink) * ratio * pow(ratio * ratio, 4);
        end
    endfunction

    real vid, vocm, ioutp, ioutn, pushp, pushn;

    analog begin
        vid = V(inp, inn);
        vocm = (V(outp, vss) + V(outn, vss)) / 2;

        // FIRST STAGE
        // inp pulls drivep down through the fold, and stage 2 turns that into a rising outp
        I(vss, drivep) <+ stage_current(-gm1 * vid / 2, isrc1, isnk1);
        I(vss, driven) <+ stage_current(gm1 * vid / 2, isrc1, isnk1);
        I(drivep, vss) <+ g1 * V(drivep, vss) + c1 * ddt(V(drivep, vss));
        I(driven, vss) <+ g1 * V(driven, vss) + c1 * ddt(V(driven, vss));
        // A rising node turns the output's pull on, a falling one its push.
        I(drivep, vss) <+ node_limit(V(drivep, vss), 3 * isnk2 / gm2, 3 * isrc2 / gm2, isrc1, isnk1);
        I(driven, vss) <+ node_limit(V(driven, vss), 3 * isnk2 / gm2, 3 * isrc2 / gm2, isrc1, isnk1);

        // COMPENSATION
        I(drivep, compp) <+ V(drivep, compp) / rz;
        I(driven, compn) <+ V(driven, compn) / rz;
        I(compp, outp) <+ cc * ddt(V(compp, outp));
        I(compn, outn) <+ cc * ddt(V(compn, outn));
        I(drivep, outp) <+ cf * ddt(V(drivep, outp));
        I(driven, outn) <+ cf * ddt(V(driven, outn));

        // SECOND STAGE WITH THE COMMON-MODE HOLD
        // The common-mode current runs through the output devices, so it shares their limits.
        ioutp = stage_current(-gm2 * V(drivep, vss) - gcm * (vocm - V(vcm, vss)), isrc2, isnk2);
        ioutn = stage_current(-gm2 * V(driven, vss) - gcm * (vocm - V(vcm, vss)), isrc2, isnk2);
        I(outp, vss) <+ g2 * V(outp, vcm) + c2 * ddt(V(outp, vss));
        I(outn, vss) <+ g2 * V(outn, vcm) + c2 * ddt(V(outn, vss));

        // RAIL LIMIT
        // The stage current splits smoothly into a push and a pull part, and each part fades as
        // the output nears its own rail. The split is even below a microampere.
        pushp = (ioutp + sqrt(ioutp * ioutp + 1e-12)) / 2;
        pushn = (ioutn + sqrt(ioutn * ioutn + 1e-12)) / 2;
        I(vss, outp) <+ pushp * room(V(vdd, outp) - headroom_vdd, soft_vdd)
            + (ioutp - pushp) * room(V(outp, vss) - headroom_vss, soft_vss);
        I(vss, outn) <+ pushn * room(V(vdd, outn) - headroom_vdd, soft_vdd)
            + (ioutn - pushn) * room(V(outn, vss) - headroom_vss, soft_vss);

        // PINS
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(ibias1, vss) <+ gbias * V(ibias1, vss);
        I(ibias2, vss) <+ gbias * V(ibias2, vss);
    end
endmodule
