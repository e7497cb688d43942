Design notes
============

Each note records a failure met while designing, with its cause and the fix. Figures come
from the cell benches at tt unless a corner is named.

Bias and range driver
---------------------

- **Mirror outputs 8.5 % high.** With a plain diode on iref the folding NMOS ran at 0.63 V
  of drain voltage against 0.35 V on the diode, and the kit's NMOS loses about 2.5 % per
  100 mV even at L 4 um. We cascoded the reference mirror, so both sides see the same drain
  voltage.
- **iref pin at 0.75 V at ss cold.** Body effect on the L 0.5 um cascodes lifted the pin. Wider
  and longer cascodes (40u/1u) bring it to 0.67 V.
- **VCM followed the resistor corner.** VCM made from iref through rppd spans 0.45 to 0.55 V.
  VCM now comes from vdd through 54 equal rppd units (0.463 vdd), so the ratio holds at every
  resistor corner and is 0.500 V at 1.08 V.
- **Off twin-T switches conducted.** A bank plate held at 0 V that swings 0.23 V below ground
  turns on its off switch (5 uA at tt, 84 uA at ff and 85 C). The off plates are held at VCM
  instead.
- **A resistor hold to VCM collapsed the divider.** In the low range each on switch ties its
  plate to ground, and six such holds would pull VCM to about 70 mV. The holds are long NMOS
  devices (0.15u/5u, 140 to 450 kOhm) that sel_b turns off in the low range.
- **The Cin bank switch swamped Cx.** Meeting a 6 Ohm on-resistance at L 0.13 um puts 1.8 pF
  of junction on the summing node, more than Cx. The Cin and Cx switches use L 0.3 um, which
  gives three times less capacitance for the same resistance, and the Cin switch is allowed
  24 Ohm at ss cold in series with the 100 Ohm Rin.
- **Range driver too fierce.** The first cut gave 4 ns edges and an 8 mA supply peak into
  25 pF. It was downsized to 9 to 22 ns edges.

TIA op-amp
----------

- **Wide single fingers broke the mirrors.** A 100 um single-finger PMOS carried 0.16 uA/um
  against 3.1 uA/um for 8 um fingers, and at L 0.13 um 5 um and 10 um fingers differ by 28 %.
  Every mirror group now uses equal fingers of 10 um or less.
- **Dead state with the outputs at 0 V.** With the inputs pulled low through RTIA the pair
  turned off and fixed loads held the first stage at vdd. The CMFB reference side now sinks
  from the first-stage nodes and the load bias comes from a replica, so the loads turn off
  with the pair.
- **Latch with the outputs at vdd.** The loads supplied less than the tail, and the CMFB
  reference devices conducted backwards. The load ratio was corrected so the loads exceed the
  pair current by the CMFB share.
- **Common-mode positive feedback through the tail.** At gm/Id 12 the tail keeps about 0.06 V
  at ss cold, so input common mode moves the tail current. Loads biased from a replica of
  tail, pair and cascode cancel it. Loads at L 2 um made the replica node too slow and the
  CM margin fell to -35 degrees at ss; L 1 um restored 54 to 64 degrees.
- **Gate leakage in a MOS pseudo-resistor** shifted the output NMOS gate by 23 mV and added
  35 % to the output current. The bias feed is a 200 kOhm rppd.
- **First-stage gain of 27 dB.** NMOS output resistance is low in this kit. NMOS cascodes
  biased from a short-channel diode on the tail raised it.
- **The CMFB loop stayed closed under the output probe.** The sense resistors sat inside the
  cell, so a probe at the output pins measured only the outer common-mode path. The sense
  resistors now take their own pins (sensep, sensen), which the top joins to the outputs
  beyond the probe point.

- **Latch with both outputs near vdd under mismatch.** With a high input common mode the
  pair, its cascodes and the replica go into triode, and the tail's output conductance adds
  11 to 24 % to the pair current. The replica is squeezed harder, so the loads fall 15 to
  40 % short, and a load excess of 6 uA (about 1.5 sigma of mirror mismatch) let 2 of 20
  mismatch samples latch. A load margin of 30 uA, a push-pull CMFB, a PMOS tail clamp and
  a tail at L 2 um each left a high state at tt or 85 C.
- **Full-authority CMFB was unstable.** Letting the CMFB set the whole load current through a
  mirror removed every high state and, with a 1.08 mA pair and loads at gm/Id 5.5, cut the
  op-amp's share of the input noise from 320 to 128 nA. Its common-mode loop then crossed
  near 50 MHz with 11 degrees of margin, because the CMFB's transconductance times the
  mirror ratio matched the pair's. Degenerating the CMFB pair by 50 kOhm gave 54 degrees
  but left 100 to 490 mV of static common-mode error at the corners.
- **Sense pole near 14 MHz.** The CMFB sense gate (0.6 pF) against 96 fF of feed-forward
  capacitance does not cancel the pole of the 29 kOhm sense resistors; 1 pF does.
- **Low-range margin of 43 to 45 degrees in the filter.** The first cut's 1.4 pF low-range
  Miller bank was sized in the cell's own bench against a 1.4 nF stand-in, and the filter's
  real input node moves the low-range crossover up. The bank went to 4.6 pF behind a 10 um
  switch whose on-resistance acted as the bank's Rc, which raised the low-range margin at
  tt from 45.6 to 54.7 degrees.
