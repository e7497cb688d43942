.subckt tia_opamp inp inn outp outn sensep sensen vcm ibias1 ibias2 sel sel_b wide vdd vss

* FIRST STAGE BIAS
XMB1 ibias1 ibias1 vss vss sg13_lv_nmos w=20u l=2u ng=2 ; 1 uA/um, L 2 um for a stiff tail

* CASCODE BIAS
* A short-channel diode on the tail sets the cascode gates about 0.2 V above the long-channel cascode threshold, which tracks the input common mode.
XMB7 cascode_bias cmfb_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; a third of XMCD
XMB8 cascode_bias cascode_bias tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 0.2 V of pair drain-source at tt

* INPUT PAIR
XMT tail ibias1 vss vss sg13_lv_nmos w=1080u l=2u ng=108 ; 1.08 mA
XM1 pair_n inp tail vss sg13_lv_nmos w=540u l=0.5u ng=54 ; 1 uA/um, gm/Id 18, short to cut induced gate noise
XM2 pair_p inn tail vss sg13_lv_nmos w=540u l=0.5u ng=54
XMK1 stage1n cascode_bias pair_n vss sg13_lv_nmos w=405u l=1u ng=81 ; weak inversion, low Vgs
XMK2 stage1p cascode_bias pair_p vss sg13_lv_nmos w=405u l=1u ng=81

* The CMFB sets the loads, with a reach of twice the pair current. A load bias from a replica of the pair gave way when a high input common mode pushed pair and replica into triode, and the pair then outran the loads with both outputs near vdd.
* The loads run at L 0.5 um to keep their gate capacitance off the CMFB mirror node, whose pole otherwise sits near the common-mode crossover. XMCD and XMB7 take the same length.
XML1 stage1n cmfb_mirror vdd vdd sg13_lv_pmos w=58u l=0.5u ng=29 ; pair plus 35 uA, strong inversion for a low noise gain
XML2 stage1p cmfb_mirror vdd vdd sg13_lv_pmos w=58u l=0.5u ng=29

* OUTPUT STAGE
* The NMOS gates are AC coupled from the first stage and take their DC level from ibias2 through 200 kOhm.
* Keep this a resistor because a long MOS here leaks enough gate current to add 25 mV and 35% to the output current.
XMP1 outp stage1n vdd vdd sg13_lv_pmos w=288u l=0.13u ng=36 ; gm/Id 13 at 1.45 mA
XMP2 outn stage1p vdd vdd sg13_lv_pmos w=288u l=0.13u ng=36
XMN1 outp gate_np vss vss sg13_lv_nmos w=140u l=0.13u ng=70 ; 1:70 of ibias2, 1.4 mA
XMN2 outn gate_nn vss vss sg13_lv_nmos w=140u l=0.13u ng=70
XMB9 ibias2 ibias2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same 2 um finger, short fingers of other widths mirror 30% off
XCB1 stage1n gate_np cap_cmim w=36u l=36u ; 2 pF, several times the NMOS gate
XCB2 stage1p gate_nn cap_cmim w=36u l=36u
XRB1 ibias2 gate_np vss rppd w=0.5u l=380u b=0 ; 200 kOhm, coupling corner near 400 kHz
XRB2 ibias2 gate_nn vss rppd w=0.5u l=380u b=0

* COMPENSATION
* Cc is two 1.5 pF halves, each with its own 400 Ohm zero resistor, so the 10 MHz range sees
* 3 pF with 200 Ohm and the 20 MHz range keeps the same zero frequency.
XRC1 stage1n comp_p vss rppd w=1u l=1.27u b=0 ; 400 Ohm
XRC2 stage1p comp_n vss rppd w=1u l=1.27u b=0
XCC1 comp_p outp cap_cmim w=31.6u l=31.6u ; 1.5 pF
XCC2 comp_n outn cap_cmim w=31.6u l=31.6u

