* Node sets for the filter under xdut.xcore, one line per node fitted to the solved points at
* the six corners in both ranges. Every bench that includes this file sets range_level and
* wide_level first.
* The Schmitt trigger in range_driver is bistable, so with no state given the first Newton pass
* lands between its branches and ngspice falls back to a transient operating point. At ss and
* -20 C the amplifiers need a start within about 30 mV, so the fit leans to the cold corners.
* A node that a cell no longer has draws a warning and is ignored.

* RANGE DRIVER
.nodeset v(xdut.xcore.xdriver.input_p)={range_level ? 0.21 : vdd}
.nodeset v(xdut.xcore.xdriver.input_n)={range_level ? 0 : vdd - 0.22}
.nodeset v(xdut.xcore.xdriver.input_b)={range_level ? 0 : vdd}
.nodeset v(xdut.xcore.xdriver.input_buf)={range_level ? vdd : 0}
.nodeset v(xdut.xcore.xdriver.sel_pre)={range_level ? 0 : vdd}
.nodeset v(xdut.xcore.sel)={range_level ? vdd : 0}
.nodeset v(xdut.xcore.sel_b)={range_level ? 0 : vdd}
.nodeset v(xdut.xcore.xdriver.wide_p)={wide_level ? 0.21 : vdd}
.nodeset v(xdut.xcore.xdriver.wide_n)={wide_level ? 0 : vdd - 0.22}
.nodeset v(xdut.xcore.xdriver.wide_b)={wide_level ? 0 : vdd}
.nodeset v(xdut.xcore.xdriver.wide_on)={vdd * wide_level * (1 - range_level)}
.nodeset v(xdut.xcore.xdriver.main_pre)={vdd * (1 - wide_level * (1 - range_level))}
.nodeset v(xdut.xcore.xdriver.wide_pre)={vdd * wide_level * (1 - range_level)}
.nodeset v(xdut.xcore.main_ctia)={vdd * (1 - wide_level * (1 - range_level))}
.nodeset v(xdut.xcore.main_cfb)={vdd * (1 - wide_level * (1 - range_level))}
.nodeset v(xdut.xcore.main_chf)={vdd * (1 - wide_level * (1 - range_level))}
.nodeset v(xdut.xcore.main_rej)={vdd * (1 - wide_level * (1 - range_level))}
.nodeset v(xdut.xcore.wide)={vdd * wide_level * (1 - range_level)}

* BIAS
.nodeset v(iref)={-0.58*vdd + 1.25}
.nodeset v(xdut.xcore.xbias.pgate)={1.38*vdd - 1.02}
.nodeset v(xdut.xcore.xbias.pgate_range)={range_level ? vdd : 1.38*vdd - 1.02}
.nodeset v(xdut.xcore.xbias.ref_low)={-0.28*vdd + 0.61}
.nodeset v(xdut.xcore.xbias.fold_low)={-0.22*vdd + 0.54}
.nodeset v(xdut.xcore.vcm)={0.463*vdd}
.nodeset v(xdut.xcore.irej1)={range_level ? -0.29*vdd + 0.65 : -0.30*vdd + 0.71}
.nodeset v(xdut.xcore.irej2)={-0.30*vdd + 0.71}
.nodeset v(xdut.xcore.itia1)={range_level ? -0.25*vdd + 0.56 : -0.26*vdd + 0.62}
.nodeset v(xdut.xcore.itia2)={-0.38*vdd + 1.01}

* SUMMING NODES
.nodeset v(xdut.xcore.sump)={range_level ? 0.40*vdd + 0.07 : 0.34*vdd + 0.13}
.nodeset v(xdut.xcore.sumn)={range_level ? 0.40*vdd + 0.07 : 0.34*vdd + 0.13}

* TIA_OPAMP
.nodeset v(xdut.xcore.xtia.tail)={0.69*vdd - 0.58}
.nodeset v(xdut.xcore.xtia.pair_n)={range_level ? 0.67*vdd - 0.36 : 0.69*vdd - 0.38}
.nodeset v(xdut.xcore.xtia.pair_p)={range_level ? 0.67*vdd - 0.36 : 0.69*vdd - 0.38}
.nodeset v(xdut.xcore.xtia.stage1n)={1.48*vdd - 1.10}
.nodeset v(xdut.xcore.xtia.stage1p)={1.48*vdd - 1.10}
.nodeset v(xdut.xcore.xtia.cascode_bias)={range_level ? 0.43*vdd + 0.26 : 0.43*vdd + 0.29}
.nodeset v(xdut.xcore.xtia.cmfb_mirror)={range_level ? 1.30*vdd - 0.96 : 1.30*vdd - 1.06}
.nodeset v(xdut.xcore.xtia.sense)={range_level ? 0.49*vdd - 0.04 : 0.47*vdd}
.nodeset v(xdut.xcore.xtia.cmfb_sense_tail)={range_level ? 0.67*vdd - 0.57 : 0.67*vdd - 0.59}
.nodeset v(xdut.xcore.xtia.cmfb_ref_tail)={range_level ? 0.65*vdd - 0.55 : 0.66*vdd - 0.59}
.nodeset v(xdut.xcore.xtia.gate_np)={-0.38*vdd + 1.01}
.nodeset v(xdut.xcore.xtia.gate_nn)={-0.38*vdd + 1.01}

* REJAMP
.nodeset v(xdut.xcore.xrej.tail)={range_level ? 0.62*vdd - 0.50 : 0.58*vdd - 0.49}
.nodeset v(xdut.xcore.xrej.fold_p)={range_level ? 0.95*vdd - 0.19 : 0.93*vdd - 0.27}
.nodeset v(xdut.xcore.xrej.fold_n)={range_level ? 0.95*vdd - 0.19 : 0.93*vdd - 0.27}
.nodeset v(xdut.xcore.xrej.drive_p)={1.45*vdd - 1.08}
.nodeset v(xdut.xcore.xrej.drive_n)={1.45*vdd - 1.08}
.nodeset v(xdut.xcore.xrej.cm_sense)={range_level ? 1.32*vdd - 0.96 : 1.33*vdd - 0.97}
.nodeset v(xdut.xcore.xrej.cm_ref)={1.26*vdd - 0.90}
.nodeset v(xdut.xcore.xrej.cm_slow)={range_level ? 1.51*vdd - 1.06 : 1.69*vdd - 1.27}