- **The Miller switch was the bank's Rc.** That switch sees only the output PMOS's Vsg (0.47
  to 0.60 V) of gate drive, so its on-resistance ran from 1.1 to 3.2 kOhm over the corners,
  and the low-range margin followed it down to 46.6 degrees at ss_cold_highrc. The bank now
  has a 4.5 kOhm rppd Rc behind a 40 um, L 0.3 um switch (120 to 210 Ohm; at this gate drive
  L 0.3 um has the lower threshold and beats L 0.13 um). A sweep of Rc from 2.2 to 8.8 kOhm
  put the TIA's low-range margin at its peak near 4.5 kOhm while the rejamp's low-range loop
  keeps more than 70 degrees. The TIA's low-range margin now reads 59.3 to 63.5 degrees
  (ss_cold_highrc 46.6 to 59.5), and pm_low is set by the rejamp common-mode loop at
  52.2 degrees (ss_cold_lowrc), from ``signoff sim signoff/ardvane.toml loops`` at each
  corner before and after. The stiffer damping lowered the untrimmed low-range edge by 1.6
  to 6.5 %, which the low bank's re-centring takes back (see Band-edge trim).
- **An integrating CMFB limit-cycled.** A slow integrator on the load gates, as in the rejamp,
  with a small direct path, left no usable operating point: leaving the low state (outputs
  at 0 V, pair off) needs about 0.3 V more on the load gate than holding VCM, and while the
  integrator slewed across that gap the outputs jumped to the other rail, with a period of
  about 3 us. A low-passed proportional mirror instead either cost the low range 23 degrees
  of common-mode margin (0.1 MHz) or stuck at 0 V after start-up (25 kHz).
- **Latch release on the tail.** A short-channel NMOS on the tail node adds load current when
  the tail rises above 0.45 V and conducts nanoamperes at the normal 0.07 to 0.23 V. It
  cleared the latch in all 20 mismatch samples at tt and kept the output common mode within
  10 mV at the corners, but at ss_cold_lowrc the start-up still ends with both outputs near
  0.77 V, where the tail is too low for the detector. The fourth cut has no release.

- **The fourth cut.** The CMFB keeps full authority over the load current (a 1:9.67 mirror
  from XMCD), with 10 kOhm between the CMFB pair's split tails. The loads moved from L 1 um
  to L 0.5 um, a quarter of the gate area on the mirror node, so the mirror pole leaves the
  common-mode crossover: 54 degrees at tt and 45 at ss_cold_lowrc.
- **Uneven CMFB current densities.** Lowering the mirror ratio with the sense and reference
  devices at different densities left 114 to 133 mV of common-mode offset. Scaling the sense
  device against the reference devices removed it.
- **Low common-mode state at ss cold.** More degeneration (20 kOhm) or a smaller mirror ratio
  limited how far the CMFB could cut the load current, and the outputs settled 155 to 245 mV
  low at ss_cold_lowrc with the tail squeezed. The fourth cut keeps 10 kOhm and the full
  reach and takes its margin from the shorter loads instead.
- **Common-mode margin at ss_hot_lowrc.** With 10 kOhm of CMFB degeneration the loop kept
  42 degrees there; 16 kOhm gives 46.8 and still leaves no low state at ss cold, with the
  output common mode within 31 mV of VCM at every corner.
- **Common-mode margin under the trim.** The first clean-clone run with the trim (commit cf87ede) read
  tia_cm_pm at 44.85 degrees at ss_hot_lowrc, where the calibration picks code 12 (CTIA at
  1.17 of nominal). CTIA loads the TIA outputs in common mode, and the margin there fell
  about 0.3 degrees a code (48.6 at code 0, 46.6 at code 6). A 100 pF larger Chf to ground
  changed nothing (44.82), so the load is CTIA itself. The CMFB degeneration went from 16 to
  20 kOhm, which gives 47.0 degrees there. The low state that 20 kOhm once left at ss cold is
  gone since the input common-mode lift: start-up takes 2.48 us at ss_cold_lowrc and
  3.22 us at ss_cold_highrc with the output common mode within 33 mV of VCM at those
  corners and ss_hot_lowrc (``signoff sim`` of loops and startup at the three corners).
  The price is static common-mode error, which grows with temperature: at the crossing of
  ff, 85 C and 1.08 V the TIA outputs end 58 mV above VCM (47 mV with 16 kOhm), past the
  startup bench's 50 mV check. Resizing the CMFB reference tail by 7 % either way moved that
  error by about 1 mV, so the error is the CMFB's loop gain against the load correction
  needed when hot, not a tail imbalance. The crossing stays listed in ``signoff/pending``.
- **Mirror length mismatch.** Loads at L 0.5 um with XMCD left at L 1 um collapsed the tail.
  XMCD and the cascode bias device now take the loads' length.
- **Slow start-up at ss cold, a tail device tried first.** After the supply ramp the inputs,
  which take their DC level from the outputs through RTIA, sit near 0.26 V and the pair is
  starved. An NMOS on the tail with its gate at vcm and its drains split between stage1n and
  stage1p (L 0.13 um, 2 x 10 to 2 x 200 um) cut start-up at ss_cold_highrc only from 6.37 to
  about 3.5 us, and the widest drew 4 uA at VCM there. At ss cold the tail sits only 0.13 V
  above ground, so a device that takes the tail when the inputs fall already shares it at VCM,
  and with the short-channel threshold it carried at most 290 uA, with the tail collapsed. The
  CMFB loads also follow the output common mode through the sense device, so the outputs led
  the inputs by only 25 to 60 mV.
- **Input common-mode lift.** A detector pair (XMDB1 and XMDB2 on the inputs against XMDA on
  vcm, 20 uA from ibias1) mirrors its vcm side 1:15 into both inputs. It gives 130 to 300 uA a
  side after the ramp and 0.9 to 1.6 uA at VCM, and stays within 10 % of that under the im3
  tones, the blocker and the step. Start-up at ss_cold_highrc falls from 6.37 to 3.08 us. At
  tt the input noise stays at 166.5 nA and every loop margin moves by less than 0.02 degrees.
