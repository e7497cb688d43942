.subckt rejamp inp inn outp outn sensep sensen vcm ibias1 ibias2 wide vdd vss

* FIRST STAGE BIAS
XMbias1 ibias1 ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 2.5 uA/um, same density as the tail
XMbranchrefn branch_bias ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMbranchref branch_bias branch_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 5 uA/um
XMpcascoderefn pcascode_bias ibias1 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMpcascoderef pcascode_bias pcascode_bias vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 $ leaves 0.37 V on the top devices at tt
XMncascoderefp ncascode_bias branch_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 uA
XMncascoderef ncascode_bias ncascode_bias vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ 40 uA/um, leaves 0.17 V on the sinks at ss cold

* INPUT PAIR
* The pair is not degenerated. Its 10 MHz product sits far below the limit, and a
* degeneration resistor was the largest noise source of the pair.
XMtailp tail ibias1 vss vss sg13_lv_nmos w=192u l=1u ng=24 $ 460 uA at tt, 405 uA at ss cold where it leaves saturation
XMtailn tail ibias1 vss vss sg13_lv_nmos w=192u l=1u ng=24 $ 460 uA, a sixth of it for the replica
XMinp fold_p inp tail vss sg13_lv_nmos w=200u l=0.5u ng=20 $ 2 uA/um, 7 mS for low noise
XMinn fold_n inn tail vss sg13_lv_nmos w=200u l=0.5u ng=20 $ 2 uA/um

* The top current follows a 1/5 replica of the pair. Input and output share their DC level
* through Rdc, so with a fixed top current the pair turns off, the folds fill, and the outputs latch at vss.
* pair_mirror carries every top gate, and at 1/20 it followed a pair turning on from a low input
* common mode about 0.1 us late. The folds starved meanwhile, and the outputs swung rail to rail
* at start-up until cm_slow arrived, so the replica takes a fifth of the pair current.
XMreplicap pair_mirror inp tail vss sg13_lv_nmos w=40u l=0.5u ng=4 $ 1/5 of the pair
XMreplican pair_mirror inn tail vss sg13_lv_nmos w=40u l=0.5u ng=4 $ 1/5 of the pair
XMpairmirror pair_mirror pair_mirror vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ 2 uA/um, keeps the replica out of triode at ss cold

* FOLDED CASCODE
XMtopp fold_p pair_mirror vdd vdd sg13_lv_pmos w=230u l=1u ng=23 $ 0.98 of the pair current at tt, 0.89 at ss cold
XMtopn fold_n pair_mirror vdd vdd sg13_lv_pmos w=230u l=1u ng=23 $ returns the pair current

XMbranchp fold_p branch_bias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 40 uA, matches the ibias1 sink
XMbranchn fold_n branch_bias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 40 uA
XMcmtopp fold_p cm_sense vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ 40 uA, fast common-mode path
XMcmtopn fold_n cm_sense vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ 40 uA
* When the outputs start high, the tail rises above pair_mirror and the replica turns off,
* so the pair takes its full current from the folds. cmslow is sized to supply it at full drive.
XMcmslowp fold_p cm_slow vdd vdd sg13_lv_pmos w=60u l=1u ng=6 $ 25 uA nominal, 0.5 mA at full drive
XMcmslown fold_n cm_slow vdd vdd sg13_lv_pmos w=60u l=1u ng=6 $ 25 uA nominal
XMpcascodep drive_p pcascode_bias fold_p vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ 2 uA/um, 0.15 V saturation voltage
XMpcascoden drive_n pcascode_bias fold_n vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ 2 uA/um
XMncascodep drive_p ncascode_bias sink_p vss sg13_lv_nmos w=40u l=0.3u ng=4 $ 3.5 uA/um
XMncascoden drive_n ncascode_bias sink_n vss sg13_lv_nmos w=40u l=0.3u ng=4 $ 3.5 uA/um
XMsinkp sink_p ibias1 vss vss sg13_lv_nmos w=16u l=1u ng=2 $ 40 uA, scales with the range
XMsinkn sink_n ibias1 vss vss sg13_lv_nmos w=16u l=1u ng=2 $ 40 uA
XMsinkcmp sink_p ibias2 vss vss sg13_lv_nmos w=26u l=1u ng=4 $ 65 uA, balances both common-mode sources
XMsinkcmn sink_n ibias2 vss vss sg13_lv_nmos w=26u l=1u ng=4 $ 65 uA

