Rejamp open-loop gain into Cfb and Rfb, 10 MHz range
.include cells/bias.sp
.include cells/range_driver.sp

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

* AMPLIFIER, SENSE PINS ON ITS OUTPUTS
Xdut inp inn outp outn outp outn vcm irej1 irej2 wide vdd 0 rejamp

* LOOP OPENED ABOVE A FEW HERTZ
* The inductors close the Rdc loop at DC, so the inputs sit at the output level as in the filter,
* and the capacitors carry the test signal to the inputs.
Lholdp outn inp 1e6
Lholdn outp inn 1e6
Ccouplep inp drivep 1
Ccouplen inn driven 1
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180

* CFB AND RFB ON EACH OUTPUT
XCfbp outp cfbp cap_cmim w=183u l=183u
XRfbp cfbp 0 0 rsil w=4u l=0.5u b=0
XCfbn outn cfbn cap_cmim w=183u l=183u
XRfbn cfbn 0 0 rsil w=4u l=0.5u b=0

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(vcm)
print out_cm_v vcm_v

ac dec 200 1k 2g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)

* A failed meas keeps whatever the name held, so each result starts out of range and is checked.
let ugf_hz = -1
let gain_dc_db = -1000
meas ac ugf_hz when gain_db=0 fall=1
meas ac gain_dc_db find gain_db at=10k
if ugf_hz <= 0 | gain_dc_db < 20
  echo "error: no unity crossing of the open-loop gain"
  quit 1
end
let ugf_phase_deg = 1000
meas ac ugf_phase_deg find gain_phase at=$&ugf_hz
if ugf_phase_deg > 360
  echo "error: no phase at the unity crossing"
  quit 1
end

let ugf_mhz = ugf_hz / 1e6
print ugf_mhz ugf_phase_deg gain_dc_db
.endc
.end
