Ardvane datasheet
=================

Ardvane is a fully differential transimpedance low-pass filter for the baseband of a
direct-conversion receiver, on IHP SG13G2 at 1.2 V. A passive mixer drives its virtual ground
with current, and it returns 1 kOhm (60 dBOhm) of differential transimpedance with a band edge
of 10 MHz, 20 MHz with ``range_wide`` high, or 2.5 MHz with ``range_lo`` high.

Beside an active-RC TIA (a two-stage Miller op-amp with RTIA and CTIA) sits a rejection path:
a capacitor Cfb from the virtual ground to the output of a second amplifier, rejamp, whose gain
a twin-T network shapes. In band Cfb looks small. Just above the band the twin-T lifts the
gain, Cfb is multiplied many times, and blocker current flows into it instead of into the TIA.
The filter gives at least 22 dB of rejection at 50 MHz and keeps its input impedance below
11 Ohm from 40 to 200 MHz at every corner. The technique follows "Design of a 10 MHz
Transimpedance Low-Pass Filter with Sharp Roll-Off for a Direct Conversion Wireless
Receiver" (Texas A&M University, 2009), chapter III.

Block diagram
-------------

One side is drawn; the other mirrors it. Values in parentheses are the low-range banks. Both
CTIA values are nominal, at trim code 6; each part runs from 0.79 to 1.27 of it.

::

                        RTIA 506 Ohm
               +-----------/\/\/\-----------------+
               | CTIA 21.85 [+21.85] (+110) pF Rz |
               +------||------------------/\/\----+
               |                                  |
    inp o--+---+------| tia_opamp |---------------+------o outn
           |          |  + CMFB   |
          Chf  125 pF across, 200 [+200] pF to ground a side
           |
           +--/\/\---||----+---| rejamp          |---+
           |  Rin   Cin    |   | folded cascode  |   |
           |  100 4 [+4] pF|   | class-AB output |   |
           |               |   | DDA CMFB        |   |
           |               +-||--[ twin-T ]------+---+
           |               | Cx 0.65 [+0.65] pF  250 Ohm, 2.25 [+2.25] pF
           |               +------/\/\ Rdc 0.2 MOhm ---+
           |                                           |
           +-----------/\/\--------||------------------+
                       Rfb 3 Ohm   Cfb 25 [+25] pF (+150 pF)

    bias: iref 10 uA in, VCM = 0.463 vdd, first stages halved in the low range
    range_driver: range_lo and range_wide in, sel and sel_b to the low banks and to bias,
                  a buffer to each group of main banks, wide to both amplifiers;
                  trim0 to trim3 in, one switch drive for each CTIA trim unit

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - inp, inn
     - input
     - VCM
     - differential signal current at the virtual ground
   * - outp, outn
     - output
     - VCM, 0.2 V peak a side for a 0.4 mA step
     - differential output voltage
   * - iref
     - input
     - 10 uA into the pin
     - reference current from the receiver's bandgap
   * - range_lo
     - input
     - 0 or vdd, static
     - high selects the 2.5 MHz range
   * - range_wide
     - input
     - 0 or vdd, static
     - high selects the 20 MHz range, unless range_lo is high
   * - trim0 to trim3
     - input
     - 0 or vdd, static
     - CTIA trim code from the receiver's RC calibration, trim3 the largest step
   * - vdd
     - supply
     - 1.08 to 1.32 V
     -
   * - vss
     - ground
     - 0 V
     - also the substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - reference
     - 10 uA into iref
   * - source
     - 2 kOhm in parallel with 2 pF, differential
   * - load
     - 10 kOhm in parallel with 2 pF on each output
   * - process corners
     - tt, ss and ff of the kit's MOS, with low and high passives

Every row is run at seven corners: the five of the specification (tt; ss_cold_lowrc and
ss_hot_lowrc at ss, 1.08 V, -20 C and 85 C, low passives; ss_hot_highrc at ss, 1.08 V, 85 C,
high passives; ff_cold_lowrc at ff, 1.32 V, -20 C, low passives) and two of our own,
ss_cold_highrc (ss, 1.08 V, -20 C, high passives) and ff_cold_highrc (ff, 1.32 V, -20 C, high
passives), which give the slowest start-up and the lowest band edge.

Performance
-----------

The table below holds every row at every corner. Rows run with the drawn rejamp core
extracted from its layout (capacitance only) and tia_opamp, bias and range_driver from their
schematics; the model rows come from the macromodel filter. The figures come from the
clean-clone run of ``.ci/run`` at commit 1a13a93 (``signoff run signoff/ardvane.toml``, which
ended in SIGNOFF OPEN because the rows of the 20 MHz range, not built yet, stand in
``signoff/pending``), and ``scripts/datasheet_table.py`` writes the table from its
``values.csv``. Every bench runs with the trim code that its own calibration picks.

