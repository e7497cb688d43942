.subckt range_driver range_lo range_wide trim0 trim1 trim2 trim3 sel sel_b
+ main_ctia main_cfb main_chf main_rej wide
+ ctia_on0 ctia_on1 ctia_on2 ctia_on3 ctia_off0 ctia_off1 ctia_off2 ctia_off3
+ ctia_main_on0 ctia_main_on1 ctia_main_on2 ctia_main_on3 ctia_main_off0 ctia_main_off1 ctia_main_off2 ctia_main_off3
+ ctia_low_on0 ctia_low_on1 ctia_low_on2 ctia_low_on3 ctia_low_off0 ctia_low_off1 ctia_low_off2 ctia_low_off3
+ vdd vss

* INPUT SCHMITT TRIGGER
* The input has about 0.3 V of hysteresis so that a slow or noisy ramp on
* range_lo gives one clean edge on the bank gates.
XMPIN1 input_p range_lo vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPIN2 input_b range_lo input_p vdd sg13_lv_pmos w=1u l=0.13u
XMNIN2 input_b range_lo input_n vss sg13_lv_nmos w=0.5u l=0.13u
XMNIN1 input_n range_lo vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPHYST input_p input_b vss vdd sg13_lv_pmos w=0.5u l=0.13u        ; sets the falling threshold
XMNHYST input_n input_b vdd vss sg13_lv_nmos w=0.5u l=0.13u        ; sets the rising threshold

* RESTORE
XMPBUF input_buf input_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNBUF input_buf input_b vss vss sg13_lv_nmos w=1u l=0.13u

* SEL_B DRIVER
XMPSELB sel_b input_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; 13 ns edges into 5 pF at ss
XMNSELB sel_b input_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* SEL DRIVER
XMPPRE sel_pre input_buf vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNPRE sel_pre input_buf vss vss sg13_lv_nmos w=1u l=0.13u
Cwire_pre sel_pre vss 5f                                           ; estimated wire load
XMPSEL sel sel_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4         ; 22 ns into 25 pF at ss, 35 ns into 40 pF
XMNSEL sel sel_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* WIDE INPUT SCHMITT TRIGGER
XMPWIN1 wide_p range_wide vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPWIN2 wide_b range_wide wide_p vdd sg13_lv_pmos w=1u l=0.13u
XMNWIN2 wide_b range_wide wide_n vss sg13_lv_nmos w=0.5u l=0.13u
XMNWIN1 wide_n range_wide vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPWHYST wide_p wide_b vss vdd sg13_lv_pmos w=0.5u l=0.13u
XMNWHYST wide_n wide_b vdd vss sg13_lv_nmos w=0.5u l=0.13u

* RANGE DECODE
* The main banks drop out only with range_wide high and range_lo low. range_lo wins, because
* the narrow range is the safe state under blockers.
XMPNOR1 wide_stack wide_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPNOR2 wide_on input_buf wide_stack vdd sg13_lv_pmos w=2u l=0.13u
XMNNOR1 wide_on wide_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNNOR2 wide_on input_buf vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPMAIN main_pre wide_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNMAIN main_pre wide_on vss vss sg13_lv_nmos w=2u l=0.13u
XMPWPRE wide_pre main_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMNWPRE wide_pre main_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Cwire_wide_pre wide_pre vss 20f                                     ; estimated wire load

* MAIN-BANK DRIVERS
* One buffer a bank, since a main switch is up to 2.8 mm of gate that the 10 MHz range
* depends on. wide drives the amplifiers' compensation switches and every main-bank hold.
XMPMCTIA main_ctia wide_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; about 8 pF of gate
XMNMCTIA main_ctia wide_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMPMCFB main_cfb wide_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   ; about 25 pF of gate
XMNMCFB main_cfb wide_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMPMCHF main_chf wide_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   ; about 14 pF of gate
XMNMCHF main_chf wide_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMPMREJ main_rej wide_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; Cin, Cx and twin-T banks
XMNMREJ main_rej wide_pre vss vss sg13_lv_nmos w=2u l=0.13u
XMPWIDE wide main_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNWIDE wide main_pre vss vss sg13_lv_nmos w=2u l=0.13u

