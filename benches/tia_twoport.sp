TIA two-port in its feedback network, 10 MHz range
.include cells/bias.sp
.include cells/range_driver.sp
.param run=1
.param drive={run==1 ? 0.5 : 0}
.param inject={run==2 ? 0.5 : 0}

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

* AMPLIFIER ON PIN AMMETERS
* The sense pins stay on the amplifier side, so its own sense network is part of what is measured.
Xdut pinp pinn poutp poutn poutp poutn vcm itia1 itia2 sel sel_b wide vdd 0 tia_opamp
Vmeterinp inp pinp 0
Vmeterinn inn pinn 0
Vmeteroutp poutp outp 0
Vmeteroutn poutn outn 0

* FEEDBACK NETWORK AND LOAD
* RTIA holds the inputs at the output level at DC. Above a few hertz the sources force the
* inputs through the coupling capacitors, which opens the loop.
XRtiap outn inp 0 rppd w=2u l=3.645u b=0
XRtian outp inn 0 rppd w=2u l=3.645u b=0
XCtiap outn ctp cap_cmim w=170.7u l=170.7u
XCtian outp ctn cap_cmim w=170.7u l=170.7u
XRzp ctp inp 0 rsil w=2u l=2u b=0
XRzn ctn inn 0 rsil w=2u l=2u b=0
Rloadp outp 0 10k
Cloadp outp 0 2p
Rloadn outn 0 10k
Cloadn outn 0 2p

* TEST SOURCES
* Run 1 drives the inputs, run 2 drives current into the outputs with the inputs held.
Ccouplep inp drivep 1
Ccouplen inn driven 1
Vdrivep drivep 0 dc 0 ac {drive}
Vdriven driven 0 dc 0 ac {drive} 180
Iinjectp 0 outp dc 0 ac {inject}
Iinjectn 0 outn dc 0 ac {inject} 180

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}

.control
set appendwrite
op
let out_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(vcm)
print out_cm_v vcm_v
foreach step 1 2
  alterparam run=$step
  reset
  ac dec 50 100k 1g
  wrdata twoport.txt v(inp) v(inn) v(poutp) v(poutn) i(vmeterinp) i(vmeterinn) i(vmeteroutp) i(vmeteroutn)
end
.endc
.end