* MAIN MILLER HALF
* Off in the 20 MHz range. The first-stage node sits at 0.48 V at ss cold and 0.85 V at ff cold.
* A PMOS switch with its gate at 0 V gave 9.5 kOhm at ss cold, and an NMOS alone is weak at ff
* cold, so the switch is a transmission gate whose 46 to 86 Ohm is part of the half's 400 Ohm.
XINVP wide_b wide vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XINVN wide_b wide vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRCM1 stage1n comp_switch_p vss rppd w=1u l=1.0u b=0 ; 330 Ohm, plus the switch
XRCM2 stage1p comp_switch_n vss rppd w=1u l=1.0u b=0
XMWN1 comp_switch_p wide_b comp_main_p vss sg13_lv_nmos w=80u l=0.3u ng=8 ; L 0.3 um for the lower threshold
XMWN2 comp_switch_n wide_b comp_main_n vss sg13_lv_nmos w=80u l=0.3u ng=8
XMWP1 comp_switch_p wide comp_main_p vdd sg13_lv_pmos w=40u l=0.13u ng=4 ; carries the ff cold corner
XMWP2 comp_switch_n wide comp_main_n vdd sg13_lv_pmos w=40u l=0.13u ng=4
XMWH1 comp_main_p wide outp vss sg13_lv_nmos w=0.15u l=5u ng=1 ; holds the off plate to its far plate
XMWH2 comp_main_n wide outn vss sg13_lv_nmos w=0.15u l=5u ng=1
XCM1 comp_main_p outp cap_cmim w=31.6u l=31.6u ; 1.5 pF
XCM2 comp_main_n outn cap_cmim w=31.6u l=31.6u

* LOW RANGE MILLER BANK
* The switch sits at the first-stage node, which swings least but lies one PMOS Vsg below vdd,
* so its gate sees only 0.47 to 0.60 V. At L 0.3 um the lower threshold more than pays for the
* longer channel, and the switch keeps to 120 to 210 Ohm where L 0.13 um gives 0.3 to 0.8 kOhm.
XMS1 stage1n sel bank_switch_p vss sg13_lv_nmos w=40u l=0.3u ng=4 ; 3 to 6% of XRCS1
XMS2 stage1p sel bank_switch_n vss sg13_lv_nmos w=40u l=0.3u ng=4
XMH1 stage1n sel_b bank_switch_p vss sg13_lv_nmos w=0.15u l=10u ng=1 ; holds the off plate, well above 100 kOhm
XMH2 stage1p sel_b bank_switch_n vss sg13_lv_nmos w=0.15u l=10u ng=1
XRCS1 bank_switch_p bank_p vss rppd w=1u l=17u b=0 ; 4.5 kOhm, since a larger Rc costs the rejamp loop its margin
XRCS2 bank_switch_n bank_n vss rppd w=1u l=17u b=0
XCS1 bank_p outp cap_cmim w=55.4u l=55.4u ; 4.6 pF for the fourfold output load
XCS2 bank_n outn cap_cmim w=55.4u l=55.4u

* COMMON-MODE FEEDBACK
* The reference side sinks current straight from the first stage, which pulls the outputs up from a dead start.
* The sense pins join the outputs one level up, so that a probe at the outputs opens this loop too.
XRS1 sensep sense vss rppd w=0.5u l=57.5u b=0 ; 29 kOhm, light against the 10 kOhm load
XRS2 sensen sense vss rppd w=0.5u l=57.5u b=0
XCF1 sensep sense cap_cmim w=25.8u l=25.8u ; 1 pF, swamps the CMFB gate so the sense pole cancels
XCF2 sensen sense cap_cmim w=25.8u l=25.8u

XMCTS cmfb_sense_tail ibias1 vss vss sg13_lv_nmos w=60u l=2u ng=6 ; 3x ibias1, scales with the range
XMCTR cmfb_ref_tail ibias1 vss vss sg13_lv_nmos w=70u l=2u ng=7 ; one finger over the sense tail centres the output common mode
XRCD cmfb_sense_tail cmfb_ref_tail vss rppd w=0.5u l=37.6u b=0 ; 20 kOhm for the ss hot margin under a trimmed CTIA
XMCS cmfb_mirror sense cmfb_sense_tail vss sg13_lv_nmos w=40u l=2u ng=4
XMCD cmfb_mirror cmfb_mirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 ; 60 uA at tt, 1:9.67 of a load
XMCR1 stage1n vcm cmfb_ref_tail vss sg13_lv_nmos w=20u l=2u ng=2
XMCR2 stage1p vcm cmfb_ref_tail vss sg13_lv_nmos w=20u l=2u ng=2

