Ardvane input-referred noise, 20 MHz range
.include benches/noise.sp

* ngspice ends a sweep at its last point below the stop, so the sweep starts at 10.024 kHz,
* where 20 MHz lies on its grid.
.param wide_level=1 noise_start_hz=10.02374k noise_stop_hz=20meg
.end
