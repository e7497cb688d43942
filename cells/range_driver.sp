.subckt range_driver range_lo sel sel_b vdd vss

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

.ends range_driver
