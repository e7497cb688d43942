Ardvane 0.4 mA step, both ranges
.include cells/ardvane.sp
.param range_level=0 wide_level=0

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k
Vwide wide_drive 0 {wide_level*vdd}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* STEP WITH 1 NS EDGES
Istep inn inp dc 0 pwl(0 0 100n 0 101n 0.4m)
Rsource inp inn 2k
Csource inp inn 2p

Xdut inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd 0 ardvane

* LOAD
Rloadp outp 0 10k
Cloadp outp 0 2p
Rloadn outn 0 10k
Cloadn outn 0 2p

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}
.include benches/nodeset.inc

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(cal_rc)
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"
alterparam range_level=1
reset
echo "trim_code_low = $&trim_applied"
alterparam range_level=0
reset

tran 0.5n 700n 0 0.5n
let vout = v(outp) - v(outn)
wrdata step.txt vout

alterparam range_level=1
reset
tran 2n 2.1u 0 2n
let vout = v(outp) - v(outn)
wrdata step_low.txt vout
.endc
.end