.. include:: datasheet_rows.rst

Both stretch rows are printed by signoff and gate nothing. The compression row is met on a
model that now clips at its rails. The rejection of the macromodel filter at 50 MHz, 22.7 to
25.8 dB, is below the stretch 28 dB at every corner, and so is the transistor filter's (the
rejection_50mhz row, 22.6 to 25.7 dB), so reaching it would need a change to the rejection
path itself.

Band-edge trim
--------------

Every R of the filter is rppd and every C is MIM, so the band edge follows the kit's RC spread,
which fills the specification's window. CTIA is therefore trimmed. Each CTIA part (the 10 MHz
part and the low-range bank) is a fixed 0.79 of its nominal value and four binary units of
0.032 of it, so CTIA runs from 0.79 to 1.27 of nominal in steps of 3.2 % as the code on
trim0 to trim3 runs from 0 to 15. The 10 MHz part's units follow their bits in both ranges,
and a low-bank unit is on only while its bit and range_lo are both high. Nominal values are
43.7 pF and 110 pF a side.

The code comes from the receiver's RC calibration, which measures the time constant tau of a
replica, one rppd of RTIA's geometry and one cap_cmim of CTIA's size, and writes

   code = round(centre + slope ln(22.13 ns / tau)), held within 0 to 15,

with the centre and slope of the selected range. Every bench emulates that calibration with
such a replica in its deck (``benches/calibration.inc``): a one-point AC run at 7.2 MHz reads
tau at the bench's own corner and mismatch sample, the code is set, and then the bench runs
its own analysis and prints ``trim_code``.

The band edge moves 1.0 to 1.6 times as fast as CTIA, so the map is fitted rather than taken
from RC alone. The trim bench runs every code in both ranges at each corner, and
``scripts/trim_map.py`` fits the map by least squares to the code, between steps, that would
put each corner on the geometric centre of its window. The map below comes from
``signoff sim signoff/ardvane.toml trim`` at the seven corners at commit 4dd3cc8, and the
step is the mean over codes 0 to 15 at each corner of the same run.

.. list-table::
   :header-rows: 1

   * - range
     - target
     - centre
     - slope
     - band edge per code step
   * - 10 MHz
     - 10.20 MHz
     - 6.34
     - 27.3
     - 2.9 to 4.6 %
   * - 2.5 MHz
     - 2.569 MHz
     - 7.25
     - 25.2
     - 4.0 to 4.6 %

The band edge before and after the trim, against the passband gain at 100 kHz. The
untrimmed figures are the filter before the trim (CTIA 43.7 pF and a 147 pF low bank, with
the low-range Miller switch as its Rc), from ``signoff sim signoff/ardvane.toml ac ac_low``
at commit 03de9dd. The trimmed figures come from the clean-clone run named under
Performance.

Replica tau comes from the trim bench, the codes and trimmed edges from benches ac and
ac_low, all of the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - replica tau (ns)
     - 10 MHz untrimmed (MHz)
     - code
     - trimmed (MHz)
     - low untrimmed (MHz)
     - code
     - trimmed (MHz)
   * - tt
     - 22.13
     - 10.16
     - 6
     - 10.42
     - 1.99
     - 7
     - 2.57
   * - ss_cold_lowrc
     - 18.01
     - 12.84
     - 12
     - 10.21
     - 2.49
     - 12
     - 2.60
   * - ss_hot_lowrc
     - 18.18
     - 12.35
     - 12
     - 10.34
     - 2.63
     - 12
     - 2.70
   * - ss_hot_highrc
     - 26.80
     - 8.22
     - 1
     - 9.91
     - 1.68
     - 2
     - 2.71
   * - ff_cold_lowrc
     - 18.01
     - 12.50
     - 12
     - 9.82
     - 2.37
     - 12
     - 2.54
   * - ss_cold_highrc
     - 26.50
     - 8.27
     - 1
     - 10.68
     - 1.62
     - 3
     - 2.53
   * - ff_cold_highrc
     - 26.50
     - 7.98
     - 1
     - 10.58
     - 1.57
     - 3
     - 2.45

