Rejamp outputs driven toward both rails, 10 MHz range
.include cells/bias.sp
.include cells/range_driver.sp
.param pull=8m

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 0
Rrange range range_lo 1k
Vwide wide_drive 0 0
Rwide wide_drive range_wide 1k
Xdriver range_lo range_wide 0 0 0 0 sel sel_b
+ main_ctia main_cfb main_chf main_rej wide
+ ctia_on0 ctia_on1 ctia_on2 ctia_on3 ctia_off0 ctia_off1 ctia_off2 ctia_off3
+ ctia_main_on0 ctia_main_on1 ctia_main_on2 ctia_main_on3 ctia_main_off0 ctia_main_off1 ctia_main_off2 ctia_main_off3
+ ctia_low_on0 ctia_low_on1 ctia_low_on2 ctia_low_on3 ctia_low_off0 ctia_low_off1 ctia_low_off2 ctia_low_off3
+ vdd 0 range_driver
Xbias iref sel sel_b vcm itia1 itia2 irej1 irej2 vdd 0 bias

* AMPLIFIER ON OUTPUT AMMETERS
Xdut inp inn poutp poutn poutp poutn vcm irej1 irej2 wide vdd 0 rejamp
Vmeteroutp poutp outp 0
Vmeteroutn poutn outn 0

* FEEDBACK AND LOAD
XRdcp outn inp 0 rppd w=0.5u l=385u b=0
XRdcn outp inn 0 rppd w=0.5u l=385u b=0
XCfbp outn cfbp cap_cmim w=183u l=183u
XRfbp cfbp 0 0 rsil w=4u l=0.5u b=0
XCfbn outp cfbn cap_cmim w=183u l=183u
XRfbn cfbn 0 0 rsil w=4u l=0.5u b=0

* INPUT OVERDRIVE
* 0.4 V each way sends one output to each rail, through coupling capacitors that keep the
* operating point. The second half reverses it, so each output meets both rails.
Ccouplep inp drivep 1
Ccouplen inn driven 1
Vdrivep drivep 0 pwl(0 0 10n 0 11n 0.2 100n 0.2 101n -0.2)
Vdriven driven 0 pwl(0 0 10n 0 11n -0.2 100n -0.2 101n 0.2)

* PULL AWAY FROM THE RAILS
* Each ramp draws the output away from the rail that it sits on, so the output moves along the
* current that the driven device can give.
Ipullp outp 0 pwl(0 0 50n 0 90n {pull} 91n 0 140n 0 180n {-pull} 181n 0)
Ipulln outn 0 pwl(0 0 50n 0 90n {-pull} 91n 0 140n 0 180n {pull} 181n 0)

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}

.options method=gear reltol=1e-4
.save v(vdd) v(outp) v(outn) v(vcm) i(vmeteroutp) i(vmeteroutn)
.control
tran 0.1n 190n 0 0.1n
linearize v(vdd) v(outp) v(outn) v(vcm) i(vmeteroutp) i(vmeteroutn)
wrdata swing.txt v(vdd) v(outp) v(outn) v(vcm) i(vmeteroutp) i(vmeteroutn)
.endc
.end
