.subckt ardvane inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd vss
Xcore inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd vss
+ outp outn rfbp rfbn rfbp rfbn
+ inp inn inp inn inp inn vdd vdd
+ ardvane_core
.ends ardvane

* The loop, branch and supply benches split the nets that ardvane joins: each
* amplifier output from its network, each branch from the virtual ground, and
* each amplifier's supply.
.subckt ardvane_core inp inn outp outn iref range_lo range_wide trim0 trim1 trim2 trim3 vdd vss
+ tia_outp tia_outn rej_outp rej_outn rfbp rfbn
+ vg_tiap vg_tian vg_chfp vg_chfn vg_rejp vg_rejn vdd_tia vdd_rej

* RANGE AND BIAS
Xdriver range_lo range_wide trim0 trim1 trim2 trim3 sel sel_b
+ main_ctia main_cfb main_chf main_rej wide
+ ctia_on0 ctia_on1 ctia_on2 ctia_on3 ctia_off0 ctia_off1 ctia_off2 ctia_off3
+ ctia_main_on0 ctia_main_on1 ctia_main_on2 ctia_main_on3 ctia_main_off0 ctia_main_off1 ctia_main_off2 ctia_main_off3
+ ctia_low_on0 ctia_low_on1 ctia_low_on2 ctia_low_on3 ctia_low_off0 ctia_low_off1 ctia_low_off2 ctia_low_off3
+ vdd vss range_driver
Xbias iref sel sel_b vcm itia1 itia2 irej1 irej2 vdd vss bias

* TIA
Xtia vg_tiap vg_tian tia_outp tia_outn outp outn vcm itia1 itia2 sel sel_b wide vdd_tia vss tia_opamp

XRtiap outn vg_tiap vss rppd w=2u l=3.645u b=0      $ 506 Ohm with contacts, gain centred
XRtian outp vg_tian vss rppd w=2u l=3.645u b=0
XCtiap outn ctp cap_cmim w=107.3u l=107.3u              $ 17.3 pF, 0.79 of the 21.85 pF wide part
XCtian outp ctn cap_cmim w=107.3u l=107.3u
XRzp ctp vg_tiap vss rsil w=2u l=2u b=0             $ 10 Ohm, damps the output zero
XRzn ctn vg_tian vss rsil w=2u l=2u b=0

* CTIA MAIN BANK
* On in the 10 MHz and low ranges, beside Rz so that the bank keeps today's zero. At a VCM
* node L 0.3 um gives about a third of the on-resistance of L 0.13 um at ss cold.
XCtiamp outn ctia_main_p cap_cmim w=107.3u l=107.3u     $ 17.3 pF, 0.79 of the 21.85 pF main bank
XMctiamsp ctp main_ctia ctia_main_p vss sg13_lv_nmos w=800u l=0.3u ng=80  $ 7 Ohm at ss cold, under Rz
XMctiamhp ctia_main_p wide outn vss sg13_lv_nmos w=0.15u l=5u
XCtiamn outp ctia_main_n cap_cmim w=107.3u l=107.3u
XMctiamsn ctn main_ctia ctia_main_n vss sg13_lv_nmos w=800u l=0.3u ng=80
XMctiamhn ctia_main_n wide outp vss sg13_lv_nmos w=0.15u l=5u

* CTIA TRIM, WIDE PART
* Binary units of 0.032 of the part, switched at the virtual ground. Each switch gives its unit
* the time constant of Rz with CTIA at ss cold, so the units add no zero of their own.
XCtrim0p outn ctrim0_p cap_cmim w=21.6u l=21.6u $ 0.70 pF
XMtrim0sp vg_tiap ctia_on0 ctrim0_p vss sg13_lv_nmos w=10u l=0.3u ng=1 $ 570 Ohm at ss cold
XMtrim0hp ctrim0_p ctia_off0 outn vss sg13_lv_nmos w=0.15u l=5u
XCtrim0n outp ctrim0_n cap_cmim w=21.6u l=21.6u
XMtrim0sn vg_tian ctia_on0 ctrim0_n vss sg13_lv_nmos w=10u l=0.3u ng=1
XMtrim0hn ctrim0_n ctia_off0 outp vss sg13_lv_nmos w=0.15u l=5u

