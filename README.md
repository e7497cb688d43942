# Ardvane

Ardvane is a fully differential transimpedance low-pass filter for the baseband of a
direct-conversion receiver, on IHP SG13G2 at 1.2 V. A passive mixer drives its virtual ground
with current, and it returns 1 kOhm (60 dBOhm) of differential transimpedance with a band edge
of 10 MHz or, with `range_lo` high, 2.5 MHz.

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
            +-----------/\/\/\-----------+
            | CTIA 43.9 pF (+147 pF)  Rz |
            +------||------------/\/\----+
            |                            |
 inp o--+---+------| tia_opamp |---------+------o outn
        |          |  + CMFB   |
       Chf  125 pF across, 400 pF to ground a side
        |
        +--/\/\---||----+---| rejamp          |---+
        |  Rin   Cin    |   | folded cascode  |   |
        |  100   8 pF   |   | class-AB output |   |
        |               |   | DDA CMFB        |   |
        |               +-||--[ twin-T ]------+---+
        |               | Cx 1.3 pF  250 Ohm, 4.5 pF
        |               +------/\/\ Rdc 0.2 MOhm ---+
        |                                           |
        +-----------/\/\--------||------------------+
                    Rfb 3 Ohm   Cfb 50 pF (+150 pF)

 bias: iref 10 uA in, VCM = 0.463 vdd, first stages halved in the low range
 range_driver: range_lo in, sel and sel_b out to every bank and to bias