- **A stronger lift kept the rejamp cycling below the supply range.** With XMDA at 4 um
  (2.5 to 4 uA a side at VCM) start-up at ss_cold_highrc took 2.58 us, but on the 100 us ramp
  the rejamp outputs crossed rail to rail 16 times (20 at ss_cold_lowrc) while vdd passed 0.81
  to 0.89 V, where they had crossed once. We read it as the lift raising the TIA inputs while
  the rejamp sat near its low rail, with Cin carrying that rise to its summing nodes. XMDA at
  2 um leaves the slow-ramp count where it was at every corner.

Rejection amplifier
-------------------

- **High-side latch.** Outputs and inputs stuck near 1.18 V: a high input common mode raised
  the pair current through the tails' channel-length modulation, starved the fold, and drove
  the CMFB out of range. The CMFB now also drives the bottom current sources from its
  reference side, which roughly doubles its authority.
- **Low-side latch.** With the pair off the fixed top current exceeds the sinks and the
  outputs stay at 0 V. A start-up kicker made a false equilibrium at 0.33 V and was dropped.
  Half of the top current is mirrored from a small replica of the pair instead, so losing the
  pair no longer feeds back.
- **Replica starved at high common mode.** With all the top current from the replica, the
  100 us supply ramp at ss_hot_lowrc latched at 1.06 V. Only half of the top current comes
  from the replica.
- **Silent operating-point failure.** A DC solve that failed fell back to a transient one and
  gave false levels. Every bench now gives the outputs a `.nodeset` at VCM.
- **Common-mode margin of 32 to 37 degrees.** The CMFB gain was high against the 1 pF Miller
  capacitor. The CMFB pairs are degenerated by 27 kOhm and each Miller capacitor has 400 Ohm
  in series.
- **Output quiescent current of 2.2 mA instead of 1.2 mA.** Channel-length modulation at
  L 0.13 um with the output above the reference's drain voltage. The mirror ratio was cut
  to 40.
- **Common-mode error in the low range.** The first cut balanced CMFB currents from ibias2
  against fold currents from ibias1, which halves in the low range, and with about 0.5 mS of
  CMFB gain it left +117 mV at ff, 85 C, 1.08 V. The second cut trims the top current with a
  slow integrator on a 20 pF capacitor and keeps a small fast path for the loop's crossover.
- **Noise of the folds.** The top PMOS devices carried more than twice the pair current and
  the 250 Ohm degeneration added 56 nA. The second cut runs the pair at 400 uA a side with no
  degeneration and the top devices at the pair current plus about 130 uA, which cut the
  rejamp's share of the input noise from 225 to 80 nA.
- **Replica diode in triode.** A PMOS diode at 5 uA/um pushed the replica into triode and the
  top current came out 25 % low. It runs at 2 uA/um with a top device 15 % larger.
- **Latch on a slow supply ramp.** On a 100 us ramp the tail rose above the replica's mirror
  node, the replica turned off and the pair drew 420 uA from the folds. The slow-path devices
  are sized for 0.5 mA at full drive, with the 20 pF integrator capacitor holding its zero.
- **Rail excursion at start-up.** The integrator capacitor starts at vdd, so during the supply
  ramp the rejamp output sits at a rail until the integrator winds down, then drops with a
  shoot-through spike of about 30 mA and recovers by 3 us. With the bank plates held from
  vcm this stretched the filter's start-up at tt to 7.3 us; with the plates held to their own
  units it is 3.45 us. Splitting the integrator capacitor between the rails (first 12.8 pF
  to vdd and 7.2 pF to vss, now 10 pF each) keeps cm_slow near its working point through the
  ramp. With the first TIA
  cut this slowed start-up at ss_hot_highrc to 4.2 us; with the fourth TIA cut it speeds
  start-up everywhere (ss_cold_highrc from 5.3 to 4.6 us), so it is kept.
- **Rail-to-rail relaxation at start-up, slow and cold.** At ss_cold_highrc the rejamp
  output swings between the rails two or three times between 2 and 4.5 us, and the TIA
  follows it, so start-up took 5.36 us against 5 us. After the supply ramp the summing
  nodes sit at 0.2 to 0.3 V, pulled down through Cx, the twin-T and Cfb, and Rdc lifts them
  only over microseconds. Below about 0.35 V the tail, which has only 0.14 V at ss cold,
  shuts off with the pair and the replica, while the top devices run on for 50 to 150 ns,
  and at ss cold the top current is only 0.89 of the pair current, so the folds are left
  with surplus current that the fast CMFB path cannot remove. Changing the top ratio, the
  replica size and the integrator split moved start-up between 5.0 and 6.5 us. Rdc at
  0.2 MOhm (its corner with Cx moves from 0.3 to 0.6 MHz) lifts the summing nodes twice as
  fast, and with the integrator capacitor split evenly start-up at ss_cold_highrc takes
  4.9 us. The margin is thin; a start-up aid that lifts the input common mode while the
  tail is collapsed, or a top current that follows the pair with no lag and a ratio above
  one, is the next step.
- **Rail-to-rail relaxation at start-up, the cause.** With the integrator split and Rdc at
  0.2 MOhm the rejamp outputs still crossed from rail to rail 13 times after the 1 us ramp at
  ss_cold_highrc (9 at ss_cold_lowrc, 7 at ss_hot_highrc, 5 at tt and ss_hot_lowrc, 2 at
  ff_cold_lowrc, and 9 with the late reference at ss_hot_lowrc), with supply peaks near 10 mA.
  With cm_slow held by a source and swept, the fast loop alone cycled at 2 to 3 MHz wherever
  the outputs sat near the low rail, so the integrator only paced the cycle. The cycle starts
  when the pair turns on from a low input common mode. pair_mirror carries every top gate
  (about 5 pF) and was pulled down by a replica at 1/20 of the pair, so the top current came
  50 to 150 ns late. Meanwhile the pair drew its current from the folds and the outputs went
  to vdd, and the input common mode followed them through Rdc. The replica now takes a fifth
  of the pair current (40 um a side, with an 80 um diode), and the tails grow from 168 to
  192 um to keep about 390 uA in each half of the pair. No swing is left at the six corners
  in any of the three start-up runs, and power at tt rises from 9.70 to 9.84 mW.
