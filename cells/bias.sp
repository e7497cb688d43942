.subckt bias iref sel sel_b vcm itia1 itia2 irej1 irej2 vdd vss

* REFERENCE MIRROR
* The iref pin ends in a two-device stack so that the folding device sees the
* same Vds as the reference. With a plain diode the outputs came out 7 % high.
XMNREFCAS iref iref ref_low vss sg13_lv_nmos w=40u l=1u ng=8      ; wide, pin below 0.7 V at ss cold
XMNREF ref_low ref_low vss vss sg13_lv_nmos w=20u l=1u ng=4       ; 0.5 uA/um
XMNFOLDCAS pgate iref fold_low vss sg13_lv_nmos w=40u l=1u ng=8
XMNFOLD fold_low ref_low vss vss sg13_lv_nmos w=20u l=1u ng=4
XMPREF pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2           ; L 2 um holds 2 % over 0.25 to 0.75 V at ss cold
Cwire_pgate pgate vss 30f                                          ; estimated wire load

* FULL-RANGE OUTPUTS
XMPTIA2 itia2 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XMPREJ2 irej2 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* FIRST-STAGE OUTPUTS
XMPTIA1 itia1 pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMPTIA1RANGE itia1 pgate_range vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMPREJ1 irej1 pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMPREJ1RANGE irej1 pgate_range vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* RANGE SCALING
* The switched halves are turned off at the gate rather than in the drain, so
* the outputs keep their full headroom at 1.08 V.
XMNPASS pgate sel_b pgate_range vss sg13_lv_nmos w=1u l=0.13u
XMPPASS pgate sel pgate_range vdd sg13_lv_pmos w=1u l=0.13u
XMPOFF pgate_range sel_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Cwire_range pgate_range vss 10f                                    ; estimated wire load

* VCM DIVIDER
* 29 units over 25 give 0.463 vdd. Every unit is the same rppd, so the ratio
* holds at every resistor corner and temperature. About 20 uA at 1.2 V keeps the
* Thevenin resistance near 15 kOhm against gate and junction leakage on vcm.
XRDIV1 vdd divider_1 vss rppd w=0.5u l=2u b=0
XRDIV2 divider_1 divider_2 vss rppd w=0.5u l=2u b=0
XRDIV3 divider_2 divider_3 vss rppd w=0.5u l=2u b=0
XRDIV4 divider_3 divider_4 vss rppd w=0.5u l=2u b=0
XRDIV5 divider_4 divider_5 vss rppd w=0.5u l=2u b=0
XRDIV6 divider_5 divider_6 vss rppd w=0.5u l=2u b=0
XRDIV7 divider_6 divider_7 vss rppd w=0.5u l=2u b=0
XRDIV8 divider_7 divider_8 vss rppd w=0.5u l=2u b=0
XRDIV9 divider_8 divider_9 vss rppd w=0.5u l=2u b=0
XRDIV10 divider_9 divider_10 vss rppd w=0.5u l=2u b=0
XRDIV11 divider_10 divider_11 vss rppd w=0.5u l=2u b=0
XRDIV12 divider_11 divider_12 vss rppd w=0.5u l=2u b=0
XRDIV13 divider_12 divider_13 vss rppd w=0.5u l=2u b=0
XRDIV14 divider_13 divider_14 vss rppd w=0.5u l=2u b=0
XRDIV15 divider_14 divider_15 vss rppd w=0.5u l=2u b=0
XRDIV16 divider_15 divider_16 vss rppd w=0.5u l=2u b=0
XRDIV17 divider_16 divider_17 vss rppd w=0.5u l=2u b=0
XRDIV18 divider_17 divider_18 vss rppd w=0.5u l=2u b=0
XRDIV19 divider_18 divider_19 vss rppd w=0.5u l=2u b=0
XRDIV20 divider_19 divider_20 vss rppd w=0.5u l=2u b=0
XRDIV21 divider_20 divider_21 vss rppd w=0.5u l=2u b=0
XRDIV22 divider_21 divider_22 vss rppd w=0.5u l=2u b=0
XRDIV23 divider_22 divider_23 vss rppd w=0.5u l=2u b=0
XRDIV24 divider_23 divider_24 vss rppd w=0.5u l=2u b=0
XRDIV25 divider_24 divider_25 vss rppd w=0.5u l=2u b=0
XRDIV26 divider_25 divider_26 vss rppd w=0.5u l=2u b=0
XRDIV27 divider_26 divider_27 vss rppd w=0.5u l=2u b=0
XRDIV28 divider_27 divider_28 vss rppd w=0.5u l=2u b=0
XRDIV29 divider_28 vcm vss rppd w=0.5u l=2u b=0
XRDIV30 vcm divider_29 vss rppd w=0.5u l=2u b=0
XRDIV31 divider_29 divider_30 vss rppd w=0.5u l=2u b=0
XRDIV32 divider_30 divider_31 vss rppd w=0.5u l=2u b=0
XRDIV33 divider_31 divider_32 vss rppd w=0.5u l=2u b=0
XRDIV34 divider_32 divider_33 vss rppd w=0.5u l=2u b=0
XRDIV35 divider_33 divider_34 vss rppd w=0.5u l=2u b=0
XRDIV36 divider_34 divider_35 vss rppd w=0.5u l=2u b=0
XRDIV37 divider_35 divider_36 vss rppd w=0.5u l=2u b=0
XRDIV38 divider_36 divider_37 vss rppd w=0.5u l=2u b=0
XRDIV39 divider_37 divider_38 vss rppd w=0.5u l=2u b=0
XRDIV40 divider_38 divider_39 vss rppd w=0.5u l=2u b=0
XRDIV41 divider_39 divider_40 vss rppd w=0.5u l=2u b=0
XRDIV42 divider_40 divider_41 vss rppd w=0.5u l=2u b=0
XRDIV43 divider_41 divider_42 vss rppd w=0.5u l=2u b=0
XRDIV44 divider_42 divider_43 vss rppd w=0.5u l=2u b=0
XRDIV45 divider_43 divider_44 vss rppd w=0.5u l=2u b=0
XRDIV46 divider_44 divider_45 vss rppd w=0.5u l=2u b=0
XRDIV47 divider_45 divider_46 vss rppd w=0.5u l=2u b=0
XRDIV48 divider_46 divider_47 vss rppd w=0.5u l=2u b=0
XRDIV49 divider_47 divider_48 vss rppd w=0.5u l=2u b=0
XRDIV50 divider_48 divider_49 vss rppd w=0.5u l=2u b=0
XRDIV51 divider_49 divider_50 vss rppd w=0.5u l=2u b=0
XRDIV52 divider_50 divider_51 vss rppd w=0.5u l=2u b=0
XRDIV53 divider_51 divider_52 vss rppd w=0.5u l=2u b=0
XRDIV54 divider_52 vss vss rppd w=0.5u l=2u b=0
XCVCM vcm vss cap_cmim w=50u l=50u                                 ; 3.7 pF
Cwire_vcm vcm vss 50f                                              ; estimated wire load

.ends bias