Trimmed, the 10 MHz band edge lies within -3.7 to +4.7 % of 10.20 MHz and the low range
within -4.8 to +5.5 % of 2.569 MHz. At ss_hot_highrc the low range misses the aim of 5 %,
because the hot filter wants more CTIA while the replica's rppd reads the heat as more RC.
Under 20 mismatch samples at tt, each with its own replica, the code stays at 6 and the band
edge at 10.29 to 10.48 MHz. At the crossing of ff, 85 C and 1.08 V with typical passives
(outside CI) the codes are 6 and 7 and the band edges 9.92 and 2.58 MHz. Code 0 over code 15
moves the band edge by 1.54 to 1.97 times in the 10 MHz range and 1.81 to 1.96 times in the
low range (rows trim_span and trim_span_low). The seven corners use codes 1 to 12 in the
10 MHz range and 2 to 12 in the low range, which leaves one to three codes of room at the
ends for mismatch and the crossings.

Typical figures
---------------

At tt, with the extracted core, from the same run (trim codes 6 and 7):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - transimpedance at 1 MHz
     - 60.05 dBOhm (59.52 in the low range, where 1 MHz lies inside the roll-off)
   * - bandwidth against the 100 kHz gain
     - 10.42 MHz, low range 2.57 MHz
   * - rejection
     - 24.0 dB at 50 MHz, 33.2 dB at 12.5 MHz in the low range
   * - blocker rejection in the function bench
     - 24.0 dB
   * - largest input impedance, 40 to 200 MHz, source taken out
     - 8.3 Ohm at 59 MHz
   * - 10 MHz product
     - 0.09 uA, with 7.7 mV and 6.4 mV of differential swing at the inputs at 50 and 90 MHz
   * - input noise
     - 165 nA at 27 C, 196 nA at 85 C
   * - largest noise contributors
     - TIA loads 68 nA each, TIA pair 66 nA each, Rin 25 nA each
   * - margins, 10 MHz range
     - TIA 60.0 deg at 17.2 MHz, TIA CM 63.6 deg at 22 MHz, rejamp 58.1 deg at 36 MHz, rejamp CM 70.5 deg at 9.8 MHz
   * - margins, low range
     - TIA 62.0 deg, TIA CM 83.2 deg, rejamp 91.2 deg, rejamp CM 58.0 deg
   * - unity-gain frequency into the real network
     - tia_opamp 242 MHz (99 MHz low range), rejamp 204 MHz (91 MHz low range)
   * - step settling to 1 %
     - 56 ns (283 ns in the low range), 0.52 % overshoot
   * - start-up
     - 2.60 us (1 us ramp), settled at the end of a 100 us ramp, 4.3 us after a late iref
   * - power
     - 9.87 mW: tia_opamp 5.09, rejamp 4.64, bias and range driver 0.14
   * - output common mode
     - 0.573 V against VCM 0.556 V; rejamp inputs 0.547 V, outputs 0.546 V

Branch admittances per side at tt (conductance + j susceptance, mS), from bench ac:

.. list-table::
   :header-rows: 1

   * - branch
     - 40 MHz
     - 50 MHz
     - 90 MHz
     - 200 MHz
   * - TIA
     - 104 - j48
     - 99 - j49
     - 78 - j51
     - 47 - j41
   * - Chf
     - 1.1 + j164
     - 1.3 + j204
     - 3.4 + j368
     - 17 + j817
   * - rejection path
     - 208 + j24
     - 136 - j46
     - 62 - j41
     - 35 - j24

Power and area
--------------

At tt the filter takes 9.87 mW from 1.2 V: tia_opamp 5.09 mW, rejamp 4.64 mW, bias and range
driver 0.14 mW (bench startup, after the supply has settled).

Only rejamp is drawn. Its core measures 236.2 um by 245.6 um (58,000 um2), with DRC clean and
LVS matched in ``signoff run signoff/rejamp.toml`` at commit dc9d2ac. The rest of the filter
is not drawn. Its MIM plate area alone adds up to 1.36 mm2 from the netlists (1.33 mm2 at the
top level, of which the 400 pF shunts to ground take 0.53 mm2, the low-range banks with their
trim units 0.54 mm2 and the 10 MHz trim units 0.03 mm2), so the drawn filter will take more
than that.

.. image:: rejamp_layout.png
   :alt: rejamp drawn core

Curves
------

Every curve below is drawn by ``scripts/plots.py`` from the run folders of the same run
(``make plots RUNS=...``), and the blocker curves from the sweep files named under Blocker
sweeps.

.. image:: response.png
   :alt: transimpedance and input impedance against frequency

Below the 40 to 200 MHz band of the input-impedance row, the input impedance (source taken
out) peaks near the band edge of each range: 17.6 Ohm at 12 MHz at tt and 19.6 Ohm at
11 MHz at ss_cold_highrc in the 10 MHz range, and 17.8 Ohm at 3.8 MHz at tt and 25.7 Ohm at
3.0 MHz at ss_hot_highrc in the low range.