* OUTPUT STAGE BIAS
XMbias2 ibias2 ibias2 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 2.5 uA/um
XMquietrefn quiet_bias ibias2 vss vss sg13_lv_nmos w=8u l=1u ng=1 $ 20 uA
XMquietref quiet_bias quiet_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 20 uA
XMquietfeed quiet quiet_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 20 uA
XMquiet quiet quiet vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 1/40 of the output NMOS

* CLASS-AB OUTPUT
* The NMOS gate follows drive through Csplit. Its DC level comes from the quiet mirror through Rhold,
* which sets the quiescent current. The split corner sits near 0.5 MHz, below the band.
XMoutpp outp drive_p vdd vdd sg13_lv_pmos w=480u l=0.13u ng=24 $ 1.3 mA at gm/Id 16
XMoutnp outp lower_p vss vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 1.3 mA at gm/Id 16
XCsplitp1 drive_p lower_p cap_cmim w=25.44u l=25.44u $ 1.9 pF in two units, 4 times the NMOS gate
XCsplitp2 drive_p lower_p cap_cmim w=25.44u l=25.44u
XRholdp lower_p quiet vss rppd w=0.5u l=190u b=0 $ 100 kOhm
XMoutpn outn drive_n vdd vdd sg13_lv_pmos w=480u l=0.13u ng=24 $ 1.3 mA at gm/Id 16
XMoutnn outn lower_n vss vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 1.3 mA at gm/Id 16
XCsplitn1 drive_n lower_n cap_cmim w=25.44u l=25.44u $ 1.9 pF
XCsplitn2 drive_n lower_n cap_cmim w=25.44u l=25.44u
XRholdn lower_n quiet vss rppd w=0.5u l=190u b=0 $ 100 kOhm

* COMPENSATION
* A 1.2 pF unit in every range and a 0.4 pF unit that the 20 MHz range drops, each with its own
* zero resistor, give the 10 MHz range 1.6 pF with 400 Ohm. With half of Ccomp dropped the outputs
* swung rail to rail after a late reference, so the 20 MHz range keeps three quarters.
XCcompp1 outp comp_p cap_cmim w=28.56u l=28.56u $ 1.2 pF
XRzerop comp_p drive_p vss rppd w=2u l=4.35u b=0 $ 600 Ohm, zero near 230 MHz
XCcompn1 outn comp_n cap_cmim w=28.56u l=28.56u
XRzeron comp_n drive_n vss rppd w=2u l=4.35u b=0

* COMPENSATION SWITCH
* drive_p sits at 0.46 V at ss cold and 0.82 V at ff cold, where a PMOS alone gives kOhms and an
* NMOS alone is weak, so the switch is a transmission gate. Its 70 to 130 Ohm is part of the
* unit's 1 kOhm.
XMwideinvp wide_b wide vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMwideinvn wide_b wide vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCcompp2 outp comp_main_p cap_cmim w=16.49u l=16.49u $ 0.4 pF
XRzeromainp comp_switch_p drive_p vss rppd w=2u l=6.65u b=0 $ 900 Ohm, plus the switch
XMcompswnp comp_switch_p wide_b comp_main_p vss sg13_lv_nmos w=50u l=0.3u ng=5
XMcompswpp comp_switch_p wide comp_main_p vdd sg13_lv_pmos w=24u l=0.13u ng=3
XMcompholdp comp_main_p wide outp vss sg13_lv_nmos w=0.15u l=5u ng=1 $ holds the off plate to its far plate
XCcompn2 outn comp_main_n cap_cmim w=16.49u l=16.49u
XRzeromainn comp_switch_n drive_n vss rppd w=2u l=6.65u b=0
XMcompswnn comp_switch_n wide_b comp_main_n vss sg13_lv_nmos w=50u l=0.3u ng=5
XMcompswpn comp_switch_n wide comp_main_n vdd sg13_lv_pmos w=24u l=0.13u ng=3
XMcompholdn comp_main_n wide outn vss sg13_lv_nmos w=0.15u l=5u ng=1

