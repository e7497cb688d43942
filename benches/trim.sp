Ardvane band edge at every trim code, every range
.include cells/ardvane.sp
.param mode=0
.param range_level={mode == 1 ? 1 : 0} wide_level={mode == 2 ? 1 : 0}

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k
Vwide wide_drive 0 {wide_level*vdd}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* SOURCE
Iin inn inp dc 0 ac 1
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

.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
let replica_tau_ns = replica_tau * 1e9
echo "replica_tau_ns = $&replica_tau_ns"
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"
alterparam mode=1
reset
echo "trim_code_low = $&trim_applied"
alterparam mode=2
reset
echo "trim_code_wide = $&trim_applied"

* EVERY CODE IN EVERY RANGE
* The calibrated code is overridden here, one code at a time. Modes 0, 1 and 2 are the
* 10 MHz, low and 20 MHz ranges.
set appendwrite
foreach level 0 1 2
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam mode=$level
    alterparam trim_code=$code
    reset
    ac dec 40 100k 100meg
    let vout = v(outp) - v(outn)
    wrdata trim.txt vout
  end
end
.endc
.end
