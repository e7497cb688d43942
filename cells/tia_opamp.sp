.subckt tia_opamp inp inn outp outn sensep sensen vcm ibias1 ibias2 sel sel_b vdd vss

* FIRST STAGE BIAS
* The load bias comes from a scaled replica of the tail, pair and cascode, so the loads follow the tail current when the tail runs short of headroom at ss cold.
XMB1 ibias1 ibias1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ; 1.25 uA/um, 0.29 V at tt
XMB2 replica_tail ibias1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ; 1:24 of the tail
XMB3 replica_drain inp replica_tail vss sg13_lv_nmos w=3u l=1u ng=1 ; 1:24 of the pair, same finger
XMB4 replica_drain inn replica_tail vss sg13_lv_nmos w=3u l=1u ng=1
XMB5 load_bias cascode_bias replica_drain vss sg13_lv_nmos w=15u l=1u ng=3 ; 1:12 of one cascode
XMB6 load_bias load_bias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; small gate load keeps the replica path faster than the CM loop

* CASCODE BIAS
* A short-channel diode on the tail sets the cascode gates about 0.2 V above the long-channel cascode threshold, which tracks the input common mode.
XMB7 cascode_bias load_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; half the replica current
XMB8 cascode_bias cascode_bias tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 0.2 V of pair drain-source at tt

* INPUT PAIR
XMT tail ibias1 vss vss sg13_lv_nmos w=384u l=0.5u ng=48 ; near weak inversion, 0.06 V is left at ss cold
XM1 pair_n inp tail vss sg13_lv_nmos w=72u l=1u ng=24 ; gm/Id 12.5 at tt, 2.6 mS
XM2 pair_p inn tail vss sg13_lv_nmos w=72u l=1u ng=24
XMK1 stage1n cascode_bias pair_n vss sg13_lv_nmos w=180u l=1u ng=36 ; weak inversion, low Vgs
XMK2 stage1p cascode_bias pair_p vss sg13_lv_nmos w=180u l=1u ng=36
XML1 stage1n load_bias vdd vdd sg13_lv_pmos w=98.5u l=1u ng=49 ; pair plus half the CMFB reference, trimmed for output CM
XML2 stage1p load_bias vdd vdd sg13_lv_pmos w=98.5u l=1u ng=49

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
XRC1 stage1n comp_p vss rppd w=1u l=0.5u b=0 ; 200 Ohm
XRC2 stage1p comp_n vss rppd w=1u l=0.5u b=0
XCC1 comp_p outp cap_cmim w=24.5u l=24.5u ; 0.9 pF, differential loop crosses near 15 MHz
XCC2 comp_n outn cap_cmim w=24.5u l=24.5u

* LOW RANGE MILLER BANK
XMS1 stage1n sel bank_p vss sg13_lv_nmos w=40u l=0.13u ng=4 ; its on resistance is the bank's Rc
XMS2 stage1p sel bank_n vss sg13_lv_nmos w=40u l=0.13u ng=4
XMH1 stage1n sel_b bank_p vss sg13_lv_nmos w=0.15u l=10u ng=1 ; holds the off plate, well above 100 kOhm
XMH2 stage1p sel_b bank_n vss sg13_lv_nmos w=0.15u l=10u ng=1
XCS1 bank_p outp cap_cmim w=48.3u l=48.3u ; 3.5 pF, 48 degrees in the low range at ss cold
XCS2 bank_n outn cap_cmim w=48.3u l=48.3u

* COMMON-MODE FEEDBACK
* The reference side sinks current straight from the first stage, which also pulls the outputs up from a dead start.
* The sense pins join the outputs one level up, so that a probe at the outputs opens this loop too.
XRS1 sensep sense vss rppd w=0.5u l=57.5u b=0 ; 29 kOhm, light against the 10 kOhm load
XRS2 sensen sense vss rppd w=0.5u l=57.5u b=0
XCF1 sensep sense cap_cmim w=8u l=8u ; cancels the sense pole
XCF2 sensen sense cap_cmim w=8u l=8u
XMCT cmfb_tail ibias1 vss vss sg13_lv_nmos w=32u l=0.5u ng=4 ; 2x ibias1, scales with the range
XMCS vdd sense cmfb_tail vss sg13_lv_nmos w=40u l=2u ng=4 ; weak inversion, 0.1 mS into each first-stage node
XMCR1 stage1n vcm cmfb_tail vss sg13_lv_nmos w=20u l=2u ng=2
XMCR2 stage1p vcm cmfb_tail vss sg13_lv_nmos w=20u l=2u ng=2

* LATCH RELEASE
* With both outputs near vdd the inputs follow through RTIA, the pair squeezes its tail into
* triode and outruns the replica-biased loads, which holds that state. The tail then sits
* above 0.45 V, so a detector on the tail adds load current until the outputs come down.
* At the normal tail level of 0.1 to 0.3 V it conducts nanoamperes.
XMLD release tail vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; short channel, high threshold
XMLR release release vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMLA stage1n release vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 1:10, 100 uA and more when released
XMLB stage1p release vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* WIRE LOADS
Cwire_stage1n stage1n vss 15f ; estimated wire load
Cwire_stage1p stage1p vss 15f ; estimated wire load
Cwire_outp outp vss 30f ; estimated wire load
Cwire_outn outn vss 30f ; estimated wire load
Cwire_tail tail vss 20f ; estimated wire load
Cwire_pair_n pair_n vss 10f ; estimated wire load
Cwire_pair_p pair_p vss 10f ; estimated wire load
Cwire_sense sense vss 5f ; estimated wire load

.ends tia_opamp