* COMMON-MODE LAG, 20 MHZ RANGE
* Half of Cc doubles the common-mode crossover too, which left 27 degrees at ss_hot_lowrc. The
* capacitor on the sense node halves the loop gain above about 5 MHz and keeps its DC gain, and so
* the static error. Its off plate is held to ground, the node its switch serves, so that entering
* the range puts no step on the sense node. Held to the sense node, the plate took the sense node
* down with it and both outputs went to vdd for 60 ns.
XCL sense lag_plate cap_cmim w=51.6u l=51.6u ; 4 pF
XMLS lag_plate wide vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 34 Ohm at ss cold
XMLH lag_plate wide_b vss vss sg13_lv_nmos w=0.15u l=5u ng=1

* INPUT COMMON-MODE LIFT
* The inputs take their DC level from the outputs through RTIA, so after power-up a low input
* common mode starves the pair and the first stage balances with the outputs low, while the
* input node (about 620 pF a side) creeps up for microseconds. A small pair compares the inputs
* with vcm and, while both sit well below it, mirrors its tail into both inputs. A device
* steering the main tail cannot do this at ss cold, where the tail keeps only about 0.13 V.
XMDT detect_tail ibias1 vss vss sg13_lv_nmos w=20u l=2u ng=2 ; 20 uA, a copy of XMB1
XMDB1 vdd inp detect_tail vss sg13_lv_nmos w=40u l=1u ng=4
XMDB2 vdd inn detect_tail vss sg13_lv_nmos w=40u l=1u ng=4
XMDA lift_gate vcm detect_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ; a fortieth of the XMDB width, so the lift leaves 0.9 to 1.6 uA a side at VCM
XMLD lift_gate lift_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMLU1 inp lift_gate vdd vdd sg13_lv_pmos w=60u l=0.5u ng=15 ; 130 to 300 uA a side after the ramp, twice that kept the rejamp cycling below 0.9 V on the slow ramp
XMLU2 inn lift_gate vdd vdd sg13_lv_pmos w=60u l=0.5u ng=15

* WIRE LOADS
Cwire_stage1n stage1n vss 20f ; estimated wire load
Cwire_stage1p stage1p vss 20f ; estimated wire load
Cwire_outp outp vss 30f ; estimated wire load
Cwire_outn outn vss 30f ; estimated wire load
Cwire_bank_switch_p bank_switch_p vss 5f ; estimated wire load
Cwire_bank_switch_n bank_switch_n vss 5f ; estimated wire load
Cwire_bank_p bank_p vss 10f ; estimated wire load
Cwire_bank_n bank_n vss 10f ; estimated wire load
Cwire_comp_main_p comp_main_p vss 10f ; estimated wire load
Cwire_comp_main_n comp_main_n vss 10f ; estimated wire load
Cwire_comp_switch_p comp_switch_p vss 5f ; estimated wire load
Cwire_comp_switch_n comp_switch_n vss 5f ; estimated wire load
Cwire_wide_b wide_b vss 10f ; estimated wire load
Cwire_tail tail vss 30f ; estimated wire load
Cwire_pair_n pair_n vss 15f ; estimated wire load
Cwire_pair_p pair_p vss 15f ; estimated wire load
Cwire_sense sense vss 5f ; estimated wire load
Cwire_lag_plate lag_plate vss 5f ; estimated wire load
Cwire_cmfb_mirror cmfb_mirror vss 10f ; estimated wire load
Cwire_detect_tail detect_tail vss 5f ; estimated wire load
Cwire_lift_gate lift_gate vss 10f ; estimated wire load

.ends tia_opamp