- **A cascoded replica was slower still.** With the replica drains held at the fold level by
  a PMOS cascode, the top ratio equals the width ratio (1.00 at tt against 0.98) and the
  replica stays out of triode at a high input common mode. pair_mirror was then pulled down
  only by the cascode's 2 to 4 uA bias, the top current lagged the pair by about 0.4 us, and
  the outputs were still cycling 10 us after the ramp.
- **Steering the tail into the folds oscillated.** A small device on the tail with its gate
  at vcm and its drains on the folds kept the fold current when the summing nodes fell. The
  replica then turned the Rdc path into a strong negative one with a 0.27 us lag, and the
  outputs oscillated rail to rail at about 6 MHz for 4 us.
- **High state on the slow ramp below 0.83 V (open).** On the 100 us ramp at ss_cold_highrc,
  and at ff with 85 C and 1.08 V, the outputs follow vdd from about 0.6 V, because the tail
  rises above pair_mirror and the replica turns off. They fall to 0 V and recover to VCM as
  vdd passes 0.8 to 0.83 V. That is one swing below the supply range, which the swing count
  does not see because it starts once vdd is final. The first cut cycled there until vdd
  reached 0.96 V.

Filter
------

- **A dead state through the bank holds.** With every off plate held from vcm, a filter whose
  inputs sat low pulled vcm down through the large off switches of the CTIA, Cfb, Cin and Cx
  banks, and the low vcm kept the amplifiers off. Two of twenty mismatch samples found that
  state. Those plates are now held to the node that their switch serves, so an off switch
  has no voltage across it, and the divider runs at 20 uA (15 kOhm) to stand leakage.
- **Start-up held up by the twin-T bank plates.** Plates held at VCM through 140 kOhm and
  more charged 21 to 42 pF each from vcm after power-up, and vcm crept for 10 us. Each
  twin-T plate is now held to its own unit's far plate, which sits at VCM, so it needs no
  charge at start-up and vcm carries no DC load. Start-up at tt fell from 4.5 to 3.8 us.

- **Slow summing nodes after a late reference.** With iref arriving 3 us after vdd, the
  unbiased rejamp outputs fall to 0 V and pull the summing nodes to about 0.31 V through Rdc.
  Once biased, the outputs return in 0.5 us but the summing nodes crept back at about 5 mV/us,
  and on the extracted core at ff_cold_lowrc sump still sat 53 mV below VCM at the end of the
  12 us run. The off Cin bank plates were held to the summing node, so Rdc charged 24 pF
  more through holds of 140 kOhm and more. Those plates are now held to their own far plate
  (cinp), and the late start takes 5.1 us at ff_cold_lowrc and 6.7 us at ff_cold_highrc on
  the extracted core. Holding the Cx bank plates to xp as well removed the hold's 140 to
  450 kOhm from across Cx, which lowered every band edge by 1.2 to 1.5 %, so the Cx plates
  stay on the summing node, where their 3.9 pF matter little.
- **Band edge on the limit at ff_cold_highrc.** With the extracted core the 10 MHz band edge
  read 8.000 MHz at ff_cold_highrc against the specification's 8 MHz, and 12.77 MHz at
  ss_cold_lowrc against 13. The two corners span 1.59 of the window's 1.625, so CTIA went from
  43.9 to 43.7 pF, which leaves about 1 % at each end (8.08 and 12.87 MHz in an ac run at
  both corners).

- **TIA common-mode loop unstable in the filter (-2 degrees at tt).** Chf was fully
  differential, so the input common-mode node carried only Cfb, and the output common mode
  reached the inputs through CTIA with a feedback factor near 0.4. Through the tail that
  path opposes the CMFB. Half of Chf now goes to ground (125 pF across plus 250 pF from each
  side), which keeps the differential load and gives the common-mode loop 66 degrees.
- **Start-up at ss_cold_highrc waited for the TIA.** With the rejamp quiet, start-up
  at ss_cold_highrc went from 4.93 to 6.37 us against the 5 us row (ss_cold_lowrc from 3.37 to
  4.11 us). After the 1 us ramp the TIA outputs sit near 0.26 V and its tail near 0 V. At
  3 us the loads (122 uA a side) match the collapsed pair (90 uA of 940) plus the CMFB
  reference sink (32 uA), so the CMFB holds a near balance, and the common mode creeps to VCM
  only as fast as RTIA charges the input node (about 620 pF a side) from a 6 to 16 mV
  difference. The rejamp's swings had been pushing that node up through Cfb. With the
  reference 3 us late the same corner starts in 1.0 us. The TIA now lifts its own input common
  mode (see the TIA op-amp notes), and start-up at ss_cold_highrc takes 3.08 us.

Band-edge trim
--------------

- **Band edge read against the 1 MHz gain.** The landed filter took its -3 dB point against
  the gain at 1 MHz. In the low range that gain already lies 0.6 to 1.5 dB below the
  passband, so the low range read 2.12 to 3.00 MHz where it was 1.57 to 2.63 MHz, below
  2 MHz at four of seven corners, and ff_cold_highrc read 8.08 MHz where it was 7.98. The
  band edge is now taken against the gain at 100 kHz.
