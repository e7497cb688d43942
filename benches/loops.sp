Ardvane loop gains by Tian's method, every range
.include cells/ardvane.sp

* Runs 1 to 8 break the TIA and then the rejamp outputs: differential voltage and current
* injections, then common-mode ones. The n-side sources turn by 180 degrees for the
* differential runs.
.param run=0 mode=0
.param range_level={mode == 1 ? 1 : 0} wide_level={mode == 2 ? 1 : 0}
.param tia_v={(run==1 || run==3) ? 1 : 0}
.param tia_i={(run==2 || run==4) ? 1 : 0}
.param rej_v={(run==5 || run==7) ? 1 : 0}
.param rej_i={(run==6 || run==8) ? 1 : 0}
.param phase_n={(run==1 || run==2 || run==5 || run==6) ? 180 : 0}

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
Rsource inp inn 2k
Csource inp inn 2p

* FILTER WITH BOTH AMPLIFIER OUTPUTS BROKEN
Xdut inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd 0
+ tia_outp tia_outn rej_outp rej_outn rfbp rfbn
+ inp inn inp inn inp inn vdd vdd
+ ardvane_split

* TIA PROBE
Vtiap outp tia_outp dc 0 ac {tia_v}
Vtian outn tia_outn dc 0 ac {tia_v} {phase_n}
Itiap 0 outp dc 0 ac {tia_i}
Itian 0 outn dc 0 ac {tia_i} {phase_n}

* REJAMP PROBE
Vrejp rfbp rej_outp dc 0 ac {rej_v}
Vrejn rfbn rej_outn dc 0 ac {rej_v} {phase_n}
Irejp 0 rfbp dc 0 ac {rej_i}
Irejn 0 rfbn dc 0 ac {rej_i} {phase_n}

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
alterparam mode=1
reset
echo "trim_code_low = $&trim_applied"
alterparam mode=2
reset
echo "trim_code_wide = $&trim_applied"
alterparam mode=0
reset

set appendwrite
foreach level 0 1 2
  foreach step 1 2 3 4 5 6 7 8
    alterparam mode=$level
    alterparam run=$step
    reset
    ac dec 40 10k 3g
    wrdata loops.txt v(tia_outp) v(tia_outn) v(outp) v(outn) i(vtiap) i(vtian) v(inp) v(inn) v(rej_outp) v(rej_outn) v(rfbp) v(rfbn) i(vrejp) i(vrejn) v(xdut.xcore.sump) v(xdut.xcore.sumn)
  end
end
.endc
.end
