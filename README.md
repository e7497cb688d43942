# Ardvane

Ardvane is a fully differential transimpedance low-pass filter for the baseband of a
direct-conversion receiver, on IHP SG13G2 at 1.2 V. A passive mixer drives its virtual ground
with current, and it returns 1 kOhm (60 dBOhm) of differential transimpedance with a band edge
of 10 MHz, 20 MHz with `range_wide` high, or 2.5 MHz with `range_lo` high.

Beside the usual active-RC TIA (a two-stage Miller op-amp with RTIA and CTIA) sits a rejection
path: a capacitor Cfb from the virtual ground to the output of a second amplifier, whose gain a
twin-T network shapes. In band Cfb looks small. Just above the band the twin-T lifts the gain,
Cfb is multiplied many times, and blocker current flows into it instead of into the TIA. The
technique follows "Design of a 10 MHz Transimpedance Low-Pass Filter with Sharp Roll-Off for a
Direct Conversion Wireless Receiver" (Texas A&M University, 2009), chapter III.

## Block diagram

One side is drawn; the other mirrors it.

```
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
```

Each capacitor that sets a time constant is a wide part, always in, and a main bank in
brackets, which the 10 MHz and 2.5 MHz ranges switch in; the 20 MHz range runs on the wide
parts alone, and Chf's part across stays whole in every range. Values in parentheses are the
low-range banks. Cin, Cx and the twin-T capacitors have low banks too. Banks are switched by
NMOS switches at each unit's quiet end. In the 20 MHz range both amplifiers also drop part of
their Miller capacitance behind transmission gates. The CTIA values are nominal: each CTIA
part (wide part, main bank, low bank) is a fixed 0.79 of it and four binary trim units of
0.032, set by trim0 to trim3.

| range_lo | range_wide | band edge | main banks | low banks | first stages |
| --- | --- | --- | --- | --- | --- |
| 0 | 0 | 10 MHz | on | off | full |
| 0 | 1 | 20 MHz | off | off | full |
| 1 | 0 or 1 | 2.5 MHz | on | on | half |

## Results

Every row of the 10 MHz and 2.5 MHz ranges is met at the seven corners of
`signoff/ardvane.toml` (the five locked ones, ss_cold_highrc and ff_cold_highrc) with the
drawn rejamp core extracted from its layout and the CTIA trim set by the emulated
calibration; tia_opamp, bias and range_driver are simulated from their schematics. The rows
of the 20 MHz range, which is not built yet, stand in `signoff/pending`, so `signoff run
signoff/ardvane.toml` ends in SIGNOFF OPEN, and only SIGNOFF PASS is a sign-off.
`signoff run signoff/rejamp.toml` ends in SIGNOFF PASS. The model rows come from the
macromodel filter. The figures come from `signoff run` in the clean-clone run of `.ci/run`
(`make test`) at commit 1a13a93.