```

Values in parentheses are the low-range banks, switched in by NMOS switches at each unit's
quiet end. Cin, Cx and the twin-T capacitors have banks too.

## Results

The rows of the specification, over the six corners of `signoff/ardvane.toml` (the five
locked ones and ss_cold_highrc), from `make test` (its `signoff run`) on a clean clone, on the
schematic:

| row | limit | worst | unit | where | status |
| --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz | 59 to 61 | 59.15 (60.84 highest) | dBOhm | ff_cold_lowrc | met |
| bandwidth, 10 MHz range | 8 to 13 | 12.80 (8.21 lowest) | MHz | ss_cold_lowrc | met |
| bandwidth, 20 mismatch samples | 8 to 13 | 9.87 to 10.31 | MHz | tt | met |
| bandwidth, low range | 2 to 3.3 | 2.20 (3.00 highest) | MHz | ss_cold_highrc | met |
| rejection at 50 MHz | at least 20 | 22.6 | dB | ss_hot_lowrc | met |
| rejection at 50 MHz, 20 mismatch samples | at least 20 | 24.0 | dB | tt | met |
| rejection at 12.5 MHz, low range | at least 20 | 23.4 | dB | ff_cold_lowrc | met |
| input impedance, 40 to 200 MHz | at most 20 | 10.3 | Ohm | ss_hot_lowrc | met |
| 10 MHz product of 1 mA tones at 50 and 90 MHz | at most 2 | 0.28 | uA | ss_cold_lowrc | met |
| input noise, 10 kHz to 10 MHz, 27 C | at most 250 | 167 | nA | tt | met |
| input noise, 10 kHz to 10 MHz, 85 C | at most 300 | 197 | nA | tt at 85 C | met |
| power | at most 12 | 9.70 | mW | tt | met |
| 1 MHz tone gain beside a 1 mA 50 MHz blocker | 59 to 61 | 60.03 | dBOhm | tt | met |
| the same, every corner | 59 to 61 | 59.15 | dBOhm | ff_cold_lowrc | met |
| TIA differential margin | at least 45 | 57.2 | deg | ss_hot_lowrc | met |
| TIA common-mode margin | at least 45 | 47.1 | deg | ss_hot_lowrc | met |
| rejamp differential margin | at least 45 | 55.4 | deg | ss_hot_lowrc | met |
| rejamp common-mode margin | at least 45 | 51.6 | deg | ss_cold_lowrc | met |
| worst low-range margin | at least 45 | 46.6 | deg | ss_cold_highrc | met |
| step settling to 1 % | at most 250 | 86 | ns | ss_cold_highrc | met |
| start-up | at most 5 | 4.93 | us | ss_cold_highrc | met |
| model against transistors at 50 MHz | at most 1.5 | none | dB | | no model yet, listed in `signoff/pending` |

The stretch rows (28 dB of rejection and 1 dB of compression, both on the model) wait for the
model. The thinnest margins are the 10 MHz band edge at ss_cold_lowrc (12.80 MHz against
13) and start-up at ss_cold_highrc (4.93 us against 5).

At the typical corner, from the same run (`make` runs the same benches at tt):

| figure | value |
| --- | --- |
| transimpedance at 1 MHz | 60.03 dBOhm (59.08 in the low range, where 1 MHz sits near the band edge) |
| bandwidth | 10.14 MHz, low range 2.46 MHz |
| rejection | 24.3 dB at 50 MHz, 35.9 dB at 12.5 MHz in the low range |
| blocker rejection in the function bench | 24.3 dB |
| largest input impedance, 40 to 200 MHz | 8.2 Ohm at 62 MHz |
| 10 MHz product | 0.10 uA, with 7.5 mV and 6.4 mV of differential swing at the inputs at 50 and 90 MHz |
| input noise | 167 nA at 27 C, 197 nA at 85 C |
| largest noise contributors | TIA loads 68 nA each, TIA pair 66 nA each, rejamp pair 35 nA each |
| margins, 10 MHz range | TIA 59.6 deg at 17.6 MHz, TIA CM 61.1 deg at 24 MHz, rejamp 59.0 deg at 37 MHz, rejamp CM 64.9 deg at 9.7 MHz |
| margins, low range | TIA 54.1 deg, TIA CM 78.3 deg, rejamp 107 deg, rejamp CM 53.2 deg |
| unity-gain frequency into the real network | tia_opamp 243 MHz (89 MHz low range), rejamp 209 MHz (91 MHz low range) |
| step settling to 1 % | 61 ns (396 ns in the low range), 0.06 % overshoot |
| start-up | 2.91 us (1 us ramp), settled at the end of a 100 us ramp, 1.67 us after a late iref |
| power | 9.70 mW: tia_opamp 5.05, rejamp 4.51, bias and range driver 0.14 |
| output common mode | 0.568 V against VCM 0.556 V; rejamp inputs 0.556 V, outputs 0.546 V |

![Transimpedance and input impedance at tt](doc/response.png)

![0.4 mA step at tt](doc/step.png)

The two curves are drawn by `scripts/plots.py` (`make plots`) from the typical runs that
`make` leaves in `build/signoff`; they are generated files.

Branch admittances per side at tt (conductance + j susceptance, mS), from the ac bench:

| branch | 40 MHz | 50 MHz | 90 MHz | 200 MHz |
| --- | --- | --- | --- | --- |
| TIA | 104 - j53 | 97 - j54 | 74 - j55 | 43 - j43 |
| Chf | 0.7 + j164 | 1.0 + j204 | 3.4 + j368 | 17 + j817 |
| rejection path | 220 + j42 | 148 - j45 | 67 - j42 | 39 - j26 |

The whole check ran in 4 min 11 s on 8 cores. Time spent in each bench group, summed over
its runs:

| bench | runs | minutes |
| --- | --- | --- |
| ac (with 20 mismatch samples) | 26 | 2.4 |
| ac_low | 6 | 0.5 |
| noise | 2 | 0.2 |
| im3 | 6 | 5.8 |
| function | 6 | 4.7 |
| loops | 6 | 6.2 |
| step | 6 | 1.7 |
| startup | 6 | 4.3 |

Every figure above comes from the schematic (hand-written SPICE with the kit's devices,
junction areas from the kit and estimated wire loads). No layout has been drawn yet, and no
figure comes from the model. In several benches ngspice's operating point converged only by
its transient fallback at one or more corners; `signoff run` notes each such bench, and the
figures there are those of the settled transient solution.

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| inp, inn | input | VCM | differential signal current at the virtual ground |
| outp, outn | output | VCM, 0.2 V peak a side for a 0.4 mA step | differential output voltage |
| iref | input | 10 uA into the pin | reference current from the receiver's bandgap |
| range_lo | input | 0 or vdd | high selects the 2.5 MHz range |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | also the substrate |

## Tools

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| IHP SG13G2 kit under `PDK_ROOT` | device models |
| Python 3 with NumPy and pytest | measurement code and its tests |
| matplotlib | `scripts/plots.py` only, which draws the PNG curves in `doc/` |

## Use

On a fresh clone:

- `make` simulates the filter at the typical corner, one bench at a time, and prints the
  figures and the table of rows.
- `make test` runs the whole check: the measurement tests (pytest) and `signoff run` on each
  configuration in `signoff/`. `.ci/run` installs what it needs and calls it.

Items not met or not built yet are listed in `signoff/pending`, which `signoff run` prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit a cell: ardvane (top), tia_opamp, rejamp, bias, range_driver |
| `benches/` | plain ngspice decks: ac, ac_low, noise, im3, function, loops, step, startup |
| `meas/` | Python that turns what the decks write into figures |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and the datasheet curves |
