Ardvane in-band tone beside a 50 MHz blocker, 10 MHz range
.include cells/ardvane.sp
.param range_level=0

* SUPPLY, REFERENCE AND RANGE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_level*vdd}
Rrange range range_lo 1k

* 100 UA TONE AND 1 MA BLOCKER
Itone inn inp dc 0 sin(0 100u 1meg)
Iblocker inn inp dc 0 sin(0 1m 50meg)
Rsource inp inn 2k
Csource inp inn 2p

Xdut inp inn outp outn iref range_lo vdd 0 ardvane

* LOAD
Rloadp outp 0 10k
Cloadp outp 0 2p
Rloadn outn 0 10k
Cloadn outn 0 2p

* START NEAR VCM
.nodeset v(outp)={0.463*vdd} v(outn)={0.463*vdd} v(inp)={0.463*vdd} v(inn)={0.463*vdd}
.include benches/nodeset.inc

.options method=gear reltol=1e-4
.save v(outp) v(outn)
.control
tran 0.2n 2.5u 0 0.2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata function.txt vout
.endc
.end