XCtrim1p outn ctrim1_p cap_cmim w=30.5u l=30.5u $ 1.40 pF
XMtrim1sp vg_tiap ctia_on1 ctrim1_p vss sg13_lv_nmos w=20u l=0.3u ng=2 $ 290 Ohm at ss cold
XMtrim1hp ctrim1_p ctia_off1 outn vss sg13_lv_nmos w=0.15u l=5u
XCtrim1n outp ctrim1_n cap_cmim w=30.5u l=30.5u
XMtrim1sn vg_tian ctia_on1 ctrim1_n vss sg13_lv_nmos w=20u l=0.3u ng=2
XMtrim1hn ctrim1_n ctia_off1 outp vss sg13_lv_nmos w=0.15u l=5u

XCtrim2p outn ctrim2_p cap_cmim w=43.2u l=43.2u $ 2.80 pF
XMtrim2sp vg_tiap ctia_on2 ctrim2_p vss sg13_lv_nmos w=40u l=0.3u ng=4 $ 145 Ohm at ss cold
XMtrim2hp ctrim2_p ctia_off2 outn vss sg13_lv_nmos w=0.15u l=5u
XCtrim2n outp ctrim2_n cap_cmim w=43.2u l=43.2u
XMtrim2sn vg_tian ctia_on2 ctrim2_n vss sg13_lv_nmos w=40u l=0.3u ng=4
XMtrim2hn ctrim2_n ctia_off2 outp vss sg13_lv_nmos w=0.15u l=5u

XCtrim3p outn ctrim3_p cap_cmim w=61.1u l=61.1u $ 5.59 pF
XMtrim3sp vg_tiap ctia_on3 ctrim3_p vss sg13_lv_nmos w=80u l=0.3u ng=8 $ 72 Ohm at ss cold
XMtrim3hp ctrim3_p ctia_off3 outn vss sg13_lv_nmos w=0.15u l=5u
XCtrim3n outp ctrim3_n cap_cmim w=61.1u l=61.1u
XMtrim3sn vg_tian ctia_on3 ctrim3_n vss sg13_lv_nmos w=80u l=0.3u ng=8
XMtrim3hn ctrim3_n ctia_off3 outp vss sg13_lv_nmos w=0.15u l=5u

* CTIA TRIM, MAIN BANK
XCmtrim0p outn cmtrim0_p cap_cmim w=21.6u l=21.6u $ 0.70 pF
XMmtrim0sp vg_tiap ctia_main_on0 cmtrim0_p vss sg13_lv_nmos w=10u l=0.3u ng=1
XMmtrim0hp cmtrim0_p ctia_main_off0 outn vss sg13_lv_nmos w=0.15u l=5u
XCmtrim0n outp cmtrim0_n cap_cmim w=21.6u l=21.6u
XMmtrim0sn vg_tian ctia_main_on0 cmtrim0_n vss sg13_lv_nmos w=10u l=0.3u ng=1
XMmtrim0hn cmtrim0_n ctia_main_off0 outp vss sg13_lv_nmos w=0.15u l=5u

XCmtrim1p outn cmtrim1_p cap_cmim w=30.5u l=30.5u $ 1.40 pF
XMmtrim1sp vg_tiap ctia_main_on1 cmtrim1_p vss sg13_lv_nmos w=20u l=0.3u ng=2
XMmtrim1hp cmtrim1_p ctia_main_off1 outn vss sg13_lv_nmos w=0.15u l=5u
XCmtrim1n outp cmtrim1_n cap_cmim w=30.5u l=30.5u
XMmtrim1sn vg_tian ctia_main_on1 cmtrim1_n vss sg13_lv_nmos w=20u l=0.3u ng=2
XMmtrim1hn cmtrim1_n ctia_main_off1 outp vss sg13_lv_nmos w=0.15u l=5u

