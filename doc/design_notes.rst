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

Filter
------

- **TIA common-mode loop unstable in the filter (-2 degrees at tt).** Chf was fully
  differential, so the input common-mode node carried only Cfb, and the output common mode
  reached the inputs through CTIA with a feedback factor near 0.4. Through the tail that
  path opposes the CMFB. Half of Chf now goes to ground (125 pF across plus 250 pF from each
  side), which keeps the differential load and gives the common-mode loop 66 degrees.
