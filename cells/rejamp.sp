.subckt rejamp inp inn outp outn sensep sensen vcm ibias1 ibias2 vdd vss

* FIRST STAGE BIAS
XMbias1 ibias1 ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 2.5 uA/um, same density as the tails
XMbranchrefn branch_bias ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMbranchref branch_bias branch_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 2.5 uA/um
XMpcascoderefn pcascode_bias ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMpcascoderef pcascode_bias pcascode_bias vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ 40 uA/um, leaves 0.2 V on the top devices
XMncascoderefp ncascode_bias branch_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 20 uA
XMncascoderef ncascode_bias ncascode_bias vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ 40 uA/um, leaves 0.23 V on the sinks at ss cold

* INPUT PAIR
XMtailp tail_p ibias1 vss vss sg13_lv_nmos w=120u l=1u ng=12 $ 300 uA, only 0.13 V across it at ss cold
XMtailn tail_n ibias1 vss vss sg13_lv_nmos w=120u l=1u ng=12 $ 300 uA
XRdegen tail_p tail_n vss rppd w=4u l=3.7u b=0 $ 250 Ohm, effective gm/Id 11
XMinp fold_p inp tail_p vss sg13_lv_nmos w=160u l=0.5u ng=16 $ 1.8 uA/um, keeps the tail in saturation at ss cold
XMinn fold_n inn tail_n vss sg13_lv_nmos w=160u l=0.5u ng=16 $ 1.8 uA/um

* The top current is mirrored from a replica of the pair instead of from ibias1. A fixed top current
* lets the pair current fall with the input common mode, which pulls both outputs down and latches them at vss.
XMreplicap pair_mirror inp tail_p vss sg13_lv_nmos w=9.5u l=0.5u ng=1 $ 1/17 of the pair, trimmed for the lower drain voltage
XMreplican pair_mirror inn tail_n vss sg13_lv_nmos w=9.5u l=0.5u ng=1 $ 1/17 of the pair
XMpairmirror pair_mirror pair_mirror vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 $ 1 uA/um

* FOLDED CASCODE
XMtopp fold_p pair_mirror vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 $ returns half the pair current
XMtopn fold_n pair_mirror vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 $ returns half the pair current
XMbranchp fold_p branch_bias vdd vdd sg13_lv_pmos w=127u l=0.5u ng=12 $ 330 uA, half the pair, the cascode branch and the CMFB offset
XMbranchn fold_n branch_bias vdd vdd sg13_lv_pmos w=127u l=0.5u ng=12 $ 330 uA
XMcmtopp fold_p cm_sense vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ 3.3 times the sense current
XMcmtopn fold_n cm_sense vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ 3.3 times the sense current
XMpcascodep drive_p pcascode_bias fold_p vdd sg13_lv_pmos w=40u l=0.3u ng=4 $ 9 uA/um
XMpcascoden drive_n pcascode_bias fold_n vdd sg13_lv_pmos w=40u l=0.3u ng=4 $ 9 uA/um
XMncascodep drive_p ncascode_bias sink_p vss sg13_lv_nmos w=80u l=0.3u ng=8 $ 4 uA/um, low Vgs for sink headroom
XMncascoden drive_n ncascode_bias sink_n vss sg13_lv_nmos w=80u l=0.3u ng=8 $ 4 uA/um
XMsinkp sink_p ibias1 vss vss sg13_lv_nmos w=60u l=1u ng=6 $ 150 uA
XMsinkn sink_n ibias1 vss vss sg13_lv_nmos w=60u l=1u ng=6 $ 150 uA
XMcmbottomp sink_p cm_sink vss vss sg13_lv_nmos w=96u l=0.5u ng=12 $ 4 times the reference current
XMcmbottomn sink_n cm_sink vss vss sg13_lv_nmos w=96u l=0.5u ng=12 $ 4 times the reference current