- **No centring held the untrimmed window.** Against the passband the 10 MHz edge spanned
  7.98 to 12.84 MHz and the low range 1.57 to 2.63 MHz, ratios of 1.61 and 1.68 against the
  windows' 1.625 and 1.65. Every R is rppd and every C is MIM, so the spread is the kit's RC
  spread and only a trim holds it. Each CTIA part is now a fixed 0.79 of its nominal value
  and four binary units of 0.032, and every bench sets the code from a replica RC before its
  own analysis.
- **A full RC correction over-corrects.** The band edge moves 1.0 to 1.6 times as fast as
  CTIA, so the code map is fitted from the trim bench, which sweeps every code in both ranges
  at each corner. The fit takes code = centre + slope ln(tau_nominal / tau_replica) by least
  squares on the code that would put each corner on the window's geometric centre.
- **CTIA holds across RTIA.** With the off trim units and the low bank held to the virtual
  ground, as the other CTIA-side banks are, each hold of 140 kOhm or more sat in series with
  its unit across RTIA. Nine such paths took 0.1 to 0.2 dB off the 1 MHz gain, and tz_1mhz
  read 58.99 dBOhm at ff_cold_lowrc against 59. The CTIA plates are now held to their own
  far plate (outn or outp), so an off unit is shorted and hangs nothing across RTIA, and
  tz_1mhz reads 59.16 dBOhm there.
- **The calibration found no replica in the transient benches.** The im3, blocker, step and
  startup decks save only their own nodes, so the one-point AC run had no v(cal_rc) and
  every such bench stopped at ``alterparam replica_tau``. Each ``.save`` now lists cal_rc.