XCmtrim2p outn cmtrim2_p cap_cmim w=43.2u l=43.2u $ 2.80 pF
XMmtrim2sp vg_tiap ctia_main_on2 cmtrim2_p vss sg13_lv_nmos w=40u l=0.3u ng=4
XMmtrim2hp cmtrim2_p ctia_main_off2 outn vss sg13_lv_nmos w=0.15u l=5u
XCmtrim2n outp cmtrim2_n cap_cmim w=43.2u l=43.2u
XMmtrim2sn vg_tian ctia_main_on2 cmtrim2_n vss sg13_lv_nmos w=40u l=0.3u ng=4
XMmtrim2hn cmtrim2_n ctia_main_off2 outp vss sg13_lv_nmos w=0.15u l=5u

XCmtrim3p outn cmtrim3_p cap_cmim w=61.1u l=61.1u $ 5.59 pF
XMmtrim3sp vg_tiap ctia_main_on3 cmtrim3_p vss sg13_lv_nmos w=80u l=0.3u ng=8
XMmtrim3hp cmtrim3_p ctia_main_off3 outn vss sg13_lv_nmos w=0.15u l=5u
XCmtrim3n outp cmtrim3_n cap_cmim w=61.1u l=61.1u
XMmtrim3sn vg_tian ctia_main_on3 cmtrim3_n vss sg13_lv_nmos w=80u l=0.3u ng=8
XMmtrim3hn cmtrim3_n ctia_main_off3 outp vss sg13_lv_nmos w=0.15u l=5u

* HIGH-FREQUENCY SHUNT
* Most of the shunt goes to ground, because the TIA's common-mode loop needs a loaded
* input node. Per side, 125 pF across and 400 pF down give 650 pF, which also takes
* blocker current from the TIA near 50 MHz. The part across stays whole in the 20 MHz
* range: a switch between the virtual grounds within 2 % of its impedance would be about
* 18 mm wide, and the 450 pF a side it leaves costs band edge that the trim takes back.
XChf vg_chfp vg_chfn cap_cmim w=289u l=289u         $ 125 pF, carries 100 to 200 MHz
XChfgp vg_chfp vss cap_cmim w=365.1u l=365.1u           $ 200 pF, wide part
XChfgn vg_chfn vss cap_cmim w=365.1u l=365.1u
XChfmp vg_chfp chf_main_p cap_cmim w=365.1u l=365.1u    $ 200 pF, main bank switched at its grounded plate
XMchfsp chf_main_p main_chf vss vss sg13_lv_nmos w=2800u l=0.13u ng=280  $ 0.24 Ohm at ss cold, under 2 % of 220 pF at 50 MHz
XMchfhp chf_main_p wide vss vss sg13_lv_nmos w=0.15u l=5u
XChfmn vg_chfn chf_main_n cap_cmim w=365.1u l=365.1u
XMchfsn chf_main_n main_chf vss vss sg13_lv_nmos w=2800u l=0.13u ng=280
XMchfhn chf_main_n wide vss vss sg13_lv_nmos w=0.15u l=5u

* REJECTION PATH
XRinp vg_rejp cinp vss rppd w=4u l=1.28u b=0        $ 100 Ohm, damps the TIA loop
XRinn vg_rejn cinn vss rppd w=4u l=1.28u b=0
XCinp cinp sump cap_cmim w=51.6u l=51.6u            $ 4 pF, half of the 8 pF that sets N = Cin/Cx near 6
XCinn cinn sumn cap_cmim w=51.6u l=51.6u
XCxp sump xp cap_cmim w=20.8u l=20.8u               $ 0.65 pF, half of 1.3 pF
XCxn sumn xn cap_cmim w=20.8u l=20.8u
XRdcp rfbn sump vss rppd w=0.5u l=385u b=0          $ 0.2 MOhm, 600 kHz with Cx, quick to lift the summing node at start-up
XRdcn rfbp sumn vss rppd w=0.5u l=385u b=0