* OUTPUT STAGE BIAS
XMbias2 ibias2 ibias2 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 2.5 uA/um
XMquietrefn quiet_bias ibias2 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMquietref quiet_bias quiet_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 20 uA
XMquietfeed quiet quiet_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 20 uA
XMquiet quiet quiet vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 1/40 of the output NMOS

* CLASS-AB OUTPUT
* The NMOS gate follows drive through Csplit. Its DC level comes from the quiet mirror through Rhold,
* which sets the quiescent current. The split corner sits near 0.5 MHz, below the band.
XMoutpp outp drive_p vdd vdd sg13_lv_pmos w=480u l=0.13u ng=24 $ 1.26 mA at gm/Id 16
XMoutnp outp lower_p vss vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 1.26 mA at gm/Id 16
XCsplitp drive_p lower_p cap_cmim w=36u l=36u $ 1.9 pF, 4 times the NMOS gate
XRholdp lower_p quiet vss rppd w=0.5u l=190u b=0 $ 100 kOhm
XMoutpn outn drive_n vdd vdd sg13_lv_pmos w=480u l=0.13u ng=24 $ 1.26 mA at gm/Id 16
XMoutnn outn lower_n vss vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 1.26 mA at gm/Id 16
XCsplitn drive_n lower_n cap_cmim w=36u l=36u $ 1.9 pF
XRholdn lower_n quiet vss rppd w=0.5u l=190u b=0 $ 100 kOhm

* COMPENSATION
XCcompp outp comp_p cap_cmim w=26u l=26u $ 1 pF, sets both loops near 20 and 35 MHz
XRzerop comp_p drive_p vss rppd w=2u l=2.9u b=0 $ 400 Ohm, zero near 430 MHz
XCcompn outn comp_n cap_cmim w=26u l=26u $ 1 pF
XRzeron comp_n drive_n vss rppd w=2u l=2.9u b=0 $ 400 Ohm

* COMMON-MODE FEEDBACK
* The sense gates take their own pins, joined to the outputs one level up, so that a probe at
* the outputs opens this loop too. Both pairs are degenerated to keep the common-mode loop below 40 MHz. The sense current raises the
* top current and the reference current raises the bottom current, so the two cancel at balance in either range.
XMcmtailsensep sense_tailp ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailrefp ref_tailp ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailsensen sense_tailn ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailrefn ref_tailn ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XRcmdegenp sense_tailp ref_tailp vss rppd w=0.5u l=52u b=0 $ 27 kOhm
XRcmdegenn sense_tailn ref_tailn vss rppd w=0.5u l=52u b=0 $ 27 kOhm
XMcmsensep cm_sense sensep sense_tailp vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 1 uA/um
XMcmrefp cm_ref vcm ref_tailp vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 1 uA/um
XMcmsensen cm_sense sensen sense_tailn vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 1 uA/um
XMcmrefn cm_ref vcm ref_tailn vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 1 uA/um
XMcmloadsense cm_sense cm_sense vdd vdd sg13_lv_pmos w=24u l=0.3u ng=2 $ 2.5 uA/um
XMcmloadref cm_ref cm_ref vdd vdd sg13_lv_pmos w=24u l=0.3u ng=2 $ 2.5 uA/um
XMcmmirror cm_sink cm_ref vdd vdd sg13_lv_pmos w=24u l=0.3u ng=2 $ 1 to 1
XMcmloadsink cm_sink cm_sink vss vss sg13_lv_nmos w=24u l=0.5u ng=2 $ 2.5 uA/um

* WIRE LOAD ESTIMATES
Cwirefoldp fold_p vss 20f
Cwirefoldn fold_n vss 20f
Cwiredrivep drive_p vss 20f
Cwiredriven drive_n vss 20f
Cwireoutp outp vss 50f
Cwireoutn outn vss 50f
Cwiretailp tail_p vss 10f
Cwiretailn tail_n vss 10f

.ends rejamp
