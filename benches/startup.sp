Ardvane start-up: fast and slow supply ramps, late reference, 20 MHz range
.include cells/ardvane.sp
.param ramp=1u iref_delay=0 range_level=0 wide_level=0

* SUPPLY, REFERENCE AND RANGE, AMPLIFIER SUPPLIES ON AMMETERS
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vtia vdd vdd_tia 0
Vrej vdd vdd_rej 0
Iref vdd iref pwl(0 0 {iref_delay} 0 {iref_delay+100n} 10u)
Vrange range 0 0
Rrange range range_lo 1k
Ewide wide_drive 0 vdd 0 {wide_level}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* SOURCE
Rsource inp inn 2k
Csource inp inn 2p

Xdut inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd 0
+ outp outn rfbp rfbn rfbp rfbn
+ inp inn inp inn inp inn vdd_tia vdd_rej
+ ardvane_core

* LOAD
Rloadp outp 0 10k
Cloadp outp 0 2p
Rloadn outn 0 10k
Cloadn outn 0 2p

.options method=gear reltol=1e-4
.save v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.sump) v(xdut.sumn) v(rfbp) v(rfbn) i(vdd) i(vtia) i(vrej) v(cal_rc)
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

tran 5n 10u 0 5n
linearize
wrdata startup.txt v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.sump) v(xdut.sumn) v(rfbp) v(rfbn) i(vdd) i(vtia) i(vrej)

alterparam ramp=100u
reset
tran 20n 110u 0 20n
linearize
wrdata startup_slow.txt v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.sump) v(xdut.sumn) v(rfbp) v(rfbn) i(vdd) i(vtia) i(vrej)

alterparam ramp=1u
alterparam iref_delay=3u
reset
tran 5n 12u 0 5n
linearize
wrdata startup_late.txt v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.sump) v(xdut.sumn) v(rfbp) v(rfbn) i(vdd) i(vtia) i(vrej)

* 20 MHZ RANGE
alterparam iref_delay=0
alterparam wide_level=1
reset
echo "trim_code_wide = $&trim_applied"
tran 5n 10u 0 5n
linearize
wrdata startup_wide.txt v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.sump) v(xdut.sumn) v(rfbp) v(rfbn) i(vdd) i(vtia) i(vrej)
.endc
.end
