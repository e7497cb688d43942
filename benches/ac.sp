Ardvane small-signal response, 10 MHz range
.include cells/ardvane.sp
.param range_level=0 wide_level=0

* CORE UNDER XCORE
* The same nesting as ardvane, so that the shared node sets reach the core.
.subckt ardvane_split inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd vss
+ tia_outp tia_outn rej_outp rej_outn rfbp rfbn
+ vg_tiap vg_tian vg_chfp vg_chfn vg_rejp vg_rejn vdd_tia vdd_rej
Xcore inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd vss
+ tia_outp tia_outn rej_outp rej_outn rfbp rfbn
+ vg_tiap vg_tian vg_chfp vg_chfn vg_rejp vg_rejn vdd_tia vdd_rej
+ ardvane_core
.ends ardvane_split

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

* FILTER WITH ITS BRANCHES ON AMMETERS
Xdut inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd 0
+ outp outn rfbp rfbn rfbp rfbn
+ tiap tian chfp chfn rejp rejn vdd vdd
+ ardvane_split
Vtiap inp tiap 0
Vtian inn tian 0
Vchfp inp chfp 0
Vchfn inn chfn 0
Vrejp inp rejp 0
Vrejn inn rejn 0

* LOAD
Rloadp outp 0 10k
Cloadp outp 0 2p
Rloadn outn 0 10k
Cloadn outn 0 2p

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd} v(rfbp)={0.463*vdd} v(rfbn)={0.463*vdd}
.include benches/nodeset.inc

.control
* CALIBRATION
ac lin 1 $&cal_hz $&cal_hz
let replica_tau = imag(1 / v(cal_rc)) / (2 * pi * cal_hz)
alterparam replica_tau = $&replica_tau
reset
echo "trim_code = $&trim_applied"

ac dec 100 100k 1g
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata ac.txt vout vin i(vtiap) i(vchfp) i(vrejp)
.endc
.end
