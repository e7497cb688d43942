* Ardvane 1 MHz gain and input impedance under a blocker, 10 MHz range
* The title is a comment, so that function_wide.sp can include this deck whole.
.include cells/ardvane.sp
.param range_level=0 wide_level=0 blocker_ma=1 blocker_mhz=50 tone_start_us=0.5

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k
Vwide wide_drive 0 {wide_level*vdd}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* 100 UA TONE AND THE BLOCKER
Itone inn inp dc 0 sin(0 100u 1meg)
Iblocker inn inp dc 0 sin(0 {blocker_ma*1m} {blocker_mhz*1meg})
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

* blocker_points a blocker period, a grid that the tone window divides evenly for a blocker at a
* whole number of MHz. At 1 mA, 40 points read the tone within 0.004 dB of 100 points; the
* model's 5 mA runs take 100. The tone is read over the last microsecond, from 0.5 us, where its
* gain at tt, ss_cold_highrc, ff_cold_lowrc and ss_hot_lowrc lies within 0.001 dB of that read
* from 1.5 us.
.param blocker_points=40
.csparam step_s={1 / (blocker_points * blocker_mhz * 1meg)} stop_s={(tone_start_us + 1) * 1u}

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(cal_rc)
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

tran $&step_s $&stop_s 0 $&step_s
linearize v(outp) v(outn) v(inp) v(inn)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata blocker.txt vout vin
.endc
.end