| row | limit | worst | where | over the corners | status |
| --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz | 59 to 61 dBOhm | 59.16 | ff_cold_lowrc | 59.16 to 60.90 | met |
| bandwidth, 10 MHz range | 8 to 13 MHz | 9.82 | ff_cold_lowrc | 9.82 to 10.68 | met |
| bandwidth, 20 mismatch samples | 8 to 13 MHz | 10.29 | tt | 10.29 to 10.48 | met |
| bandwidth, low range | 2 to 3.3 MHz | 2.45 | ff_cold_highrc | 2.45 to 2.71 | met |
| rejection at 50 MHz | at least 20 dB | 22.6 | ss_hot_lowrc | 22.6 to 25.7 | met |
| rejection at 50 MHz, 20 mismatch samples | at least 20 dB | 23.6 | tt | 23.6 to 24.3 | met |
| rejection at 12.5 MHz, low range | at least 20 dB | 23.0 | ff_cold_lowrc | 23.0 to 33.2 | met |
| input impedance, 40 to 200 MHz, source taken out | at most 20 Ohm | 10.6 | ss_hot_lowrc | 6.8 to 10.6 | met |
| 10 MHz product of 1 mA tones at 50 and 90 MHz | at most 2 uA | 0.24 | ss_cold_lowrc | 0.07 to 0.24 | met |
| input noise, 10 kHz to 10 MHz, 27 C | at most 250 nA | 165 | tt | | met |
| input noise, 10 kHz to 10 MHz, 85 C | at most 300 nA | 196 | tt at 85 C | | met |
| power | at most 12 mW | 9.87 | tt | | met |
| 1 MHz tone gain beside a 1 mA 50 MHz blocker | 59 to 61 dBOhm | 60.05 | tt | | met |
| the same, every corner | 59 to 61 dBOhm | 59.16 | ff_cold_lowrc | 59.16 to 60.90 | met |
| TIA differential margin | at least 45 deg | 56.3 | ss_hot_highrc | 56.3 to 62.5 | met |
| TIA common-mode margin | at least 45 deg | 47.0 | ss_hot_lowrc | 47.0 to 69.3 | met |
| rejamp differential margin | at least 45 deg | 55.3 | ss_hot_highrc | 55.3 to 60.1 | met |
| rejamp common-mode margin | at least 45 deg | 60.5 | ss_cold_lowrc | 60.5 to 73.9 | met |
| worst low-range margin | at least 45 deg | 52.2 | ss_cold_lowrc | 52.2 to 60.0 | met |
| step settling to 1 % | at most 250 ns | 110 | ss_hot_highrc | 54 to 110 | met |
| start-up | at most 5 us | 3.22 | ff_cold_highrc | 2.19 to 3.22 | met |
| rejamp rail-to-rail swings, 1 us ramp, 100 us ramp, late iref (own rows) | 0 | 0, 0, 0 | every corner | | met |
| trim span, code 0 over code 15, 10 MHz range (own row) | 1.4 to 2.5 | 1.54 | ss_hot_lowrc | 1.54 to 1.97 | met |
| trim span, low range (own row) | 1.6 to 3 | 1.81 | ss_hot_lowrc | 1.81 to 1.96 | met |
| model against transistors, 50 MHz transimpedance | at most 1.5 dB | 0.24 (model) | ff_cold_lowrc | 0.03 to 0.24 | met |
| rejection at 50 MHz on the model (stretch) | at least 28 dB | 22.7 (model) | ss_hot_lowrc | 22.7 to 25.8 | not met |
| compression under a 5 mA 50 MHz blocker on the model (stretch) | at most 1 dB | 0.0002 (model) | ff_cold_lowrc | -0.0008 to 0.0002 | met |
| every row of the 20 MHz range | | | | | pending, not built |

The stretch rejection of 28 dB at 50 MHz is not met: the model reads 22.7 to 25.8 dB over the
corners, as the transistors do (22.6 to 25.7 dB), so it would take a change to the rejection
path. The compression row reads a model that now clips at its rails: under a 5 mA, 50 MHz
blocker its 1 MHz gain moves by under 0.001 dB, as the transistors' does (datasheet, Blocker
sweeps). The thinnest margins are the 1 MHz transimpedance (59.16 and 60.90 dBOhm against 59
and 61), which follows RTIA's spread, and the TIA common-mode margin at ss_hot_lowrc.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds every row at every corner with
the source of each figure, the trim and its code map, the typical figures, the macromodel
and its agreement, the blocker sweeps, the main curves, power and area, and what was not run.

### Band-edge trim

Every R of the filter is rppd and every C is MIM, so untrimmed the band edge follows the
kit's RC spread, which fills the specification's window: 7.98 to 12.84 MHz in the 10 MHz
range and 1.57 to 2.63 MHz in the low range, against the passband gain at 100 kHz. CTIA in
each range is therefore a fixed 0.79 of its nominal value and four binary units of 0.032, set
by trim0 to trim3. Every bench emulates the receiver's RC calibration
(`benches/calibration.inc`): it reads the time constant tau of a replica RTIA and CTIA unit at
its own corner and mismatch sample, sets

    code = round(centre + slope ln(22.13 ns / tau)), held within 0 to 15,

and prints it as `trim_code`. The map is fitted by `scripts/trim_map.py` from the trim bench,
which sweeps every code in both ranges: centre 6.34 and slope 27.3 in the 10 MHz range,
7.25 and 25.2 in the low range. The band edge before and after the trim, from the same
run (untrimmed: the filter before the trim, `signoff sim signoff/ardvane.toml ac ac_low` at
commit 03de9dd):

