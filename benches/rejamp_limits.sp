Rejamp stage currents at full drive, 10 MHz range
.include cells/bias.sp
.include cells/range_driver.sp
.param swing={0.3*vdd}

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

* AMPLIFIER WITH ITS DRIVE NODES ON PINS
Xdut inp inn outp outn outp outn vcm irej1 irej2 wide vdd 0 stagep stagen rejamp_probe
XRdcp outn inp 0 rppd w=0.5u l=385u b=0
XRdcn outp inn 0 rppd w=0.5u l=385u b=0

* HELD NODES
* Each capacitor keeps its node within tens of millivolts of the operating point, so its ammeter
* reads the stage current. ngspice stops at the first step with 1 uF here.
* From 100 ns the drive nodes are moved instead, to turn the output stage fully on and off.
Vstagep stagep holdp 0
Vstagen stagen holdn 0
Cholds1p holdp movep 10n
Cholds1n holdn moven 10n
Vmovep movep 0 pwl(0 0 110n 0 111n {-swing} 150n {-swing} 151n {swing} 190n {swing} 191n 0)
Vmoven moven 0 pwl(0 0 110n 0 111n {swing} 150n {swing} 151n {-swing} 190n {-swing} 191n 0)
Voutp outp heldp 0
Voutn outn heldn 0
Choldoutp heldp 0 10n
Choldoutn heldn 0 10n

* INPUT STEPS
* From 200 ns a 20 mV step gives the small-signal transconductance of the first stage.
* 0.4 V each way overdrives the pair. The inputs return to the operating point before the drive nodes move.
Ccouplep inp drivep 1
Ccouplen inn driven 1
Vdrivep drivep 0 pwl(0 0 10n 0 11n 0.2 50n 0.2 51n -0.2 90n -0.2 91n 0 200n 0 201n 0.01)
Vdriven driven 0 pwl(0 0 10n 0 11n -0.2 50n -0.2 51n 0.2 90n 0.2 91n 0 200n 0 201n -0.01)

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}

.options method=gear reltol=1e-4
.control
tran 0.1n 240n 0 0.1n
linearize i(vstagep) i(vstagen) i(voutp) i(voutn)
wrdata limits.txt i(vstagep) i(vstagen) i(voutp) i(voutn)
.endc
.end
