Design review
=============

The plan was reviewed before design by engineers who had no part in it. They worked
concrete cases by hand at the worst corners and reported the faults that they could show.
A second reading of the plan later added two cases on the bias and on start-up (rows 12
and 13). Once the first cut met every row on the schematic, its netlists and waveforms were
read again, and the plan for the drawn core and the model was reviewed by an engineer who
had no part in it (rows 14 to 19). The landed filter and the plan for the trim, the wide
range and the offset loop were reviewed in the same way (rows 22 to 30; the findings on the
offset loop come with it and stand in ``signoff/pending`` until then, as do the five findings
of the review of the offset loop's plan against the trimmed filter). Each serious case is
covered by a bench row, a check or a test in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Transimpedance counted per side. With the floating source, (outp - outn)/I is twice
       RTIA, so a 1.01 kOhm RTIA reads 66 dBOhm and the 0.4 mA step leaves the output range.
     - serious
     - One convention for every differential figure, RTIA near 506 Ohm a side and the input
       network at half the impedance.
     - Row ``tz_1mhz`` at every corner; ``tests/test_benches.py`` reads a plain 1 kOhm as
       60.0 dBOhm and 1000 Ohm through the benches' own drive and probes.
   * - 2
     - Input-impedance budget added magnitudes and missed the resonance of the active
       branches with Chf from 100 to 200 MHz (24 to 36 Ohm at ss hot).
     - serious
     - Complex per-side admittances, TIA GBW of 400 MHz or more with its load, Chf sized to
       hold 100 to 200 MHz alone, and a slow corner with low passives.
     - Row ``zin`` at every corner; the ac bench prints each branch's conductance and
       susceptance at 40, 50, 90 and 200 MHz.
   * - 3
     - The 10 MHz product of two 1 mA tones reaches 3.7 uA (5.2 uA cold) through weak-
       inversion input pairs.
     - serious
     - Input impedance of 12 Ohm or less at 50 and 90 MHz, which keeps the tone swing at the
       inputs small. The input pairs were not held to gm/Id of 12 or less: the later review
       read them at about 25 and 21 at ss cold, and the row is met at that density.
     - Row ``im3`` at every corner; the im3 bench prints the tone swing at the inputs.
   * - 4
     - Low range loses phase margin when the bias halves while the banks load the outputs.
     - serious
     - Output stages keep full current, first stages halve, the TIA Miller capacitance
       switches up.
     - Row ``pm_low`` (loops bench, both ranges) and the step bench in both ranges.
   * - 5
     - The low range does not scale by four, because Chf, the source and the Miller
       capacitors stay.
     - serious
     - Bank values are set from the low-range simulation.
     - Rows ``bw_low`` and ``rejection_low`` at every corner.
   * - 6
     - The rejamp summing node had no DC path, so an offset drives its output to a rail.
     - serious
     - Rdc from each output to its summing node (rppd, 0.2 MOhm, which also speeds start-up).
     - The startup bench fails unless the rejamp inputs and outputs end within 50 mV of VCM.
   * - 7
     - Off bank units held through switches stay in circuit, raising the noise gain and
       moving the band edge.
     - serious
     - Inner plates held through 100 kOhm or more, the Cin bank switched at the rejamp side.
     - ac and noise benches in the 10 MHz range with every bank present and off.
   * - 8
     - The TIA loop crosses lower and with more lag than planned because of the negative
       conductance of the rejection branch.
     - serious
     - tia_opamp designed against the real input node, Rin in series with Cin, Rz small.
     - Row ``tia_pm`` from the loops bench with the rejection path in place. Rin was swept
       once at tt (50, 100 and 200 Ohm gave 53.5, 54.2 and 55.7 degrees), and 100 Ohm kept.
   * - 9
     - Cx at the output side of the twin-T gives its resistor a noise gain near 17.
     - minor
     - Cx at the summing-node side.
     - The noise bench prints its largest contributors.
   * - 10
     - The rppd temperature figures were low, so RTIA was off centre.
     - minor
     - RTIA re-centred near 506 Ohm with its contacts counted.
     - Row ``tz_1mhz`` at ss_hot_highrc and ff_cold_lowrc.
   * - 11
     - The CI time table summed to more than its target.
     - minor
     - Shortest coherent windows, circuit faults aimed at ac rows, mismatch at tt only.
     - The wall time of each bench group is taken from the first full run.
   * - 12
     - VCM made from iref through rppd follows the resistor corner (0.45 to 0.55 V), which
       starves the tails at ss cold and raises bank switch resistance about sixfold at ss,
       -20 C and high passives.
     - serious
     - VCM taken from vdd by a divider of like rppd resistors, 0.463 vdd.
     - The corner ``ss_cold_highrc`` (ss, -20 C, 1.08 V, high passives) in
       ``signoff/ardvane.toml``, where every bench runs, ac_low included.
   * - 13
     - The start-up row could pass with the rejamp latched off, since only the TIA outputs
       were judged.
     - serious
     - Start-up counts as settled only when the TIA outputs and the rejamp inputs and outputs
       sit within 50 mV of VCM, for a 1 us ramp, a 100 us ramp and a reference that arrives
       3 us late; anything else fails the run.
     - Row ``startup`` (startup bench); ``tests/test_benches.py`` fails a latched rejamp.
   * - 14
     - rejamp starts through a common-mode limit cycle. On the 1 us supply ramp its outputs
       swing rail to rail together 2 times at ff_cold_lowrc and 8 times at ss_cold_highrc,
       with supply peaks of 10.6 mA, and they cycle while a 100 us ramp passes 0.8 to
       0.96 V. Rdc returns the output common mode to the input pair, a positive path that
       the replica top current cancels only in small signal.
     - serious
     - The replica that sets the top current takes a fifth of the pair current instead of a
       twentieth, so the top current follows the pair when it turns on from a low input
       common mode. The TIA then showed the same path through RTIA (6.4 us at
       ss_cold_highrc), and a detector pair on its inputs now lifts their common mode after
       power-up.
     - Row ``startup_excursions`` (startup bench, three runs) holds the count of rail-to-rail
       excursions at zero at every corner, on the extracted core; ``tests/test_benches.py``
       checks the count on waveforms with a known answer.
   * - 15
     - rejamp's capacitors could not be drawn as written: the kit's Magic generator draws
       cap_cmim at most 30 um a side and the DRC deck allows 5625 um2 a device, which Csplit,
       Ccomp and Cslow broke.
     - serious
     - Every rejamp capacitor is written and drawn as repeated equal units of at most 30 um a
       side, and the corners were run again. ``layout/rejamp.tcl`` stops on any message that
       clamps a size.
     - DRC and LVS of ``signoff/rejamp.toml``.
   * - 16
     - One tie ring around rejamp breaks the latch-up rules, since inner diffusion lies more
       than 20 um from a tie.
     - serious
     - A ptap strip on vss along every NMOS row and an ntap strip on vdd along every PMOS row,
       all on the one vss and vdd nets.
     - DRC of ``signoff/rejamp.toml``, whose deck runs LU.a and LU.b.
   * - 17
     - A macromodel with one output resistance cannot match the 50 MHz transimpedance, because
       the rejection branch magnifies an error in the amplifier's 50 MHz output impedance
       about 2.7 times.
     - serious
     - Two-stage Miller models written from their elements, fitted with an output-impedance
       run weighted over 20 to 100 MHz.
     - Row ``model_agreement`` at every corner, with the branch admittances printed beside
       the transistors'. The planted fault ``tests/faults/tia_model_whole_input.patch``
       doubles the TIA model's first-stage drive and must fail it.
   * - 18
     - The model's current limit is symmetric where the rejamp's first stage pushes about
       412 uA and pulls only about 105 uA.
     - minor
     - Separate source and sink limits fitted from a large-signal run.
     - ``make blocker-transistors`` runs the 5 mA, 50 MHz blocker on the transistors at tt
       beside ``make sweeps`` on the model; the datasheet records both.
   * - 19
     - CI would run without the drawn layout, since signoff builds nothing, and its time was
       underestimated for the extracted core.
     - minor
     - ``make test`` builds the layout before signoff, and the CI time is taken from the
       clean-clone run on the extracted core.
     - The clean-clone run of ``.ci/run``; the README lists the time of each part.
   * - 20
     - The fitted elements are effective values. Fitted to the two-port alone, rejamp's C1
       reads 4.4 pF at tt and 0.8 pF at ss_hot_lowrc, so a model fitted at tt and carried to
       another corner would not hold.
     - minor
     - The model bench fits both amplifiers at each corner from that corner's runs.
     - Row ``model_agreement`` at every corner.
   * - 21
     - A compiled model older than its source runs without the new element, because ngspice
       only warns of an unknown model parameter. The 50 MHz error read 4.2 dB at tt that way.
     - minor
     - ``make model`` rebuilds each compiled file from its source, and the model bench fails
       on the warning.
     - ``tests/test_model.py`` compiles the TIA model and holds its two-port to the element
       equations.
   * - 22
     - The band edge was taken against the 1 MHz gain, which in the low range lies 0.6 to
       1.5 dB below the passband, so the low range read 2.12 to 3.00 MHz where it was 1.57
       to 2.63 MHz, and ff_cold_highrc read above 8 MHz where it was 7.98.
     - serious
     - The -3 dB point is taken against the gain at 100 kHz in both ranges.
     - Rows ``bw``, ``bw_mismatch`` and ``bw_low`` at every corner;
       ``tests/test_figures.py`` reads a 2 MHz pole, whose 1 MHz gain lies 1 dB down, as
       2.0 MHz and not 2.45.
   * - 23
     - Untrimmed, the RC spread fills the band-edge window (1.61 of 1.625 in the 10 MHz range,
       1.68 of 1.65 in the low range), so no centring holds both ends.
     - serious
     - A 4-bit binary CTIA trim in each CTIA part, set from a replica RC by the receiver's
       calibration, which every bench emulates before its own analysis.
     - Every bench prints ``trim_code``; rows ``bw``, ``bw_low`` and ``bw_mismatch`` with
       the code that the calibration picks, the replica drawn with each mismatch sample.
   * - 24
     - A code that restores RTIA times CTIA over-corrects, because the band edge moves 1.0 to
       1.6 times as fast as CTIA.
     - serious
     - A code map fitted from simulation for each range (``scripts/trim_map.py`` from the
       trim bench at the seven corners).
     - The trim bench prints the band edge at every code in both ranges; the fit and the
       trimmed edges are in the datasheet, and ``tests/test_trim.py`` recovers a known map.
   * - 25
     - Trim units of one range load another: with every unit on its bit alone, code 7 puts
       33 pF of low-bank units beside the 44 pF CTIA in the 10 MHz range.
     - serious
     - Each low-bank trim switch is driven by its bit and sel together, decoded by static
       gates in range_driver.
     - Own rows ``trim_span`` and ``trim_span_low`` (band edge at code 0 over code 15 in each
       range) at every corner, and the trim bench fails when a code step does not lower the
       edge.
   * - 26
     - The macromodels cannot clip, so the compression stretch row cannot fail on them.
     - serious
     - A smooth rail limit at each model output, fitted from a large-swing run.
     - ``make blocker-transistors`` runs the 5 mA blocker at 20 and 50 MHz on the
       transistors beside ``make sweeps`` on the model; the datasheet records both.
   * - 27
     - Smaller findings on the landed cells: the TIA's low-range Miller switch was the bank's
       Rc, the rejamp CMFB tails keep 7 mV of saturation margin at ss_cold_lowrc, the zin
       figure kept the source in parallel, row 3 above claimed gm/Id of 12, and the drawn
       rejamp is not balanced in its top devices, current sources and input wiring.
     - minor
     - The zin figure takes the source out and row 3 is corrected. The Miller bank, the CMFB
       tails and the drawn balance are given under Open findings below.
     - ``tests/test_figures.py`` takes a known source out of a known impedance.
   * - 28
     - The wide range's loops were budgeted at tt, where a check of the principle gave 46 to 57
       degrees, while today's margins fall 2 to 14 degrees from tt to their worst corner and
       about 5 pF at the TIA output and 3 pF of off Cfb unit at each rejamp output do not
       halve.
     - serious
     - The wide loops were designed at ss_hot_lowrc with every off bank in place. The TIA's
       common-mode loop, at 27.5 degrees there with half of Cc, gets a 4 pF lag on its CMFB
       sense node in the 20 MHz range; rejamp keeps three quarters of Ccomp.
     - Row ``pm_wide`` (loops bench, worst of the four margins in the 20 MHz range) at every
       corner.
   * - 29
     - Both Miller capacitors must switch with the range, and rejamp's switch changes the drawn
       core. Left whole, the TIA would cross inside the 20 MHz band.
     - serious
     - Half of the TIA's Cc and a quarter of rejamp's Ccomp sit behind transmission gates that
       ``wide`` opens, each with its own zero resistor; rejamp gains the pin ``wide`` and is
       drawn again.
     - ``signoff/rejamp.toml`` (DRC, LVS, ``rejamp_ugf`` on the new drawing) and the loops
       rows in every range; every filter row runs on the new extraction.
   * - 30
     - The wide range and the offset loop nearly double CI, to about 55 CPU minutes more.
     - minor
     - The tone benches read one coherent period or microsecond after a short settling time
       (the 10 MHz product over 100 ns, the 20 MHz one over 50 ns, the 1 MHz tone from
       0.5 us), and the wide noise, im3 and function decks include the 10 MHz ones.
     - The clean-clone run of ``.ci/run``; the README lists the time of each part.

Open findings
-------------

Row 27's smaller findings stand as follows.

- The TIA's low-range Miller bank now has a 4.5 kOhm rppd Rc behind a 40 um switch, and its
  low-range margin reads 59.3 degrees or more at every corner (design notes, TIA op-amp).
- The rejamp CMFB pair devices are W 60 um in 8 fingers at L 0.5 um in the redrawn core. From
  an operating point of its extraction in the open-loop deck (run once outside CI), the CMFB
  tails keep 28.0 mV of saturation margin (Vds - Vdsat) at ss_cold_lowrc and ss_cold_highrc,
  43 mV or more at the hot slow corners and 120 mV or more at tt and ff_cold_lowrc.
- The redrawn rejamp is balanced as below. The capacitances are wiring from
  ``signoff extract signoff/rejamp.toml rejamp``, and a centroid is the mean finger position
  from the cell's centre line.

.. list-table::
   :header-rows: 1

   * - figure
     - previous drawing
     - this drawing
   * - top fingers of each side, left and right of the centre line
     - 13 and 10, centroid 4.26 um off
     - 12 and 11, centroid 0.05 um off
   * - branch, fast and slow common-mode sources
     - one side each, 30 to 40 um off
     - fast and slow sources on the centre line, branch sources side by side 3.1 um off
   * - fold_n to drive_p, fold_p to drive_n
     - 6.5 fF, 0.3 fF
     - 0.5 fF, 0.3 fF
   * - inp, inn
     - 39.1 fF, 45.4 fF
     - 39.8 fF, 40.4 fF
   * - fold_p, fold_n
     - 113.7 fF, 127.6 fF
     - 134.3 fF, 134.7 fF
   * - drive_p, drive_n
     - 101.7 fF, 104.6 fF
     - 94.6 fF, 94.8 fF
   * - outp, outn
     - 224.9 fF, 243.3 fF
     - 237.2 fF, 237.4 fF
