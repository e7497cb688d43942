* Ardvane two-tone intermodulation, 10 MHz range
* The title is a comment, so that im3_wide.sp can include this deck whole.
.include cells/ardvane.sp
.param range_level=0 wide_level=0 tone_low_hz=50meg tone_high_hz=90meg
.param settle_us=0.4 window_us=0.1

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k
Vwide wide_drive 0 {wide_level*vdd}
Rwide wide_drive range_wide 1k
.include benches/calibration.inc

* TWO 1 MA TONES
Itone_low inn inp dc 0 ac 1 sin(0 1m {tone_low_hz})
Itone_high inn inp dc 0 sin(0 1m {tone_high_hz})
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

* The 10 MHz product and both tones repeat every 100 ns, so one period after 0.4 us of settling
* is coherent. At ss_cold_lowrc it reads within 0.2 % of the product over 0.4 to 1.4 us.
.csparam stop_s={(settle_us + window_us) * 1u}

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(cal_rc)
.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

ac dec 50 1meg 100meg
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata im3_ac.txt vout

tran 0.1n $&stop_s 0 0.1n
linearize v(outp) v(outn) v(inp) v(inn)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata im3_tran.txt vout vin
.endc
.end