| corner | replica tau (ns) | 10 MHz untrimmed (MHz) | code | trimmed (MHz) | low untrimmed (MHz) | code | trimmed (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 22.13 | 10.16 | 6 | 10.42 | 1.99 | 7 | 2.57 |
| ss_cold_lowrc | 18.01 | 12.84 | 12 | 10.21 | 2.49 | 12 | 2.60 |
| ss_hot_lowrc | 18.18 | 12.35 | 12 | 10.34 | 2.63 | 12 | 2.70 |
| ss_hot_highrc | 26.80 | 8.22 | 1 | 9.91 | 1.68 | 2 | 2.71 |
| ff_cold_lowrc | 18.01 | 12.50 | 12 | 9.82 | 2.37 | 12 | 2.54 |
| ss_cold_highrc | 26.50 | 8.27 | 1 | 10.68 | 1.62 | 3 | 2.53 |
| ff_cold_highrc | 26.50 | 7.98 | 1 | 10.58 | 1.57 | 3 | 2.45 |

Trimmed, the 10 MHz band edge lies within -3.7 to +4.7 % of the window's centre (10.20 MHz)
and the low range within -4.8 to +5.5 % of 2.569 MHz. The low range misses the aim of 5 % at
ss_hot_highrc (+5.5 %) because the hot filter wants more CTIA while the replica's rppd reads
the heat as more RC (design notes, Band-edge trim). Under 20 mismatch samples at tt, each
with its own replica, the code stays at 6 and the band edge at 10.29 to 10.48 MHz.

### Start-up

The first cut started through a common-mode limit cycle of the rejamp, whose outputs swung
rail to rail together after the supply was up. The cycle is gone (design notes, Rejection
amplifier). Start-up time and rejamp swings on the 1 us ramp, 100 us ramp and with iref
3 us late:

| corner | first cut, schematic | swings | now, extracted core | swings | late iref, now |
| --- | --- | --- | --- | --- | --- |
| tt | 2.91 us | 5, 0, 0 | 2.60 us | 0, 0, 0 | 4.3 us |
| ss_cold_lowrc | 3.37 us | 9, 0, 0 | 2.48 us | 0, 0, 0 | 1.1 us |
| ss_hot_lowrc | 2.45 us | 5, 0, 9 | 2.19 us | 0, 0, 0 | 2.5 us |
| ss_hot_highrc | 3.37 us | 7, 0, 1 | 2.87 us | 0, 0, 0 | 2.8 us |
| ff_cold_lowrc | 2.49 us | 2, 0, 0 | 2.33 us | 0, 0, 0 | 5.1 us |
| ss_cold_highrc | 4.93 us | 13, 0, 0 | 3.22 us | 0, 0, 0 | 1.0 us |
| ff_cold_highrc | | | 3.22 us | 0, 0, 0 | 6.7 us |

The first-cut column is `signoff sim signoff/ardvane.toml startup` on the first cut, with
the swing count added afterwards; ff_cold_highrc was not a corner then. On the 100 us ramp the
first cut cycled while vdd passed 0.8 to 0.96 V, below the supply range, so its count after
the ramp reads 0. The rejamp outputs still make one swing below 0.83 V on that ramp at
ss_cold_highrc, which the count does not see because it starts once vdd is final.

In the 20 MHz range the rejamp outputs swung rail to rail after the 1 us ramp and after a late
reference, because the slow common-mode path ended the ramp far above its working current
(design notes, 20 MHz range). The slow path's capacitor now hangs from a diode copy of its
source. Swings on the 1 us ramp and with iref 3 us late, and the rejamp outputs' lowest and
highest level after vdd is final, as a fraction of vdd, from the startup deck run with
`wide_level=1` and a 10 us late-reference run (`signoff sim --schematic`, outside CI):

| corner | swings before | swings now | 1 us ramp, now | late iref, now |
| --- | --- | --- | --- | --- |
| tt | 0, 0 | 0, 0 | 0.34 to 0.45 | 0.00 to 0.61 |
| ss_cold_lowrc | 1, 2 | 0, 0 | 0.26 to 0.59 | 0.27 to 1.00 |
| ss_hot_lowrc | 0, 0 | 0, 0 | 0.36 to 0.46 | 0.00 to 0.58 |
| ss_hot_highrc | 0, 0 | 0, 0 | 0.35 to 0.46 | 0.00 to 0.62 |
| ff_cold_lowrc | 0, 3 | 0, 0 | 0.34 to 0.44 | 0.00 to 0.71 |
| ss_cold_highrc | 1, 2 | 0, 0 | 0.37 to 0.52 | 0.35 to 1.00 |
| ff_cold_highrc | 0, 0 | 0, 0 | 0.31 to 0.44 | 0.00 to 0.66 |

Before a late reference the outputs sit at vss, or near 0.8 of vdd when cold, so the late run
reaches one rail by itself. The 100 us ramp in the 20 MHz range shows no swing after the ramp
at any corner, before or after the change. Below the supply range it still does: the outputs
cross between the rails 25 times at ss_cold_lowrc and 15 times at ss_cold_highrc while vdd
passes 0.62 to 0.90 V, and once or twice at the other corners, which the count does not see.

### Crossings

Two crossings of the specification's ranges are covered by no locked corner. Fast
transistors at -20 C and 1.32 V with high passives give the lowest untrimmed 10 MHz band edge
of the fast corners, so that crossing is kept as the corner ff_cold_highrc and runs in CI.
Fast transistors at 85 C and 1.08 V with typical passives ran every bench once outside CI, on
the extracted core, with `signoff sim` and a scratch configuration that adds that corner, at
commit 1a13a93:

| figure | value |
| --- | --- |
| trim codes, 10 MHz and low range | 6 and 7 |
| transimpedance, bandwidth, low-range bandwidth | 60.09 dBOhm, 9.92 MHz (9.76 to 9.95 over 20 mismatch samples), 2.58 MHz |
| rejection at 50 MHz, low range at 12.5 MHz | 24.0 dB, 28.6 dB |
| input impedance, 10 MHz product, noise | 9.1 Ohm, 0.15 uA, 192 nA |
| margins (TIA, TIA CM, rejamp, rejamp CM, low range) | 62.5, 57.5, 62.6, 81.0, 61.6 deg |
| step settling | 89 ns |
| trim span, 10 MHz and low range | 1.70 and 1.89 |

Every row that ran is met. The startup bench stops at its own check that every amplifier
node ends within 50 mV of VCM: the TIA outputs end at 0.558 V against 0.500 V. That is the
cost of the 20 kOhm CMFB degeneration that holds the TIA common-mode margin under the trim
(design notes, TIA op-amp); with 16 kOhm the same run at commit b9d1bf4 ended 47 mV high
and started in 2.88 us with no rejamp swings and 9.31 mW. The model bench did not complete
there either. Its rail-limit fit stops, because in the TIA's swing run outn still moves
faster than the 10 V/us that the fit takes as settled (about 10.6 V/us late in the window).
Neither corner runs in CI, and both items stand in `signoff/pending`.

### Drawn core

rejamp is drawn by `layout/rejamp.tcl` from the kit's Magic generators and built by
`make layout` into `build/layout/rejamp.gds`. The script reads each device's size and finger
count from `cells/rejamp.sp` and places it in rows with the matching of the plan (a
common-centroid input pair with dummies, interdigitated tails, sinks and CMFB pairs, top,
cascode and common-mode source fingers reflected about the centre line with their own device,
output fingers mirrored about it). The odd top fingers and the single-finger branch sources
of the two sides stand together in the middle of the top row, and the compensation switches
sit one side each at the ends of the sink and fold rows. A ptap strip on vss runs along every
NMOS row and an ntap strip on vdd along every PMOS row. Every capacitor is built from equal
MIM units of at most 30 um a side, which `cells/rejamp.sp` writes as repeated instances. The
units of a row stand 0.6 um apart, as Mn.f asks beside a metal5 line wider than 10 um. The
kit's KLayout deck, which signoff runs, reports no Mn.f error for the notch between two plates
joined on one net, so only the script holds this gap. The Miller capacitance of each side is
a 1.2 pF unit and a 0.4 pF unit behind the switch, each drawn in a row of its own.

Each wiring channel stacks its tracks so that the two half circuits meet mirror images of
each other's neighbours, and the two halves of a pair whose tracks do not overlap share one
level. The script stops when a schematic device has no place in a row, and when the n twin
of a mirrored p device differs from its mirror image.

![rejamp layout](doc/rejamp_layout.png)

`signoff run signoff/rejamp.toml` ends in SIGNOFF PASS: DRC has zero errors, LVS matches
(93 devices, 12 ports), and the planted layout fault (the inn replica drawn with its gate on
inp) is caught by LVS. The cell measures 236.2 um by 245.6 um (58,000 um2 in `signoff run
signoff/rejamp.toml` at commit dc9d2ac). The open-loop unity-gain frequency into Cfb and Rfb
(`benches/open_loop.sp`) is:

| corner | tt | ss_cold_lowrc | ss_hot_lowrc | ss_hot_highrc | ff_cold_lowrc |
| --- | --- | --- | --- | --- | --- |
| extracted, MHz (at least 140) | 202.5 | 216.7 | 168.9 | 152.3 | 265.4 |
| schematic, MHz | 210.2 | 225.4 | 175.9 | 158.0 | 275.9 |

The drawing takes 3.6 to 4.0 % off the schematic's figure, and no single net dominates.
Without the wiring capacitance of any one net the figure at ss_hot_highrc rises by at most
1.6 MHz (fold_p or fold_n, then lower, out and drive).

The filter was run once on this drawing at ss_hot_lowrc, the corner of the input-impedance
and rejection rows (`signoff sim signoff/ardvane.toml loops` and `ac --samples 0`, with and
without `--schematic`):

| figure at ss_hot_lowrc | extracted | schematic | limit |
| --- | --- | --- | --- |
| tia_pm, deg | 61.1 | 60.6 | at least 45 |
| tia_cm_pm, deg | 47.7 | 47.7 | at least 45 |
| rej_pm, deg | 58.1 | 57.7 | at least 45 |
| rej_cm_pm, deg | 65.1 | 64.9 | at least 45 |
| pm_low, deg | 54.5 | 54.9 | at least 45 |
| pm_wide, deg | 51.6 | 51.5 | at least 45 |
| tz_1mhz, dBOhm | 59.23 | 59.23 | 59 to 61 |
| bw, MHz | 10.31 | 10.34 | 8 to 13 |
| rejection_50mhz, dB | 22.12 | 22.47 | at least 20 |
| zin, Ohm | 11.21 (53.7 MHz) | 10.89 (55.0 MHz) | at most 20 |

The picture is drawn by `scripts/layout_png.py` from the GDS (`make doc/rejamp_layout.png`,
with KLayout's Python module in `PYTHON_EXE`); it is a generated file.

### CI time

The clean-clone run of `.ci/run` at commit 1a13a93 (empty HOME, CI=true, 8 cores) took
16 min 23 s and 101 CPU minutes: pytest (129 tests) in 5 s, `signoff run
signoff/ardvane.toml` with its spec check in 11.5 min and its two faults in 4.1 min, and
`signoff run signoff/rejamp.toml` in under a minute. The tables above and in the datasheet
give the figures of that run. CPU time of each part in that run, summed over its runs:

| part | runs | CPU minutes |
| --- | --- | --- |
| ac (with 20 mismatch samples) | 27 | 1.4 |
| ac_low | 7 | 0.9 |
| noise | 2 | 0.1 |
| im3 | 7 | 17.8 |
| function | 7 | 15.9 |
| loops | 7 | 6.6 |
| step | 7 | 3.6 |
| startup | 7 | 14.6 |
| trim (every code in both ranges) | 7 | 10.8 |
| model (fits, swing runs, both filters, two blocker transients) | 7 | 14.4 |
| fault in the CTIA bank (ac at seven corners) | 7 | 0.3 |
| fault in the TIA model (model at seven corners) | 7 | 14.2 |
| rejamp: open_loop at five corners | 5 | 0.6 |

The CPU minutes are the times from each run folder's deck (or, for the model bench, its first
file) to its last log. `make layout`, DRC, LVS, extraction and the layout fault of rejamp run
no ngspice and are left out; together they took under half a minute of wall time. Against the
earlier 9 min 45 s, the trim bench, the calibration run at the head of every bench and the
model's swing runs added most of the time. On a 2-core machine the same 101 CPU minutes would
take about 50 minutes of the 120 allowed. In every bench the operating point solves in DC at
every corner, from the node sets in `benches/nodeset.inc`.

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| inp, inn | input | VCM | differential signal current at the virtual ground |
| outp, outn | output | VCM, 0.2 V peak a side for a 0.4 mA step | differential output voltage |
| iref | input | 10 uA into the pin | reference current from the receiver's bandgap |
| range_lo | input | 0 or vdd | high selects the 2.5 MHz range |
| range_wide | input | 0 or vdd | high selects the 20 MHz range, unless range_lo is high |
| trim0 to trim3 | input | 0 or vdd | CTIA trim code from the receiver's RC calibration, trim3 the largest step |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | also the substrate |

## Tools

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| OpenVAF | compiles `models/*.va` for ngspice (`make model`) |
| Magic 8.3 | `layout/rejamp.tcl`, with the kit's device generators |
| KLayout | signoff's DRC and LVS of the drawn core; its Python module draws `doc/rejamp_layout.png` |
| IHP SG13G2 kit under `PDK_ROOT` | device models, Magic generators and KLayout decks |
| Python 3 with NumPy and pytest | measurement code and its tests |
| matplotlib | `scripts/plots.py`, which draws the PNG curves in `doc/`; `.ci/run` installs it for the test that draws one |

## Use

On a fresh clone:

- `make` simulates the filter at the typical corner, one bench at a time, and prints the
  figures and the table of rows.
- `make layout` draws the rejamp core into `build/layout/rejamp.gds`.
- `make model` compiles the two macromodels into `build/model/`.
- `make test` runs the whole check: it builds the layout and the models, because signoff
  builds nothing, then runs the measurement tests (pytest) and `signoff run` on each
  configuration in `signoff/` (`ardvane.toml`, the filter, and `rejamp.toml`, the drawn core).
  `.ci/run` installs what it needs and calls it.
- `make sweeps` and `make blocker-transistors` run the blocker sweeps on the model and the
  5 mA points at 20 and 50 MHz on the transistors, and write their results to `doc/`.
- `make range-switch` runs the range changes under a 1 MHz tone (10 MHz, 20 MHz, low,
  10 MHz, low, 20 MHz, 10 MHz) at tt and ss_cold_highrc, outside CI, and prints each range's
  tone gain and the time the output takes to rejoin its tone after each change.
- `python3 scripts/trim_map.py --runs RUN/spec/trim` fits the CTIA trim's code map of each
  range from the trim bench of a signoff run that holds tt and at least two other corners,
  and prints the trimmed band edge at each corner. The map lives in `benches/calibration.inc`.
- `make plots RUNS=.../spec PLOT_PYTHON=...` draws the datasheet curves from the run folders of
  a whole signoff run, with a Python that has matplotlib.

Stretch figures not met, rows and parts not built yet, open review findings, and finds in
files that the project does not own, are listed in `signoff/pending`. `signoff run` prints a stretch row's figure as a note; `make test` prints
the whole list after the verdicts.

## Layout of the repository

| folder | contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit a cell: ardvane (top), tia_opamp, rejamp, bias, range_driver |
| `layout/` | the Magic script that draws rejamp |
| `models/` | the Verilog-A macromodels of tia_opamp and rejamp |
| `benches/` | plain ngspice decks: ac, ac_low, ac_wide, noise, im3, loops (every range), step, startup, trim (every code in every range), blocker (the function rows and the model's tone runs), open_loop for rejamp alone, and the model bench's two-port, stage-limit and swing decks; noise_wide, im3_wide and function_wide, which include the noise, im3 and blocker decks and set the 20 MHz range; `calibration.inc`, the replica and code map that every filter bench includes |
| `meas/` | Python that turns what the decks write into figures, the model bench with its fit, and the blocker sweeps |
| `scripts/` | the datasheet's curves and table, the trim's code-map fit, and the layout picture |
| `tests/` | tests of the measurement code and the models, and planted faults under `tests/faults/` (the CTIA bank fault, the macromodel fault and the layout fault) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its curves and sweep results, the design review and the design notes |
