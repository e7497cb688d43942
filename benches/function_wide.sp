Ardvane 1 MHz gain under a 100 MHz blocker, 20 MHz range
.include benches/blocker.sp

.param wide_level=1 blocker_mhz=100
.end
