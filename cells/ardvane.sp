.subckt ardvane inp inn outp outn iref range_lo vdd vss
Xcore inp inn outp outn iref range_lo vdd vss
+ outp outn rfbp rfbn rfbp rfbn
+ inp inn inp inn inp inn vdd vdd
+ ardvane_core
.ends ardvane

* The loop, branch and supply benches split the nets that ardvane joins: each
* amplifier output from its network, each branch from the virtual ground, and
* each amplifier's supply.
.subckt ardvane_core inp inn outp outn iref range_lo vdd vss
+ tia_outp tia_outn rej_outp rej_outn rfbp rfbn
+ vg_tiap vg_tian vg_chfp vg_chfn vg_rejp vg_rejn vdd_tia vdd_rej

* RANGE AND BIAS
Xdriver range_lo sel sel_b vdd vss range_driver
Xbias iref sel sel_b vcm itia1 itia2 irej1 irej2 vdd vss bias

* TIA
Xtia vg_tiap vg_tian tia_outp tia_outn outp outn vcm itia1 itia2 sel sel_b vdd_tia vss tia_opamp

XRtiap outn vg_tiap vss rppd w=2u l=3.645u b=0      $ 506 Ohm with contacts, gain centred
XRtian outp vg_tian vss rppd w=2u l=3.645u b=0
XCtiap outn ctp cap_cmim w=170.7u l=170.7u              $ 43.7 pF, centres the -3 dB point between ff_cold_highrc and ss_cold_lowrc
XCtian outp ctn cap_cmim w=170.7u l=170.7u
XRzp ctp vg_tiap vss rsil w=2u l=2u b=0             $ 10 Ohm, damps the output zero
XRzn ctn vg_tian vss rsil w=2u l=2u b=0

* HIGH-FREQUENCY SHUNT
* Most of the shunt goes to ground, because the TIA's common-mode loop needs a loaded
* input node. Per side, 125 pF across and 400 pF down give 650 pF, which also takes
* blocker current from the TIA near 50 MHz.
XChf vg_chfp vg_chfn cap_cmim w=289u l=289u         $ 125 pF, carries 100 to 200 MHz
XChfgp vg_chfp vss cap_cmim w=516.4u l=516.4u           $ 400 pF
XChfgn vg_chfn vss cap_cmim w=516.4u l=516.4u

* REJECTION PATH
XRinp vg_rejp cinp vss rppd w=4u l=1.28u b=0        $ 100 Ohm, damps the TIA loop
XRinn vg_rejn cinn vss rppd w=4u l=1.28u b=0
XCinp cinp sump cap_cmim w=73u l=73u                $ 8 pF, N = Cin/Cx near 6
XCinn cinn sumn cap_cmim w=73u l=73u
XCxp sump xp cap_cmim w=29.4u l=29.4u               $ 1.3 pF
XCxn sumn xn cap_cmim w=29.4u l=29.4u
XRdcp rfbn sump vss rppd w=0.5u l=385u b=0          $ 0.2 MOhm, 600 kHz with Cx, quick to lift the summing node at start-up
XRdcn rfbp sumn vss rppd w=0.5u l=385u b=0

Xrej sump sumn rej_outp rej_outn rfbp rfbn vcm irej1 irej2 vdd_rej vss rejamp

* TWIN-T, RCR PATH
XRt1p rfbn rcrp vss rppd w=4u l=3.6u b=0            $ 250 Ohm, f_RC near 140 MHz, which finite gain pulls to the band
XRt2p rcrp xp vss rppd w=4u l=3.6u b=0
XCt3p rcrp vss cap_cmim w=77.5u l=77.5u             $ 2C, 9 pF
XRt1n rfbp rcrn vss rppd w=4u l=3.6u b=0
XRt2n rcrn xn vss rppd w=4u l=3.6u b=0
XCt3n rcrn vss cap_cmim w=77.5u l=77.5u

* TWIN-T, CRC PATH
XCt1p rfbn crcp cap_cmim w=54.8u l=54.8u            $ 4.5 pF
XCt2p crcp xp cap_cmim w=54.8u l=54.8u
XRt3p crcp vss vss rppd w=4u l=1.66u b=0            $ R/2, 125 Ohm
XCt1n rfbp crcn cap_cmim w=54.8u l=54.8u
XCt2n crcn xn cap_cmim w=54.8u l=54.8u
XRt3n crcn vss vss rppd w=4u l=1.66u b=0

* MULTIPLIED CAPACITOR
XCfbp rfbn cfbp cap_cmim w=183u l=183u              $ 50 pF, 5 mA blocker within 0.3 V
XCfbn rfbp cfbn cap_cmim w=183u l=183u
XRfbp cfbp vg_rejp vss rsil w=4u l=0.5u b=0         $ 3 Ohm
XRfbn cfbn vg_rejn vss rsil w=4u l=0.5u b=0