Xrej sump sumn rej_outp rej_outn rfbp rfbn vcm irej1 irej2 wide vdd_rej vss rejamp

* TWIN-T, RCR PATH
XRt1p rfbn rcrp vss rppd w=4u l=3.6u b=0            $ 250 Ohm, f_RC near 140 MHz, which finite gain pulls to the band
XRt2p rcrp xp vss rppd w=4u l=3.6u b=0
XCt3p rcrp vss cap_cmim w=54.8u l=54.8u             $ 2C, 4.5 pF wide part of 9 pF
XRt1n rfbp rcrn vss rppd w=4u l=3.6u b=0
XRt2n rcrn xn vss rppd w=4u l=3.6u b=0
XCt3n rcrn vss cap_cmim w=54.8u l=54.8u

* TWIN-T, CRC PATH
XCt1p rfbn crcp cap_cmim w=38.7u l=38.7u            $ 2.25 pF wide part of 4.5 pF
XCt2p crcp xp cap_cmim w=38.7u l=38.7u
XRt3p crcp vss vss rppd w=4u l=1.66u b=0            $ R/2, 125 Ohm
XCt1n rfbp crcn cap_cmim w=38.7u l=38.7u
XCt2n crcn xn cap_cmim w=38.7u l=38.7u
XRt3n crcn vss vss rppd w=4u l=1.66u b=0

* MULTIPLIED CAPACITOR
XCfbp rfbn cfbp cap_cmim w=129.1u l=129.1u          $ 25 pF wide part of 50 pF, 5 mA blocker within 0.3 V
XCfbn rfbp cfbn cap_cmim w=129.1u l=129.1u
XRfbp cfbp vg_rejp vss rsil w=4u l=0.5u b=0         $ 3 Ohm
XRfbn cfbn vg_rejn vss rsil w=4u l=0.5u b=0

* MAIN BANKS OF THE REJECTION PATH
* On in the 10 MHz and low ranges, so each switch sits in the 10 MHz signal path: below the
* element's own series resistance where it has one, and below 2 % of the element's impedance
* at 50 MHz elsewhere, at ss cold. Cfb's bank joins beside Rfb, as CTIA's does beside Rz.
XCfbmp rfbn cfb_main_p cap_cmim w=129.1u l=129.1u     $ 25 pF
XMcfbmsp cfbp main_cfb cfb_main_p vss sg13_lv_nmos w=2400u l=0.3u ng=240  $ 2.4 Ohm at ss cold, under Rfb
XMcfbmhp cfb_main_p wide cfbp vss sg13_lv_nmos w=0.15u l=5u
XCfbmn rfbp cfb_main_n cap_cmim w=129.1u l=129.1u
XMcfbmsn cfbn main_cfb cfb_main_n vss sg13_lv_nmos w=2400u l=0.3u ng=240
XMcfbmhn cfb_main_n wide cfbn vss sg13_lv_nmos w=0.15u l=5u

XCinmp cinp cin_main_p cap_cmim w=51.6u l=51.6u     $ 4 pF
XMcinmsp sump main_rej cin_main_p vss sg13_lv_nmos w=100u l=0.3u ng=10   $ 57 Ohm at ss cold, under Rin
XMcinmhp cin_main_p wide cinp vss sg13_lv_nmos w=0.15u l=5u
XCinmn cinn cin_main_n cap_cmim w=51.6u l=51.6u
XMcinmsn sumn main_rej cin_main_n vss sg13_lv_nmos w=100u l=0.3u ng=10
XMcinmhn cin_main_n wide cinn vss sg13_lv_nmos w=0.15u l=5u

