* RC CALIBRATION REPLICA
* One RTIA of the filter's geometry and one MIM square of the 10 MHz range's nominal CTIA, read
* as the receiver's calibration reads them.
* Each bench runs a one-point AC analysis at cal_hz first, writes the replica's time constant
* into replica_tau and resets, so that the trim code below holds for its own analysis.
Vcal cal_in 0 dc 0 ac 1
XRcal cal_in cal_rc 0 rppd w=2u l=3.645u b=0
XCcal cal_rc 0 cap_cmim w=170.7u l=170.7u

* CODE MAP
* code = centre + slope ln(replica_nominal / replica_tau), rounded and held within 0 to 15, with
* centre and slope fitted for each range from the trim bench at the seven corners.
.param replica_nominal=22.13n replica_tau=22.13n
.param map_centre=6.23 map_slope=27.84 map_centre_low=7.31 map_slope_low=25.32
.param map_centre_wide=5.82 map_slope_wide=37.06
.param trim_code={max(0, min(15, floor(0.5 + (range_level
+ ? map_centre_low + map_slope_low * ln(replica_nominal / replica_tau)
+ : wide_level
+ ? map_centre_wide + map_slope_wide * ln(replica_nominal / replica_tau)
+ : map_centre + map_slope * ln(replica_nominal / replica_tau)))))}
.csparam cal_hz=7.2meg trim_applied={trim_code}

* TRIM PINS
* Driven from vdd through 1 kOhm, so that they follow the supply ramp.
Etrim0 trim0_drive 0 vdd 0 {trim_code - 2 * floor(trim_code / 2)}
Etrim1 trim1_drive 0 vdd 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Etrim2 trim2_drive 0 vdd 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Etrim3 trim3_drive 0 vdd 0 {floor(trim_code / 8)}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