* LOW-RANGE BANKS
* Each unit switches at its quiet end. An off unit's plate is held through a long device
* that sel_b turns on, to the node that its switch serves or, for the twin-T and Cin units,
* to the unit's own far plate. A Cin unit held to the summing node would hang its 24 pF on
* the slow common-mode path through Rdc. Nothing is held from vcm, so no hold
* loads the divider or charges a bank at start-up, and an off switch at a 0 V node never
* sees a negative terminal.
XCtiabp outn ctia_plate_p cap_cmim w=313.0u l=313.0u    $ 147 pF, set from the low-range sweep
XMctiasp vg_tiap sel ctia_plate_p vss sg13_lv_nmos w=900u l=0.13u ng=90   $ 18 Ohm at ss cold
XMctiahp ctia_plate_p sel_b vg_tiap vss sg13_lv_nmos w=0.15u l=5u             $ 140 kOhm or more
XCtiabn outp ctia_plate_n cap_cmim w=313.0u l=313.0u
XMctiasn vg_tian sel ctia_plate_n vss sg13_lv_nmos w=900u l=0.13u ng=90
XMctiahn ctia_plate_n sel_b vg_tian vss sg13_lv_nmos w=0.15u l=5u

XCfbbp rfbn cfb_plate_p cap_cmim w=316u l=316u      $ 150 pF
XMcfbsp vg_rejp sel cfb_plate_p vss sg13_lv_nmos w=1800u l=0.13u ng=180  $ 9 Ohm at ss cold
XMcfbhp cfb_plate_p sel_b vg_rejp vss sg13_lv_nmos w=0.15u l=5u
XCfbbn rfbp cfb_plate_n cap_cmim w=316u l=316u
XMcfbsn vg_rejn sel cfb_plate_n vss sg13_lv_nmos w=1800u l=0.13u ng=180
XMcfbhn cfb_plate_n sel_b vg_rejn vss sg13_lv_nmos w=0.15u l=5u

XCinbp cinp cin_plate_p cap_cmim w=126.5u l=126.5u  $ 24 pF
XMcinsp sump sel cin_plate_p vss sg13_lv_nmos w=240u l=0.3u ng=24        $ L 0.3 keeps the summing node light
XMcinhp cin_plate_p sel_b cinp vss sg13_lv_nmos w=0.15u l=5u
XCinbn cinn cin_plate_n cap_cmim w=126.5u l=126.5u
XMcinsn sumn sel cin_plate_n vss sg13_lv_nmos w=240u l=0.3u ng=24
XMcinhn cin_plate_n sel_b cinn vss sg13_lv_nmos w=0.15u l=5u

XCxbp xp cx_plate_p cap_cmim w=51u l=51u            $ 3.9 pF
XMcxsp sump sel cx_plate_p vss sg13_lv_nmos w=200u l=0.3u ng=20          $ 30 Ohm at ss hot
XMcxhp cx_plate_p sel_b sump vss sg13_lv_nmos w=0.15u l=5u
XCxbn xn cx_plate_n cap_cmim w=51u l=51u
XMcxsn sumn sel cx_plate_n vss sg13_lv_nmos w=200u l=0.3u ng=20
XMcxhn cx_plate_n sel_b sumn vss sg13_lv_nmos w=0.15u l=5u

XCt1bp rfbn crc1_plate_p cap_cmim w=118.3u l=118.3u $ 21 pF
XMct1sp crcp sel crc1_plate_p vss sg13_lv_nmos w=160u l=0.13u ng=16     $ 5 Ohm at ss hot
XMct1hp crc1_plate_p sel_b rfbn vss sg13_lv_nmos w=0.15u l=5u
XCt2bp xp crc2_plate_p cap_cmim w=118.3u l=118.3u
XMct2sp crcp sel crc2_plate_p vss sg13_lv_nmos w=160u l=0.13u ng=16
XMct2hp crc2_plate_p sel_b xp vss sg13_lv_nmos w=0.15u l=5u
XCt1bn rfbp crc1_plate_n cap_cmim w=118.3u l=118.3u
XMct1sn crcn sel crc1_plate_n vss sg13_lv_nmos w=160u l=0.13u ng=16
XMct1hn crc1_plate_n sel_b rfbp vss sg13_lv_nmos w=0.15u l=5u
XCt2bn xn crc2_plate_n cap_cmim w=118.3u l=118.3u
XMct2sn crcn sel crc2_plate_n vss sg13_lv_nmos w=160u l=0.13u ng=16
XMct2hn crc2_plate_n sel_b xn vss sg13_lv_nmos w=0.15u l=5u

XCt3bp rcrp shunt_plate_p cap_cmim w=167.3u l=167.3u $ 42 pF
XMct3sp shunt_plate_p sel vss vss sg13_lv_nmos w=300u l=0.13u ng=30      $ 2.7 Ohm at ss hot
XMct3hp shunt_plate_p sel_b rcrp vss sg13_lv_nmos w=0.15u l=5u
XCt3bn rcrn shunt_plate_n cap_cmim w=167.3u l=167.3u
XMct3sn shunt_plate_n sel vss vss sg13_lv_nmos w=300u l=0.13u ng=30
XMct3hn shunt_plate_n sel_b rcrn vss sg13_lv_nmos w=0.15u l=5u

* ESTIMATED WIRE LOADS
Cwinp inp vss 100f
Cwinn inn vss 100f
Cwoutp outp vss 60f
Cwoutn outn vss 60f
Cwsump sump vss 15f
Cwsumn sumn vss 15f
Cwxp xp vss 15f
Cwxn xn vss 15f
Cwrfbp rfbp vss 60f
Cwrfbn rfbn vss 60f
Cwsel sel vss 200f
Cwselb sel_b vss 50f
.ends ardvane_core