- **The low-range edge followed the transistors.** With the Miller switch as the TIA's
  low-range Rc, the code that would centre the low range at the three high-RC corners, all
  at nearly the same replica time constant, ran from 0.9 (ff_cold_highrc) to 3.6
  (ss_hot_highrc), about 12 % of band edge that the replica cannot see. The trimmed low range
  spanned -6.5 to +10.9 % of its centre. With the real Rc in the Miller bank (see the TIA
  op-amp notes) the same spread fell to one code (2.1 to 3.1 with today's bank).
- **Low range re-centred twice.** With the trim in place the low bank went from 147 pF to
  122 pF, and after the real Rc lowered the low-range edge by about 5 %, to 110 pF, so that
  the typical code sits at 7 and the high-RC corners keep two codes of room below them. The
  trimmed low range now spans -4.8 to +5.5 % of 2.569 MHz over the seven corners.
- **The hot corners sit high in the low range.** The replica's rppd reads 85 C as about 1 %
  more RC, while the hot filter wants more CTIA, not less. ss_hot_highrc ends at +5.5 % and
  ss_hot_lowrc at +5.0 %, against an aim of 5 %. A map that put ss_hot_highrc one code up
  would put ff_cold_lowrc one code down at -5 %, so the least-squares map is kept.

20 MHz range
------------

The 20 MHz range halves every capacitor that sets a time constant: each becomes a wide part,
always in, and a main bank that the 10 MHz and low ranges switch in. Chf's part across stays
whole (a switch across the virtual grounds within 2 % would be about 18 mm wide), so the wide
range sees about 450 pF a side where halving would give 325.

- **Main-bank switches at L 0.13 um.** At a VCM node at ss, -20 C and 1.08 V an L 0.13 um switch
  gives 158 Ohm for 100 um and an L 0.3 um one 57 Ohm, because its threshold is lower. Every
  main-bank switch at a VCM node (CTIA, Cfb, Cin, Cx) is L 0.3 um, which held the CTIA bank
  under Rz with 800 um and the Cfb bank under Rfb with 2.4 mm; those at 0 V nodes (Chf, twin-T)
  stay at L 0.13 um.
- **PMOS Miller switches starved at ss cold.** The first cut put each amplifier's switched
  Miller half behind a PMOS with its gate at 0 V. With only the first-stage level (0.46 to
  0.48 V at ss cold) as gate drive they gave 9.5 kOhm in tia_opamp and 36 kOhm in rejamp, so
  the 10 MHz range lost its main Miller half when cold: tia_cm_pm read 39.5 degrees and the
  10 MHz band edge 8.65 MHz at ss_cold_highrc. Each switch is now a transmission gate (NMOS at
  L 0.3 um for ss cold, PMOS for ff cold), and each half has its own zero resistor that takes
  up the switch's resistance.
- **A Miller switch raised the 10 MHz product fourfold.** With the PMOS switches the 10 MHz
  product at ss_cold_lowrc read 0.97 uA against 0.25 uA on the cells before the wide range
  (``signoff sim`` of im3 with a 100 ns window, schematic). An ideal resistor in place of the
  TIA's switch alone gave 0.20 uA, and every main-bank switch of the passive network replaced
  the same way changed nothing, so the product came from the switches' resistance moving with
  the Miller current. The transmission gates read 0.20 uA.
- **Half of Cc left the TIA's common-mode loop at 27.5 degrees** at ss_hot_lowrc, because its
  crossover doubled too. Doubling the CMFB degeneration in the 20 MHz range held the outputs
  at 1.02 V at ss_hot_lowrc and left 66 mV of common-mode error at ss_hot_highrc. A 4 pF lag on
  the CMFB sense node, switched in with ``wide``, gives 52.1 degrees with the static error
  unchanged.
- **Entering the 20 MHz range sent both TIA outputs to vdd.** In the range-change run at tt
  (``make range-switch``) the output common mode jumped 635 mV for about 60 ns as the range
  went to 20 MHz. The lag capacitor's off plate was held to the sense node, so the switch
  that grounds it pulled the sense node down with it, and the CMFB drove both outputs up. The
  plate is now held to ground, where its switch takes it, and the jump is 24 mV. The hold's
  140 kOhm or more in series with 4 pF leaves a little of the lag in the 10 MHz range, which
  raised tia_cm_pm at ss_hot_lowrc from 47.7 to 49.1 degrees.
- **Half of rejamp's Ccomp left 42.5 to 46 degrees,** and its outputs swung rail to rail nine
  times after a late reference at tt. Raising the switched unit's zero resistor to 800 to
  1500 Ohm gave 46 to 53 degrees with the swings left. A 1.2 pF unit always in and a 0.4 pF
  unit switched give 55.9 degrees.
- **Wider rejamp CMFB pairs cost 1 to 2 degrees.** The CMFB pair devices went to 60 um in 8
  fingers for the tails' saturation margin at ss cold (7.5 to 28 mV), which cost pm_low about
  1.4 degrees at ss_cold_lowrc; 6 kOhm of degeneration in place of 5 gives it back.
- **The wide band edge follows CTIA least when hot.** In the 20 MHz range the TIA's crossover
  lies closer to the band edge, so at ss_hot_lowrc code 0 to 15 moves the edge only 1.36
  times (1.68 at tt), and at ss_hot_highrc even code 0 leaves it below the window's geometric
  centre. ``scripts/trim_map.py`` then found no code for those corners and stopped. It now
  reads the code that a corner would want from its end step, up to six codes past 0 or 15,
  so that such a corner still pulls the fit the right way and the map holds it at the end.
  Splitting CTIA evenly between the wide part and the main bank (the first cut gave the wide
  part 23 of 43.7 pF) raised the wide edge at ss_hot_highrc by only 2.4 %, to 18.5 MHz at
  code 0, 5.4 codes short of the centre. That corner ends 9.3 % below the centre, inside the
  window, and the wide map's slope (37 against 28 in the 10 MHz range) follows from it.
- **The rejamp outputs swung rail to rail after the 1 us ramp at ss cold.** While vdd is low
  the fold sources lack headroom and the outputs follow vdd, and the slow common-mode path,
  whose capacitor was split between the rails, ended the ramp with cm_slow at half of vdd and
  cmslow at 69 to 97 uA, against a working point of 12 to 55 uA. Once the sources recovered,
  that surplus dropped the outputs to vss. Cx and the halved Cin then took the summing nodes
  low enough to turn the pair off, and with the pair off the fast path cannot take back more
  than its own 40 uA, so the outputs stayed at vss until the integrator wound back. In the
  10 MHz range the heavier summing node kept the pair partly on and the outputs stopped near
  0.3 V. The same state held the outputs at vss until about 1.2 us at tt and ff in both
  ranges. When the outputs left vss at ss cold, the step reached the virtual grounds
  through Cfb and woke the TIA, whose lagged common-mode loop overshot to 0.85 V, and Cin carried
  that back into the summing nodes. Cslow now hangs from a diode copy of cmslow, so that cmslow
  ends the ramp at 31 to 46 uA. The outputs then stay between 0.26 and 0.62 of vdd after the
  ramp in the 20 MHz range, and the TIA outputs peak at 0.58 of vdd at most, against 0.79.
- **A small diode under Cslow cost the common-mode loop.** With a 40 um diode at 14 uA, its
  3 kOhm in series with Cslow gave the slow path a proportional term, and pm_low fell from 52.1
  to 40.7 degrees at ss_cold_lowrc. The diode runs at about 60 uA (1.0 to 1.8 kOhm), and the
  integrator at half its current into half the capacitance; with the whole integrator the same
  diode still left 49.3 degrees, with half of it 50.6.
- **A diode at the working density made the late start overshoot.** With cmslow starting at its
  working point, the outputs rose from vss to 0.85 of vdd when the reference arrived at
  ss_hot_lowrc in the 10 MHz range. A slow path that starts strong holds the outputs down and
  lets them up at the integrator's pace, so the diode runs at about twice cmslow's working
  density.
- **A fixed cascode bias in the TIA moved the problem.** With XMB8 fed from vdd through a
  resistor, so that the pair can conduct before the CMFB mirror comes up, the TIA's outputs no
  longer fell to vss when the reference arrived late at ss cold, but they rose to 0.7 of vdd at
  the hot corners and took the rejamp outputs to vdd through Cin. The TIA keeps its cascode bias
  from the CMFB mirror.

Range changes
~~~~~~~~~~~~~

``make range-switch`` (``benches/range_switch.sp``, outside CI) runs a 100 uA, 1 MHz tone through
the sequence 10 MHz, 20 MHz, low, 10 MHz, low, 20 MHz, 10 MHz, 4 us a range with 10 ns edges on
the pins, with the trim held at the 10 MHz range's code. At commit 0948acf, on the drawn core,
every change recovers:

.. list-table::
   :header-rows: 1

   * - corner
     - tone gain, 10 MHz / 20 MHz / low (dBOhm)
     - slowest return to the tone within 2 mV
     - largest output common-mode excursion
   * - tt
     - 60.05 / 60.08 / 59.58
     - 0.17 us (into the low range)
     - 44 mV
   * - ss_cold_highrc
     - 60.81 / 60.83 / 60.42
     - 0.16 us (into the low range)
     - 46 mV

Rejection stretch row
~~~~~~~~~~~~~~~~~~~~~

The stretch row asks for 28 dB at 50 MHz on the model, where the filter reads 23.0 dB at
ss_hot_lowrc. Three changes to the rejection path were run there with ``signoff sim
signoff/ardvane.toml ac --corner ss_hot_lowrc --schematic`` at commit 636ed36, each applied to
a copy of ``cells/ardvane.sp``. None is kept, and the row stays unmet.

- **Chf doubled** (250 pF across and 800 pF to ground a side): 27.5 dB, with the band edge at
  10.1 MHz and the input impedance at 6.1 Ohm. The noise at tt rose from 169 to 242 nA against
  250 (from 200 to 290 nA against 300 at 85 C), because the TIA's voltage noise sees the larger
  shunt, and the part costs 0.6 mm2 more MIM. It misses 28 dB and takes nine tenths of the
  noise margin, so it is not kept.
- **10 Ohm of rsil in series with each TIA input**, so that Chf takes the 50 MHz current ahead
  of the TIA: 29.0 dB, but with a pole near 24 MHz the band edge fell to 6.7 MHz at the
  calibrated code. With every CTIA part at 0.45 of its value to bring the edge back to
  10.0 MHz it reads 25.5 dB, and the TIA's loop, whose feedback factor above the band rises
  about fivefold, would need compensating again. Not kept.
- **The twin-T frequency moved**, all three twin-T resistors scaled by 0.45, 0.6 and 0.8
  (24.0, 23.8 and 23.4 dB) and by 1.25 and 1.5 (22.5 and 22.2 dB); a 1.5 times larger Cfb read
  22.5 dB, its larger load slowing rejamp. At most 1 dB, so not kept.

The best figure of the three is 27.5 dB, with Chf doubled. The plan's remaining lever, rejamp's
gain at 50 MHz, is estimated at 2.9 dB for about 2 mW, which would take the filter from 9.9 to
about 11.9 mW at tt and still leave it near 26 dB; it was not run.

Drawn rejection amplifier
-------------------------

- **Generated devices drawn into the wrong cell.** Magic names a generated device cell by a
  short hash of its parameters, and a device whose hash collides is drawn into the cell
  already made (w 2 nf 1 and w 6 nf 2 overlapped). ``layout/rejamp.tcl`` predicts each cell
  name, steers a collision off with a parameter that no generator reads, and checks the name
  that it gets.
- **DRC passed on empty devices.** Two procedures of the script took the names of Magic
  commands, so every device cell came out empty. DRC passed, and only LVS saw no devices. The
  procedures were renamed, and the script now stops when a generator draws nothing.
- **Magic exits 0 after a script error.** The script body runs under a catch that exits 1,
  and ``make layout`` removes the GDS on any failure, so signoff never judges a stale
  drawing. A 31 um capacitor unit made ``make layout`` stop with no GDS.
- **Short resistor bars.** Tcl integer division drew Rhold as 20 bars of 9 um, 180 um in all,
  where the schematic has 190 um. The bar length is now divided in floating point.
- **Resistors without EXTBlock.** Magic writes rppd without EXTBlock (111/0), so the kit's LVS
  saw no resistor. The script adds the blocks to the written GDS, as wide as the salicide
  block and 0.61 um past each end of the bar. An EXTBlock as narrow as the implant read as
  W 0.48 um, and bars of 11.875 um broke the enclosure rule at their ends, so Rhold is drawn
  as 20 bars of 9.5 um.
- **Latch-up distance in the output PMOS row.** With 12 tracks in its upper channel, the
  middle of each 20 um output finger lay more than 20 um from both tie strips (LU.a). That
  row now holds only the output fingers, with a second ntap strip above it.
- **Fold nodes too heavy.** Metal2 along every diffusion column gave the fold nodes 160 to
  186 fF. The columns now stay on metal1 up to the top of the fingers, and the nets that must
  stay light take the tracks next to the devices, which brought the folds to 114 to 128 fF.
  The drawn wiring costs about 4 degrees of open-loop phase at the unity-gain crossing.
- **A net with no spine.** With Cslow hung from the new slow_ref diode, ``make layout`` stopped
  at "net slow_ref has no place in the spine order". slow_ref takes the spine beside cm_slow,
  XMslowref joins the middle of the fold row, XRslowref is drawn as ten 9.6 um bars in the
  middle of the resistor row, and the eight Cslow units fill two capacitor rows.
- **Miller units of two sizes.** With the compensation split into 1.2 pF and 0.4 pF, each side's
  two units no longer matched, and the script stopped at "XCcompp2 is no square of 28.56 um".
  Each unit size now has a capacitor row of its own.
- **Gate metal beside a 0.15 um finger.** The hold devices (W 0.15 um, L 5 um) failed M1.b,
  because the generator's gate strip passed 0.145 um from the diffusion contact pads, which are
  wider than the finger. A finger narrower than 0.3 um is drawn without the strip, and its
  diffusion column starts inside the contact pad.
- **A stale GDS after a script error.** A check placed among the net lists, outside the
  script's catch, stopped the script, Magic exited 0 and ``make layout`` kept the previous
  GDS. The GDS is now removed before Magic runs.
- **Cross coupling of the halves.** Each channel stacked its nets as fold_p, fold_n, drive_p,
  drive_n, so fold_n ran beside drive_p along the fold row (6.5 fF against 0.3 fF for the
  mirror pair). The rank lists now read the same backwards with the sides swapped, which
  stacks drive_p, fold_p, fold_n, drive_n.
- **Gate tracks beside the tap strip.** The first gate track lay 0.3 um from the strip's
  metal3, which gave inn 6 fF more than inp in the input pair row. Gate tracks now keep 1.3 um
  from the strip, as the upper tracks do from the next row's.
- **Longer stubs on one side.** In a symmetric stack the n nets lie further from the devices,
  and their longer stubs ran beside the source stubs, which put 17 fF more on outn than on outp
  and 13 fF more on comp_main_n. The two halves of a pair whose tracks do not overlap (the one
  sided output, switch and hold devices) now share a level.
- **Drive spines beside comp_main.** The comp_main spine ran beside drive's for most of the
  cell's height, 17 fF on each drive node. The drive spines keep 1.6 um to their neighbours,
  which took drive from 108 to 95 fF. The unity-gain frequency did not move.
- **MIM units 0.4 um apart.** The Cslow and Csplit units stood 0.4 um apart, six places
  against the 0.6 um that Mn.f asks beside a metal5 line wider than 10 um over a run of more
  than 10 um. Each pair's bottom plates meet in the strap below, so the gap is a notch of one
  polygon, and the kit's KLayout deck reported no error. A capacitor row's pitch is now the
  plate and 0.6 um, which widens the cell by 0.4 um.

Benches
-------

- **Operating points by transient fallback.** The Schmitt trigger of range_driver is
  bistable, so the first Newton pass landed between its branches, gmin and source stepping
  failed, and ngspice took a transient operating point in seven of the eight benches. The
  amplifiers at ss and -20 C also need a start within about 30 mV. ``benches/nodeset.inc``
  gives the range driver its state by range and sets the bias, summing and amplifier nodes
  from fits against vdd, and every ac, noise and loops run now solves in DC.
- **The fallback linearised an unsettled point.** At ss_cold_highrc the transient solution
  left the summing nodes 12 mV above their DC level, because Rdc with Cin and Cx had not
  settled. Solved in DC, rej_cm_pm at ss_cold_highrc fell from 58.6 to 55.7 degrees and at
  ss_cold_lowrc from 51.6 to 49.9 degrees, both still above 45.

Macromodels
-----------

- **Free compensation elements.** With Cc and Rz fitted along with the rest, the TIA's
  two-port matched within 3 to 4 % from 20 to 100 MHz, but with Cc at 66 pF and gm1 at
  231 mS. The ports see the first-stage node only through ratios, so its scale hardly shows.
  Cc and Rz now keep their drawn values, and the fit moves the other elements.
- **Two-port off by 5 to 7 %.** With Cc and Rz fixed, a plain Miller structure stayed 5 to
  7 % off Y21 and Y22 in the band, and the 50 MHz transimpedance 0.66 dB off at tt. A direct
  capacitance Cf from each first-stage node to its output (the output devices' gate-drain
  capacitance and, in rejamp, the path through Csplit) brought the fit within 1 to 4 % and
  the error to 0.14 dB.
- **A stale compiled model.** After Cf was added to the Verilog-A source, the compiled files
  in ``build/model`` were older than their sources. ngspice only warned "unrecognized
  parameter (cf) - ignored" and ran the filter without Cf, and the error read 4.2 dB.
  ``make model`` rebuilds each file from its source, and the model bench fails on that
  warning.
- **Node sets on missing nodes.** ngspice stops at a ``.nodeset`` on a node that the
  macromodels do not have, so the model's decks leave out the amplifiers' lines of
  ``benches/nodeset.inc``.
- **Hold capacitors of 1 uF.** In the stage-current runs ngspice stopped at its first time
  step ("timestep too small" on the output ammeter) with 1 uF on the held nodes. 10 nF holds
  them within tens of millivolts over the 40 ns of each step.
- **Elements are effective values.** The fitted elements move between corners more than
  any device does (rejamp's C1 is 4.4 pF at tt and 0.8 pF at ss_hot_lowrc, with Cf taking up
  the difference). Only the two-port is fitted, so the model is refitted at every corner and
  never carried over from tt.
- **The model clipped where the transistors did not.** With each stage limit reached
  through tanh and the first-stage limits taken as measured, the macromodel's input
  impedance under a 5 mA, 50 MHz blocker at tt read 11.5 Ohm against 8.7 Ohm on the
  transistors. tanh gives up 8 % of the current at half the limit, and the fitted gm1 is
  about twice the drawn stage's, so the model's first stage carried more current than the
  transistors' for the same input. The stage currents now bend into their limits over about
  the last tenth, and the first-stage limits are scaled by the fitted over the drawn gm1, so
  that both run out at the same input swing. The model then reads 10.4 Ohm.
- **The macromodels could not clip.** Neither model used its supply pins, and the output
  limits came from runs with the outputs held. In the review's case (third review, finding
  5) a 5 mA blocker at 20 MHz, which asks for 1.48 V of differential swing, left the model's
  1 MHz gain at 60.018 dBOhm where the transistors compress to 59.90. Each output now fades into a smooth rail limit fitted from
  a swing run, and the common-mode hold runs through the limited output stage.
