Ardvane two-tone intermodulation, 20 MHz range
.include benches/im3.sp

* The 20 MHz product and both tones repeat every 50 ns, so one period after 0.25 us of
* settling is coherent. At 0.25 us the product lies within 0.3 % of its value at 0.6 us at tt,
* ss_cold_lowrc and ss_cold_highrc.
.param wide_level=1 tone_low_hz=100meg tone_high_hz=180meg
.param settle_us=0.25 window_us=0.05
.end
