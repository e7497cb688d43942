* Ardvane input-referred noise, 10 MHz range
* The title is a comment, so that noise_wide.sp can include this deck whole.
.include cells/ardvane.sp
.param range_level=0 wide_level=0 noise_start_hz=10k noise_stop_hz=10meg

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k
Vwide wide_drive 0 {wide_level*vdd}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* SOURCE, NOISELESS
Iin inn inp dc 0 ac 1
Rsource inp inn 2k noisy=0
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

.csparam noise_start={noise_start_hz} noise_stop={noise_stop_hz}
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

noise v(outp,outn) iin dec 20 $&noise_start $&noise_stop 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
print all > noise_totals.txt
.endc
.end