- **The swing decks called a probe cell that was never composed.** They named the probed
  amplifier, which only the limit decks build, and ngspice stopped on an unknown subcircuit.
  The swing decks call the plain amplifier, so the same deck also runs on the macromodel.
- **rejamp's first-stage node wound up.** With an output on a rail, the model's first-stage
  node ran towards isrc1 / g1, about 10 V, and recovered hundreds of nanoseconds after the
  transistors, so the swing error read 802 mV. Each first-stage node now stops at three times
  the swing that turns the output stage fully on, which brought the error to about 90 mV and
  the input impedance under a 5 mA, 50 MHz blocker from 10.39 Ohm to within 2 % of the
  transistors'.
- **The rail limit moved the small-signal check.** At VCM the smooth limit trims gm2 by about
  0.2 %, which failed the test that holds the compiled model's two-port to its element
  equations. That test now sets a sharp limit, and the clip tests weaken the common-mode
  hold, since it now shares the output stage's limit.
- **The swing fit refuses the fast, hot, low-supply crossing.** At ff, 85 C and 1.08 V the
  TIA's output still moves at about 10.6 V/us late in the fit window, against the 10 V/us that
  the fit takes as settled, so the model bench stops there. The crossing is not a model
  corner and is listed in ``signoff/pending``.