* COMMON-MODE FEEDBACK
* The sense gates take their own pins, joined to the outputs one level up, so that a probe at
* the outputs opens this loop too. The sense current feeds the fast path into the folds, and the
* difference of sense and reference currents feeds the slow path below.
XMcmtailsensep sense_tailp ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailrefp ref_tailp ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailsensen sense_tailn ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XMcmtailrefn ref_tailn ibias2 vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA
XRcmdegenp sense_tailp ref_tailp vss rppd w=0.5u l=11.27u b=0 $ 6 kOhm, keeps the fast path gain of the 30 um pairs
XRcmdegenn sense_tailn ref_tailn vss rppd w=0.5u l=11.27u b=0 $ 6 kOhm
XMcmsensep cm_sense sensep sense_tailp vss sg13_lv_nmos w=60u l=0.5u ng=8 $ 0.5 uA/um, lifts the tails 28 mV clear of triode at ss cold
XMcmrefp cm_ref vcm ref_tailp vss sg13_lv_nmos w=60u l=0.5u ng=8 $ 0.5 uA/um
XMcmsensen cm_sense sensen sense_tailn vss sg13_lv_nmos w=60u l=0.5u ng=8 $ 0.5 uA/um
XMcmrefn cm_ref vcm ref_tailn vss sg13_lv_nmos w=60u l=0.5u ng=8 $ 0.5 uA/um
XMcmloadsense cm_sense cm_sense vdd vdd sg13_lv_pmos w=24u l=1u ng=4 $ 2.5 uA/um
XMcmloadref cm_ref cm_ref vdd vdd sg13_lv_pmos w=24u l=1u ng=4 $ 2.5 uA/um

* SLOW COMMON-MODE INTEGRATOR
* Integrates the sense-reference difference on Cslow and trims the top current, so the
* mirror ratios of the folds no longer set the output level. Its zero near 1 MHz stays
* well below the common-mode crossover.
* Cslow hangs from a diode copy of cmslow, so that a supply ramp or a late reference leaves
* cmslow at 31 to 46 uA at every corner. Split between the rails, it left cm_slow at half of
* vdd and cmslow at 69 to 97 uA at the end of the 1 us ramp, more than the fast path can take
* back, and the folds held both outputs at vss until the integrator wound back.
* The diode's 1.0 to 1.8 kOhm sits in series with Cslow and adds a proportional term to the
* slow path, which took 2.7 degrees of low-range common-mode margin at ss cold. The integrator
* therefore runs at half its current into half the capacitance, which keeps its zero and
* halves that term.
XMslowsource cm_slow cm_ref vdd vdd sg13_lv_pmos w=1.05u l=1u ng=1 $ 1/24 of the reference, 5 % up for its lower drain voltage
XMsensecopy sense_copy cm_sense vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1/24 of the sense current
XMsensediode sense_copy sense_copy vss vss sg13_lv_nmos w=4u l=4u ng=1 $ long for matching
XMslowsink cm_slow sense_copy vss vss sg13_lv_nmos w=4u l=4u ng=1 $ long for matching
XMslowref slow_ref slow_ref vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ cmslow's fingers at 0.7 uA/um, near twice its working density
XRslowref slow_ref vss vss rppd w=2u l=96u b=0 $ 12.5 kOhm, about 60 uA at tt, with or without iref
XCslow1 cm_slow slow_ref cap_cmim w=28.82u l=28.82u $ 10 pF in eight units
XCslow2 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow3 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow4 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow5 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow6 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow7 cm_slow slow_ref cap_cmim w=28.82u l=28.82u
XCslow8 cm_slow slow_ref cap_cmim w=28.82u l=28.82u

.ends rejamp
