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
            |   CTIA 44 pF (+145 pF)  Rz |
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
        |               +------/\/\ Rdc 0.4 MOhm ---+
        |                                           |
        +-----------/\/\--------||------------------+
                    Rfb 3 Ohm   Cfb 50 pF (+150 pF)

 bias: iref 10 uA in, VCM = 0.463 vdd, first stages halved in the low range
 range_driver: range_lo in, sel and sel_b out to every bank and to bias
```

Values in parentheses are the low-range banks, switched in by NMOS switches at each unit's
quiet end. Cin, Cx and the twin-T capacitors have banks too.

## Results

RESULTS_TABLE

Every figure above comes from the schematic (hand-written SPICE with the kit's devices,
junction areas from the kit and estimated wire loads). No layout has been drawn yet, and no
figure comes from the model.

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
