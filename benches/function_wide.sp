Ardvane 1 MHz gain under a 100 MHz blocker, 20 MHz range
.include benches/blocker.sp

* The tone is read from 0.5 us, where its gain lies within 0.001 dB of that read from 1.5 us
* at tt and ss_cold_highrc.
.param wide_level=1 blocker_mhz=100 tone_start_us=0.5
.end
