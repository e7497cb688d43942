Ardvane range changes under a 1 MHz tone
.include cells/ardvane.sp
.param range_level=0 wide_level=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* RANGE SEQUENCE
* 10 MHz, 20 MHz, low, 10 MHz, low, 20 MHz, 10 MHz, 4 us each after the first 3 us, with 10 ns
* edges. The trim code stays at the 10 MHz range's code throughout.
Vrange range 0 pwl(0 0 7u 0 7.01u {vdd} 11u {vdd} 11.01u 0 15u 0 15.01u {vdd} 19u {vdd} 19.01u 0)
Rrange range range_lo 1k
Vwide wide_drive 0 pwl(0 0 3u 0 3.01u {vdd} 7u {vdd} 7.01u 0 19u 0 19.01u {vdd} 23u {vdd} 23.01u 0)
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* 100 UA TONE
Itone inn inp dc 0 sin(0 100u 1meg)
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
.save v(outp) v(outn) v(inp) v(inn) v(range_lo) v(range_wide) v(xdut.xcore.vcm) v(cal_rc)
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

tran 2n 27u 0 2n
linearize v(outp) v(outn) v(xdut.xcore.vcm)
let vout = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2 - v(xdut.xcore.vcm)
wrdata range_switch.txt vout vcm_out
.endc
.end