XCxmp xp cx_main_p cap_cmim w=20.8u l=20.8u         $ 0.65 pF
XMcxmsp sump main_rej cx_main_p vss sg13_lv_nmos w=80u l=0.3u ng=8       $ 72 Ohm at ss cold, 2 % of 4.9 kOhm
XMcxmhp cx_main_p wide sump vss sg13_lv_nmos w=0.15u l=5u
XCxmn xn cx_main_n cap_cmim w=20.8u l=20.8u
XMcxmsn sumn main_rej cx_main_n vss sg13_lv_nmos w=80u l=0.3u ng=8
XMcxmhn cx_main_n wide sumn vss sg13_lv_nmos w=0.15u l=5u

XCt1mp rfbn crc1_main_p cap_cmim w=38.7u l=38.7u     $ 2.25 pF
XMct1msp crcp main_rej crc1_main_p vss sg13_lv_nmos w=50u l=0.13u ng=5   $ 14 Ohm at ss cold, 2 % of 1.4 kOhm
XMct1mhp crc1_main_p wide rfbn vss sg13_lv_nmos w=0.15u l=5u
XCt2mp xp crc2_main_p cap_cmim w=38.7u l=38.7u
XMct2msp crcp main_rej crc2_main_p vss sg13_lv_nmos w=50u l=0.13u ng=5
XMct2mhp crc2_main_p wide xp vss sg13_lv_nmos w=0.15u l=5u
XCt1mn rfbp crc1_main_n cap_cmim w=38.7u l=38.7u
XMct1msn crcn main_rej crc1_main_n vss sg13_lv_nmos w=50u l=0.13u ng=5
XMct1mhn crc1_main_n wide rfbp vss sg13_lv_nmos w=0.15u l=5u
XCt2mn xn crc2_main_n cap_cmim w=38.7u l=38.7u
XMct2msn crcn main_rej crc2_main_n vss sg13_lv_nmos w=50u l=0.13u ng=5
XMct2mhn crc2_main_n wide xn vss sg13_lv_nmos w=0.15u l=5u

XCt3mp rcrp shunt_main_p cap_cmim w=54.8u l=54.8u    $ 4.5 pF
XMct3msp shunt_main_p main_rej vss vss sg13_lv_nmos w=100u l=0.13u ng=10  $ 7 Ohm at ss cold, 2 % of 0.7 kOhm
XMct3mhp shunt_main_p wide rcrp vss sg13_lv_nmos w=0.15u l=5u
XCt3mn rcrn shunt_main_n cap_cmim w=54.8u l=54.8u
XMct3msn shunt_main_n main_rej vss vss sg13_lv_nmos w=100u l=0.13u ng=10
XMct3mhn shunt_main_n wide rcrn vss sg13_lv_nmos w=0.15u l=5u

* LOW-RANGE BANKS
* Each unit switches at its quiet end. An off unit's plate is held through a long device
* that sel_b turns on, to the node that its switch serves or, for the CTIA, twin-T and Cin
* units, to the unit's own far plate. A CTIA unit held to the virtual ground would put its
* hold across RTIA, and nine such holds cost 0.1 to 0.2 dB of gain. A Cin unit held to the
* summing node would hang its 24 pF on the slow common-mode path through Rdc. Nothing is
* held from vcm, so no hold loads the divider or charges a bank at start-up, and an off
* switch at a 0 V node never sees a negative terminal.
XCtiabp outn ctia_plate_p cap_cmim w=240.7u l=240.7u    $ 86.9 pF, 0.79 of the 110 pF bank set from the trimmed low-range sweep
XMctiasp vg_tiap sel ctia_plate_p vss sg13_lv_nmos w=900u l=0.13u ng=90   $ 18 Ohm at ss cold, under the 20 Ohm bank rule
XMctiahp ctia_plate_p sel_b outn vss sg13_lv_nmos w=0.15u l=5u             $ 140 kOhm or more
XCtiabn outp ctia_plate_n cap_cmim w=240.7u l=240.7u
XMctiasn vg_tian sel ctia_plate_n vss sg13_lv_nmos w=900u l=0.13u ng=90
XMctiahn ctia_plate_n sel_b outp vss sg13_lv_nmos w=0.15u l=5u