.. image:: noise.png
   :alt: input-referred noise density

.. image:: step.png
   :alt: 0.4 mA step

.. image:: startup.png
   :alt: start-up

.. image:: blocker.png
   :alt: blocker sweeps on the model beside the transistor point

Macromodel
----------

``models/tia_opamp.va`` and ``models/rejamp.va`` model each amplifier as a two-stage Miller
structure built from its elements: first-stage transconductance gm1 with the conductance g1
and capacitance c1 of its output node, the Miller capacitor cc with its zero resistor rz, a
direct capacitance cf from the first-stage node to the output, the second-stage
transconductance gm2 with the output's g2 and c2, and the input capacitance cin. The output
common mode is held at VCM through the output stage, each stage's current bends into separate
source and sink limits, and each output fades into a smooth limit at its own rail, so the
models clip. ``make model`` compiles both with OpenVAF into ``build/model``.

The bench model fits them at each corner. It runs each amplifier alone in its feedback network
with its real load, first driving the inputs and then the outputs, and takes the differential
two-port from the pin currents. cc and rz keep their drawn values, and the other elements are
fitted to Y21 and Y22 from 100 kHz to 500 MHz, with the band from 20 to 100 MHz weighted
three times over the rest. A second run holds the first-stage nodes and the outputs on
capacitors and overdrives each stage both ways, which gives the source and sink limits, and a
swing run drives each output onto both rails and draws it away again, which gives the rail
limits. The filter is then run with both macromodels in place and everything else as it is,
beside the transistor filter at the same corner.

The model agrees with the transistors on the 50 MHz transimpedance within 0.24 dB at every
corner, against the 1.5 dB of the model_agreement row. The two-port error is the largest
relative error of Y21 or Y22 from 20 to 100 MHz. The planted fault
``tests/faults/tia_model_whole_input.patch``, which drives the TIA model's first stage from
the whole differential input instead of its half, moves the error to 3.4 to 5.1 dB over the
seven corners in the same run, so that row catches it. Figures from the same run, written by
``scripts/datasheet_table.py``:

.. include:: datasheet_model.rst

The elements are effective values of the two-port, not device values. The fitted gm1 is about
twice the drawn stage's (gm1_drawn, from a 20 mV step), because cf carries part of the forward
path, and the first-stage limits are scaled by the same ratio so that the model's first stage
runs out at the same input swing as the transistors'. The second-stage limits are the output
currents with the first-stage node moved by 0.3 vdd each way.

Each output's rail limit splits the output stage's current into a push and a pull part, and
scales each part by the share of its current that the output device can give with the room
left to its own rail, x / (1 + x^4)^(1/4) with x = (room - headroom) / soft. The share grows
linearly near the rail, as a device in triode does, reaches the full current well away from
it, and turns negative past the rail, so the device then holds the output back. Each
first-stage node stops at three times the swing that turns the output stage fully on.
Unbounded, it would wind up to isrc1 / g1, about 10 V in rejamp, while an output sits on a
rail, and recover far later than the transistors.

The swing runs (``benches/tia_swing.sp`` and ``benches/rejamp_swing.sp``) overdrive the
inputs both ways, so that one output sits on each rail, and a current ramp of up to 8 mA then
draws each output away from its rail. The device's share is the pin current plus g2 times the
output's distance from VCM, over the stage's source or sink limit. The room is then a straight
line in the inverse of the share function, with soft as its slope and headroom as its
intercept. Each output is fitted on its own and the two are averaged. The fit fails when an
output still slews, covers less than a tenth of its device's current, or leaves a residual
above 10 mV. The swing error in the first table is the largest difference of either output
between the transistors' swing run and the model's over the fit windows. In rejamp it comes
from the output rising onto vdd with Cfb as its load, which the model brings there later than
the transistors do.

Blocker sweeps
--------------

``make sweeps`` runs the macromodel filter at tt and ss_hot_lowrc with a 100 uA tone at
1 MHz and a blocker, stepping the blocker level from 0.5 to 10 mA at 50 MHz and its
frequency from 20 to 200 MHz at 5 mA. ``make blocker-transistors`` runs the 5 mA case at 20
and 50 MHz on the transistors at tt, beside the model at the same points. Each reads the
1 MHz gain and the input impedance at the blocker frequency, the differential input voltage
over the blocker current. That impedance keeps the source in parallel, which moves it by
under 1 % from 20 to 200 MHz. The results are in ``blocker_sweep_tt.csv``,
``blocker_sweep_ss_hot_lowrc.csv`` and ``blocker_transistors_tt.csv`` in this folder, each
naming the run and commit that made it (b391d76, whose cells are those of this datasheet's
run).