* CTIA TRIM DECODE
* The wide part of CTIA is in circuit in every range, so its units follow their bits alone.
* A main-bank unit is on only while its bit and main_pre are high, and a low-bank unit only
* while its bit and sel are, so that no bank's trim loads a range it is not in. The off
* outputs drive the unit holds.
XMPOFF0 ctia_off0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNOFF0 ctia_off0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPON0 ctia_on0 ctia_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNON0 ctia_on0 ctia_off0 vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWA0 ctia_low_off0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPLOWB0 ctia_low_off0 sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNLOWA0 ctia_low_off0 trim0 low_stack0 vss sg13_lv_nmos w=1u l=0.13u
XMNLOWB0 low_stack0 sel vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWON0 ctia_low_on0 ctia_low_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNLOWON0 ctia_low_on0 ctia_low_off0 vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINA0 ctia_main_off0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPMAINB0 ctia_main_off0 main_pre vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNMAINA0 ctia_main_off0 trim0 main_stack0 vss sg13_lv_nmos w=1u l=0.13u
XMNMAINB0 main_stack0 main_pre vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINON0 ctia_main_on0 ctia_main_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNMAINON0 ctia_main_on0 ctia_main_off0 vss vss sg13_lv_nmos w=1u l=0.13u

XMPOFF1 ctia_off1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNOFF1 ctia_off1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPON1 ctia_on1 ctia_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNON1 ctia_on1 ctia_off1 vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWA1 ctia_low_off1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPLOWB1 ctia_low_off1 sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNLOWA1 ctia_low_off1 trim1 low_stack1 vss sg13_lv_nmos w=1u l=0.13u
XMNLOWB1 low_stack1 sel vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWON1 ctia_low_on1 ctia_low_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNLOWON1 ctia_low_on1 ctia_low_off1 vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINA1 ctia_main_off1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPMAINB1 ctia_main_off1 main_pre vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNMAINA1 ctia_main_off1 trim1 main_stack1 vss sg13_lv_nmos w=1u l=0.13u
XMNMAINB1 main_stack1 main_pre vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINON1 ctia_main_on1 ctia_main_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNMAINON1 ctia_main_on1 ctia_main_off1 vss vss sg13_lv_nmos w=1u l=0.13u

XMPOFF2 ctia_off2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNOFF2 ctia_off2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPON2 ctia_on2 ctia_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNON2 ctia_on2 ctia_off2 vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWA2 ctia_low_off2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPLOWB2 ctia_low_off2 sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNLOWA2 ctia_low_off2 trim2 low_stack2 vss sg13_lv_nmos w=1u l=0.13u
XMNLOWB2 low_stack2 sel vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWON2 ctia_low_on2 ctia_low_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNLOWON2 ctia_low_on2 ctia_low_off2 vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINA2 ctia_main_off2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPMAINB2 ctia_main_off2 main_pre vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNMAINA2 ctia_main_off2 trim2 main_stack2 vss sg13_lv_nmos w=1u l=0.13u
XMNMAINB2 main_stack2 main_pre vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINON2 ctia_main_on2 ctia_main_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNMAINON2 ctia_main_on2 ctia_main_off2 vss vss sg13_lv_nmos w=1u l=0.13u

XMPOFF3 ctia_off3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNOFF3 ctia_off3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPON3 ctia_on3 ctia_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNON3 ctia_on3 ctia_off3 vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWA3 ctia_low_off3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPLOWB3 ctia_low_off3 sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNLOWA3 ctia_low_off3 trim3 low_stack3 vss sg13_lv_nmos w=1u l=0.13u
XMNLOWB3 low_stack3 sel vss vss sg13_lv_nmos w=1u l=0.13u
XMPLOWON3 ctia_low_on3 ctia_low_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNLOWON3 ctia_low_on3 ctia_low_off3 vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINA3 ctia_main_off3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPMAINB3 ctia_main_off3 main_pre vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNMAINA3 ctia_main_off3 trim3 main_stack3 vss sg13_lv_nmos w=1u l=0.13u
XMNMAINB3 main_stack3 main_pre vss vss sg13_lv_nmos w=1u l=0.13u
XMPMAINON3 ctia_main_on3 ctia_main_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNMAINON3 ctia_main_on3 ctia_main_off3 vss vss sg13_lv_nmos w=1u l=0.13u

.ends range_driver