* CTIA TRIM, LOW-RANGE BANK
* Binary units of 0.032 of the bank, each switch with the time constant of the bank switch.
XCltrim0p outn cltrim0_p cap_cmim w=48.4u l=48.4u $ 3.52 pF
XMltrim0sp vg_tiap ctia_low_on0 cltrim0_p vss sg13_lv_nmos w=40u l=0.13u ng=4
XMltrim0hp cltrim0_p ctia_low_off0 outn vss sg13_lv_nmos w=0.15u l=5u
XCltrim0n outp cltrim0_n cap_cmim w=48.4u l=48.4u
XMltrim0sn vg_tian ctia_low_on0 cltrim0_n vss sg13_lv_nmos w=40u l=0.13u ng=4
XMltrim0hn cltrim0_n ctia_low_off0 outp vss sg13_lv_nmos w=0.15u l=5u

XCltrim1p outn cltrim1_p cap_cmim w=68.5u l=68.5u $ 7.04 pF
XMltrim1sp vg_tiap ctia_low_on1 cltrim1_p vss sg13_lv_nmos w=70u l=0.13u ng=7
XMltrim1hp cltrim1_p ctia_low_off1 outn vss sg13_lv_nmos w=0.15u l=5u
XCltrim1n outp cltrim1_n cap_cmim w=68.5u l=68.5u
XMltrim1sn vg_tian ctia_low_on1 cltrim1_n vss sg13_lv_nmos w=70u l=0.13u ng=7
XMltrim1hn cltrim1_n ctia_low_off1 outp vss sg13_lv_nmos w=0.15u l=5u

XCltrim2p outn cltrim2_p cap_cmim w=96.9u l=96.9u $ 14.08 pF
XMltrim2sp vg_tiap ctia_low_on2 cltrim2_p vss sg13_lv_nmos w=150u l=0.13u ng=15
XMltrim2hp cltrim2_p ctia_low_off2 outn vss sg13_lv_nmos w=0.15u l=5u
XCltrim2n outp cltrim2_n cap_cmim w=96.9u l=96.9u
XMltrim2sn vg_tian ctia_low_on2 cltrim2_n vss sg13_lv_nmos w=150u l=0.13u ng=15
XMltrim2hn cltrim2_n ctia_low_off2 outp vss sg13_lv_nmos w=0.15u l=5u

XCltrim3p outn cltrim3_p cap_cmim w=137.0u l=137.0u $ 28.16 pF
XMltrim3sp vg_tiap ctia_low_on3 cltrim3_p vss sg13_lv_nmos w=290u l=0.13u ng=29
XMltrim3hp cltrim3_p ctia_low_off3 outn vss sg13_lv_nmos w=0.15u l=5u
XCltrim3n outp cltrim3_n cap_cmim w=137.0u l=137.0u
XMltrim3sn vg_tian ctia_low_on3 cltrim3_n vss sg13_lv_nmos w=290u l=0.13u ng=29
XMltrim3hn cltrim3_n ctia_low_off3 outp vss sg13_lv_nmos w=0.15u l=5u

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
Cwctia0 ctia_on0 vss 50f
Cwctia1 ctia_on1 vss 50f
Cwctia2 ctia_on2 vss 50f
Cwctia3 ctia_on3 vss 50f
Cwctialow0 ctia_low_on0 vss 50f
Cwctialow1 ctia_low_on1 vss 50f
Cwctialow2 ctia_low_on2 vss 50f
Cwctialow3 ctia_low_on3 vss 50f
Cwctiamain0 ctia_main_on0 vss 50f
Cwctiamain1 ctia_main_on1 vss 50f
Cwctiamain2 ctia_main_on2 vss 50f
Cwctiamain3 ctia_main_on3 vss 50f
Cwmainctia main_ctia vss 200f
Cwmaincfb main_cfb vss 200f
Cwmainchf main_chf vss 200f
Cwmainrej main_rej vss 100f
Cwwide wide vss 200f
.ends ardvane_core