Every point ran, none failed. At 50 MHz the 1 MHz gain moves by at most 0.006 dB up to
10 mA at either corner (60.055 dBOhm quiet at tt, 59.245 dBOhm at ss_hot_lowrc). At 20 MHz,
in the TIA's own band, the 5 mA blocker asks for more output swing than the rails allow, and
the model now compresses the 1 MHz gain by 0.080 dB at tt and 0.154 dB at ss_hot_lowrc.

.. list-table:: Blocker level at 50 MHz, model
   :header-rows: 1

   * - blocker (mA peak)
     - 0.5
     - 1
     - 2
     - 3
     - 5
     - 7
     - 10
   * - input impedance at tt (Ohm)
     - 7.73
     - 7.73
     - 7.77
     - 7.92
     - 8.37
     - 8.74
     - 9.07
   * - input impedance at ss_hot_lowrc (Ohm)
     - 10.29
     - 10.29
     - 10.34
     - 10.50
     - 10.93
     - 11.19
     - 11.33

.. list-table:: Blocker frequency at 5 mA, model
   :header-rows: 1

   * - blocker (MHz)
     - 20
     - 30
     - 50
     - 70
     - 100
     - 140
     - 200
   * - input impedance at tt (Ohm)
     - 13.57
     - 6.86
     - 8.37
     - 7.84
     - 5.66
     - 3.88
     - 2.58
   * - input impedance at ss_hot_lowrc (Ohm)
     - 14.91
     - 8.54
     - 10.93
     - 9.48
     - 6.40
     - 4.28
     - 2.82

The input impedance stays below 20 Ohm from 40 to 200 MHz at every level, and below 15 Ohm
at 20 and 30 MHz too.

At the 5 mA points at tt the transistors and the model compare as follows:

.. list-table::
   :header-rows: 1

   * - figure
     - transistors
     - model
   * - 1 MHz gain, quiet
     - 60.048 dBOhm
     - 60.055 dBOhm
   * - 1 MHz gain under a 20 MHz blocker
     - 59.923 dBOhm
     - 59.975 dBOhm
   * - compression at 20 MHz
     - 0.125 dB
     - 0.080 dB
   * - input impedance at 20 MHz
     - 13.47 Ohm
     - 13.57 Ohm
   * - 1 MHz gain under a 50 MHz blocker
     - 60.049 dBOhm
     - 60.055 dBOhm
   * - compression at 50 MHz
     - -0.001 dB
     - 0.000 dB
   * - input impedance at 50 MHz
     - 8.54 Ohm
     - 8.37 Ohm

The model now clips where the transistors do, and under the 5 mA, 50 MHz blocker its input
impedance comes within 2 % of the transistors', where the model without rail limits and with
unbounded first-stage nodes overstated it by 20 %. At 20 MHz it compresses by about two
thirds of what the transistors show. It has no third-order term in its first stage, since
neither the limit run nor the swing run holds a moderate drive to fit one from, so the
compression stretch row, met at under 0.001 dB at every corner, reads a model that is
somewhat optimistic at 20 MHz.

What was not run
----------------

- Only rejamp is drawn and extracted. tia_opamp, bias, range_driver and the passive network
  are simulated from their schematics, with estimated wire loads.
- Extraction is capacitance only. Magic extracts no resistance of the wiring and no
  inductance.
- Mismatch runs at tt only, with 20 fixed-seed samples, as the rows ask.
- The crossing at ff, 85 C and 1.08 V with typical passives ran every bench once outside CI,
  on the extracted core, at commit 1a13a93, and met every row that ran (README, Crossings).
  The startup bench stopped at its 50 mV common-mode check (the TIA outputs end 58 mV above
  VCM), and the model bench's rail-limit fit found the TIA's output still slewing. It is not
  a CI corner, and both items are listed in ``signoff/pending``.
- The trim is emulated in each bench by a replica and the fitted map. No calibration engine
  is part of the IP, and the replica's reference clock and counter are not modelled: the
  bench reads tau from an ideal one-point AC run.
- Antenna and density checks of the drawn core were not run.
- Noise comes from .noise only. The blocker and tone runs are noiseless transients.
- The macromodels are fitted in the 10 MHz range only. In the low range they keep the
  10 MHz range's elements, and no model figure is given there.
- The blocker sweeps ran on the model at tt and ss_hot_lowrc, and on the transistors only at
  the 5 mA points at 20 and 50 MHz at tt.
- The low range's start-up was not run in CI. The startup bench runs the 10 MHz range only.
