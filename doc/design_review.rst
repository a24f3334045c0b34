Design review
=============

The plan was reviewed twice before and during the first cut. The first review produced thirteen
findings, each folded into the plan. The second listed four cases found by reading the plan and the
specification. A third round (R1 to R5) read the revised plan after the first cut, and a fourth read
the changes that the second cut made to the plan while it was built. Each row below gives the failing case, its severity, the fix or the reason for none,
the run that covers it and what that run showed. All figures come from the schematic in ngspice 45
(`signoff sim` on signoff/biquad.toml, gmin 1e-15) unless a row says otherwise. Runs marked
`make review` are the design runs of that target, made once and recorded here, failures too.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - The floating gates give the OTA a common-mode gain of about 2.8 from summing node to output.
       A branch inverted by crossed wires returns common-mode charge with the wrong sign, so the
       common mode runs to a rail within a microsecond.
     - Blocks filter_gain, filter_thd, startup_cm
     - Every differential inversion is made by switch phasing. C1, C3 and C4 are inverting branches,
       C2 is delayed and non-inverting, and no branch crosses the halves.
     - cm_step bench at tt in H and L (`make review`): no tone, 10 mV common-mode step one clock
       after pu, common mode of v1 and of the outputs every clock for 10 us
     - Over the last microsecond, tt, H: 10.5 mV on v1 and 8.4 mV on the outputs; tt, L: 9.5 mV and
       6.8 mV. Both settle within 20 clocks of the step and then hold to 0.1 mV, no drift
       (cm_step.txt). Held.
   * - 2
     - During pu the integrating capacitors were shorted with the summing nodes at vcmi, so 5.3 pC
       had to flow through vcmi at release and the outputs were still 270 mV low at the read in L.
     - Blocks startup_cm, startup_gates
     - During pu the summing nodes are held at vcmi and the outputs at vcm, so CA and CB keep the
       operating charge. Cc is precharged to vcm - vcmfb0 and cmc is held at vcmfb0.
     - start bench at ss_cold, ss_hot and ff_hot in both ranges, printing the voltage across CA and CB
       at the release edge and the charge drawn from vcmi after it (`make review`)
     - CA and CB carry 0.18 V to 0.71 V at the release, the operating charge vcm - vcmi of each
       corner. The charge drawn from vcmi in the following microsecond, which includes the normal
       sampling of 20 (H) or 5 (L) clock periods, is 0.3 pC to 3.0 pC. startup_cm holds except at
       ss_cold in L (53.8 mV against 50 mV), where vbn is still settling when pu falls and the mid-rail
       CMFB switches barely conduct (start.txt). Listed.
   * - 3
     - Settling in H at the slow corner with high capacitors took 20.1 ns before switches, with α of
       0.57 on the PMOS sources.
     - Blocks settle_h
     - Budget at ss_hot with high passives, about 1.5 pF to 2 pF on the PMOS gates and 1.4 pF on the
       NMOS gates, switch Ron·C well under the time constant.
     - settle bench at ss_hot and ss_cold, printing t_ns and the fitted time constant; on-resistance
       tables at every corner (`python3 sizing/tgate_ron.py`)
     - t_ns in H: 22.5 at ss_hot (tau 2.70 ns) and 22.4 at ss_cold (tau 2.84 ns), so settle_h misses
       at both slow corners; 17.0 at tt and 13.4 at ff_hot. The sized gates give Ron·C of 0.27 ns at
       ss_hot (ota.txt, build/sizing/ron_summary.csv). Two attempts recorded in the note on settling at
       the slow corners. The second cut found that the settle fixture loaded the OTA more than the
       parent does (third round, R1): with the fixture made a copy of integrator 2, t_ns is 19.0 at
       ss_hot and 18.5 at ss_cold. Fixed.
   * - 4
     - The gain read at 0 Hz misses the boost, because Cb is open there.
     - Blocks ota_gain, ota_gain_mismatch
     - The DC gain is the plateau above the pseudo-resistor corner, read at 1 kHz ("A new class AB
       folded-cascode operational amplifier", Section 3, equation (6)). The 0 Hz gain is printed
       beside it and kept above 55 dB too.
     - ota_ac at every corner, printing dc_gain_db, gain_0hz_db and fp_hz (`make review`)
     - Plateau 68.1 dB (ff_hot, H) to 75.5 dB; 0 Hz gain 61.1 dB to 67.6 dB; fp 9.8 Hz to 17.4 Hz.
       The 8 mismatch samples at tt give 72.1 dB to 73.0 dB in H and 74.5 dB to 75.4 dB in L
       (ota.txt, ota_mismatch.txt). Held.
   * - 5
     - With equal scaling v1 swings 1.43 times the output, past the top stack of OTA 1 at 1.62 V.
     - Degrades filter_thd at the slow corners
     - Integrator 1 scaled up (C3 = 7 units, CA = 23 units).
     - tone at ss_hot and ss_cold, printing the v1 crest per side and the least VSD of OTA 1's top
       devices (`make review`)
     - v1 crest 1.15 V at ss_hot, least top-stack VSD 0.125 V (the cascode), THD -79.6 dBc.
       At ss_cold the crest is 1.20 V with 0.18 V left, and the THD of -23.8 dBc there comes from
       the switches of finding 11 (filter.txt). Held at ss_hot, listed at ss_cold.
   * - 6
     - With vcmi at 0.3 VDD the pair's source would sit above the rail at ss_cold and the tail would
       keep 40 mV.
     - Blocks every OTA row at ss_cold
     - vcmi comes from a replica of the pair and tail (VDD minus the tail drop minus the pair's VSG),
       decoupled by a 10 pF MIM.
     - ota_op at every corner, printing tail VSD, pair VSG and tail current (`make review`)
     - Tail VSD 0.214 V (ss_cold) to 0.379 V (ff_hot), pair VSG 0.886 V to 1.113 V, tail current
       193 uA to 413 uA (ota.txt). Held.
   * - 7
     - A cut-off pseudo-resistor (1e13 to 1e14 Ω) lets gmin and junction leakage at 85 C walk the
       floating gates by hundreds of millivolts.
     - Blocks ota_gain, pm_diff, pm_cmfb, noise_h
     - NMOS pseudo-resistors in weak inversion from replica gate lines (vprn, vprp), 4 GΩ to 7 GΩ at
       every corner, with their bodies on their own line. gmin 1e-15. Every bench that starts from an
       operating point withholds its figures if a gate sits more than 1 mV from its line.
     - ota_op at every corner with gmin 1e-15 and with 1e-12 (`make review`)
     - The gates sit at most 1.7e-5 mV from their lines with gmin 1e-15 and at most 0.062 mV with
       1e-12 at every corner (ota.txt). Held.
   * - 8
     - Each floating gate carries kT/C of its own below fp, which from 10 Hz adds about 350 uV at the
       input at ff_hot.
     - Blocks noise_h
     - fp stays under 50 Hz and the band starts at 1 kHz. The noise bench prints the floating-gate
       term on its own.
     - noise at ff_hot, listing each term and the band edges (`make review`)
     - ff_hot: OTA 1 92.8 uV, OTA 2 70.0 uV, floating gates 8.5 uV, kT/C 86.8 uV, total 145.3 uV
       from 1 kHz to 1 MHz; fp 16.3 Hz (ota.txt). Held, with 3% margin.
   * - 9
     - A start bench that read its last sample and compared the run with itself passed a bias that
       never started.
     - Blocks the meaning of startup_bias, startup_cm, startup_gates
     - The reference current comes from a separate bias instance held on its running branch and checked
       against the beta-multiplier relation. The rows read the worst common-mode error over the last
       clock period before the read, and the gates at its two settled instants, against that bias.
     - Planted fault tests/faults/dead_startup.patch (XSTART's gate tied to vss) must fail the project
       row bias_start_us, on the bias alone through the same ramp, at every corner and range
       (signoff's faults check in CI)
     - With the patch applied to a copy, the bias_start bench at tt (`signoff sim`) prints no bias_us in
       either range, so bias_start_us fails as missing, while the clean project prints 0 us. A bias
       that has not started also leaves every start figure unprinted. The faults check of
       `signoff run` covers every corner and range in CI.
   * - 10
     - A synchroniser that resets to H stretches pu to 1.2 us in L, and a release on a clock edge
       races.
     - Degrades startup_cm in L
     - The synchroniser and rng reset to L. Benches release rst_n between clock edges.
     - start bench, which prints pu_fall_us, and range_change, which prints pu_cycles; the
       self-checking controller bench comes with the logic's own bench
     - pu falls 4 clocks after the release in L (10.8 us) and 18 in H (11.0 us, two synchroniser
       cycles and the count of 16) at every corner (start.txt). pug follows 2 clocks later in L
       (11.2 us) and 8 in H (11.4 us), `signoff sim` of the start bench at the four corners. The
       self-checking bench is not built yet and is listed.
   * - 11
     - No plain transmission gate conducts near 0.9 V at ss_cold (80 kΩ for 10/20 um), because the two
       thresholds add up to more than 1.62 V.
     - Blocks filter_gain, filter_thd, settle_h, settle_l and the start rows at ss_cold
     - Attempt 1: switches sized for ss_hot. Attempt 2: a boosted NMOS gate drive (see the second
       review, case 2). The rows stay in CI at ss_cold and are recorded attempt by attempt.
     - On-resistance table of the sized gates at every corner and crossing; tone and settle at ss_cold
       (`make review`)
     - Attempt 1 (plain gates, 80/160): 9.96 kΩ at 0.9 V at ss_cold, tone +1.04 dB and -23.8 dBc
       (filter.txt; +0.60 dB and -25.7 dBc before the stiffer vcmi follower). Attempt 2 (boosted nfet gates, second review case 2): 159 Ω, tone -0.33 dB and
       -39.7 dBc at ss_cold, not adopted. A probed run of that tone showed the floating gates 160 mV to
       190 mV from their lines after pu, because the lines and vcmi were still settling when pu fell.
       Attempt 3 (boosted nfet gates in the parent on two lines, switches resized to 24/48, 32/64 and
       54/108 um, CMFB on the delayed phases): tone 0.095 dB and -86.6 dBc at ss_cold, filter_gain and
       filter_thd met at the four corners (tone runs of `signoff sim`, note on the boosted drive of the
       mid-rail switches). Fixed for the tone; settle and start not rerun.
   * - 12
     - A CMFB phase-margin probe at cmc sees no crossover, because the loop through the summing nodes
       and floating gates is stronger than the CMFB slice.
     - Blocks pm_cmfb
     - The common-mode loop is broken at the outputs.
     - loop bench printing pm_cmfb_deg from the output break beside pm_cmfb_cmc_deg from a cmc break
     - Output break: pm_cmfb 81.3° to 82.5° in both ranges. cmc break: no crossover at any corner
       (pm_cmfb_cmc_deg = -999, loop gain peaks at -0.3 dB to -3.3 dB) (ota.txt). Held.
   * - 13
     - Switches sized for a slow corner need several times the planned gate capacitance, and the
       settling fix adds OTA current.
     - Degrades power_h margin
     - Budget 0.35 mW of clock buffers and 1.1 mW for each OTA.
     - power bench at tt in both ranges, split by supply branch
     - tt, H: 2.69 mW, of which OTA 1 1.03 mW, OTA 2 1.04 mW, phase buffers 0.30 mW, bias and
       the rest 0.33 mW. tt, L: 0.84 mW (filter.txt). Held.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 22 22

   * - #
     - Case
     - Fix
     - Test or run
     - Result
   * - 1
     - PMOS pseudo-resistors and power-up switches on vbp cannot conduct at ss_cold, where vbp sits near
       0.42 V, and one vpr line cannot serve vbn and vbp, which cross between corners.
     - NMOS pseudo-resistors and NMOS power-up switches on both sides, with two gate lines (vprn, vprp)
       from replicas that sit on vbn and vbp.
     - Operating point of the bias at every corner with a 1 mV test device on each line (scratch deck,
       recorded in doc/notes/ota-pseudo-resistor-nmos.md); ota_ac fp_hz at every corner
     - A PMOS on vbp with its gate at vss reads 2.1e13 Ω at ss_cold and 0.4 MΩ at ff_hot, so the case
       held. The NMOS pseudo-resistors read 4.2 GΩ to 6.3 GΩ at the four corners. Fixed.
   * - 2
     - At ss_cold the mid-rail switches cannot settle a 1 pF capacitor, and plain sizing cannot show
       the rows out of reach while a boosted gate drive could meet them.
     - A boosted NMOS gate drive for the mid-rail switches, within the 1.98 V rating.
     - On-resistance table of the boosted gate; tone at tt and ss_cold with it
     - The case held: plain gates give 9.96 kΩ at ss_cold. The boosted driver (cells/clkboost.spice)
       gives 159 Ω and moves the ss_cold gain to -0.33 dB, but the THD stays at -39.7 dBc and the
       output common-mode kicks at tt grow from 14 mV to 46 mV, so it is not in the parent yet.
       The third attempt puts it in the parent on two lines with smaller switches: tone at ss_cold
       0.095 dB and -86.6 dBc, range_change cm_error_mv 32.4 at tt, switch bench rows met except the
       off-state terminal pairs at ff_hot (2.057 V against 1.98 V), listed (note on the boosted drive of
       the mid-rail switches). Fixed for the tone. The off-state row had two more attempts on the
       switch bench at ff_hot: wider holders in clkboost (2.048 V) and wider holders with the
       delayed-phase buffers at drive 16 (2.143 V, the faster edges kick harder). It stays listed with
       2.048 V as its best figure.
   * - 3
     - A change of rng_in to L before the clock slows gives a pu of 4 cycles at 20 MHz (0.2 us).
     - The controller counts 16 cycles after every range change and 4 only after a reset in L.
       vcmi no longer moves with the range.
     - range_change bench (H to L at 20 MHz, clock slowed 1 us later, read 2 us after that), project
       rows range_change_cm and range_change_gates
     - The case held for the plan's controller. pu now lasts 16 cycles after the change at every corner.
       cm_error_mv 10.3 to 21.7 and gate_error_mv 3.1 to 8.5 at the four corners, both met
       (filter.txt). Fixed.
   * - 4
     - The start rows could pass while pu still held the nodes they measure.
     - rst_n is released a little after the ramp, and the start bench withholds its figures unless pu
       and pug have been low for at least one full clock period before the read window.
     - start bench at every corner in both ranges
     - The case held for the plan's bench. rst_n is released 112.4 ns after the ramp, pu falls at
       11.0 us (H) and 10.8 us (L), and no start figure is printed unless pu was low for a full clock
       before the window (start.txt). Fixed.

Third round: the plan after the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Settle bench in H at ss_hot. A core that matches the OTA's gm devices still sets gm at k/R,
       and the core resistor is 18% high there while the MIM unit is 13.6% high, so tau reaches
       about 2.5 ns and the step 21.2 ns with the first cut's 3.9 ns outside the exponential part.
     - Blocks settle_h
     - Budget 2.5 ns at the slow corners and 2 ns outside the exponential part, tau at most 1.94 ns
       at tt. Fallback: a core resistor made of a switched MIM unit.
     - settle at every corner printing t_ns, tau_ns and outside_ns (`signoff run`), and at the
       crossings (`make crossings`)
     - The misses came from the bench. Its copy of integrator 2 hung C2 on a plate of its own with
       80/160 um gates beside C4's 100/200 um gates, and its CMFB shared charge in the integrating
       phase, none of which the parent does (note on the settle fixture load). With the fixture made a
       copy of the parent: t_ns 18.5 (ss_cold), 19.0 (ss_hot), 14.6 (tt), 11.4 (ff_hot); tau 2.06,
       2.13, 1.66 and 1.27 ns; outside_ns 4.2 at both slow corners, still twice the budget.
       The bias and the OTA are unchanged. The switched-MIM fallback was not built: such a resistor
       has no DC path, so the AC benches (ota_ac, loop, noise) would lose their bias. Fixed, with
       1.0 ns of margin at ss_hot.
   * - R2
     - A clkboost on p1 or p2 for the CMFB sees only its small gates, so its capacitor lifts the line
       to 2.8 V at 1.62 V and 3.4 V at 1.98 V.
     - Breaks device ratings
     - Exactly two boosted lines, on p1d and p2d. The CMFB's NMOS take them and its PMOS take p1dqb
       and p2dqb. The boost capacitor is the parameter side of clkboost, 7 um against 0.23 mm of gates.
     - switch bench printing boost_high_v at every corner (`signoff run`)
     - 1.99 V at ss_cold, 1.96 V at ss_hot, 2.14 V at tt, 2.30 V at ff_hot and 2.32 V at ff_hot at
       -40 C (`signoff sim` of the switch bench). Fixed.
   * - R3
     - Every mid-rail NMOS sees 2.15 V to 2.39 V from gate to body, and the precharge pfet's drain
       junction is forward biased by the whole boost.
     - Breaks device ratings
     - The oxide rule is gate to channel while a switch conducts and every terminal pair while it is
       off. The precharge well rests at vdd and is lifted with the line by its own small kick (a
       cross-coupled pair between q and the line still left 0.39 V). The pull-down cascode sits in its
       own p-well on deep n-well.
     - switch bench printing gate_channel_v, off_terminal_v and junction_forward_v at every corner
       (project rows, `signoff run`)
     - gate_channel_v 1.46 V to 1.81 V and junction_forward_v 0.11 V to 0.15 V, both met.
       off_terminal_v misses at ff_hot with 2.057 V against 1.98 V, from edge excursions of
       rail-to-rail nodes at 1.98 V (2.006 V on every switch pfet from the phase buffers' own dip),
       not from the lifted lines (note on the boosted drive of the mid-rail switches). Listed.
   * - R4
     - The boost cost 0.06 mW in L in the first cut, so two more drivers would put power_l near
       0.91 mW.
     - Threatens power_l
     - Budget 0.87 mW in L with two boosted lines. Optionally run the vcmi sink at 60 uA only while pu
       is high.
     - power bench at tt in both ranges, split by branch with the boosted drivers as their own branch
       (`signoff run`)
     - H: 2.71 mW (OTA 1 1.03, OTA 2 1.05, phase buffers 0.13, boosted drivers 0.21, bias and the rest
       0.29). L: 0.846 mW, of which the drivers take 0.075 mW. A vcmi sink cut to 30 uA after pu
       raised startup_gates at ss_cold in H to 11.5 mV (note on the gate release), so it was not
       adopted. Held.
   * - R5
     - At ff_hot with a 2 GΩ pseudo-resistor and 1 pF on the M3 gates fp is about 71 Hz, so the 1 kHz
       read is only 14 times fp.
     - Degrades the ota_gain reading and noise_h margin
     - R (Cb + Cgg) at least 3.2 ms at every corner.
     - ota_ac printing fp_hz at every corner (`signoff sim`) and crossing (`make crossings`)
     - fp 9.8 Hz to 17.4 Hz at the four corners and 11.1 Hz to 17.0 Hz at the five crossings in both
       ranges. The plateau gain stays at 67.4 dB or more and the 0 Hz gain at 60.4 dB or more. Held.

Fourth round: changes made while building the second cut
--------------------------------------------------------

Three changes departed from the plan. The controller runs in the benches as XSPICE gates that Yosys
maps from the same RTL, in place of d_cosim, because the Icarus shim cannot step back after a rejected
step and any XSPICE device holds ngspice at trtol 1 unless the deck sets xtrtol (note on the time step
of the whole-filter benches). pug falls a count of clocks after pu that depends on the sequence (note
on the gate release). The precharge well of clkboost is lifted by its own kick instead of a
cross-coupled pair (note on the boosted drive). One independent reader, with the specification, the
plan, the earlier reviews and the netlists, worked these through by reading and hand calculation and
one short run of the switch bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - The switch bench stopped at three periods, and with p1 now starting high its third p1 rise fell
       on the last time point, so nonoverlap_ns was never printed.
     - Blocks switch_nonoverlap, and with it the other switch rows
     - Read the second p1 edge, which closes the second period.
     - switch bench at the four corners (`signoff run`)
     - nonoverlap_ns 0.82 ns (ss_cold) to 0.91 ns (ff_hot), and every switch figure printed. Fixed.
   * - 2
     - After a change from H to L made at 20 MHz, pug fell 2 clocks of 50 ns after pu, because the
       count came from the new range.
     - Threatens range_change_gates and range_change_cm
     - The count after reset keeps 2 clocks, and every count started by a range change holds pug 8
       clocks (note on the pug count after a change to range L).
     - range_change at the four corners, printing the pu and pug falls (`signoff run`)
     - pug now falls at 5.2 us, after the clock slows and a full clock before the read window.
       gate_error_mv 1.1 to 2.9 and cm_error_mv 25.1 to 35.8, both met. Fixed.
   * - 3
     - The delayed-phase switches give Ron·C of 0.76 ns to 0.82 ns at ss_cold, about three times a
       tenth of the time constant.
     - Could block settle_h and the tone at ss_cold
     - None. The plan sizes the switches at ss_hot, and three times the width would triple the charge
       kicked into the OTA outputs.
     - settle and tone at ss_cold with the parent's switches (`signoff run`)
     - settle 18.5 ns and tone 0.095 dB and -79.5 dBc at ss_cold, both met. Held without a change.

Checked without a fault: the controller's counts after reset in both ranges (pu and pug fall at 10.8 us
and 11.2 us in L, 11.0 us and 11.4 us in H), the reset values of every flop of the gate netlist, the
bias line drive logic and its release after the gate switches open, the boosted level and the precharge
well kick at tt, the CMFB's phases, and the gate load of each boosted line (0.23 mm).

Crossings
---------

`make crossings` ran the shortest bench of each block once at the five crossings of review/review.toml
(ss_cold_low_rc, ff_hot_low_vdd, ff_hot_high_rc, ff_cold and ff_cold_low_vdd) in both ranges, on the
schematic (build/review/crossings.txt).

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Bench
     - Figures over the five crossings
     - Outcome
   * - ota_ac
     - plateau gain 67.4 dB (ff_hot_low_vdd, H) to 75.7 dB, fp 11.1 Hz to 17.0 Hz
     - ota_gain met, fp under 50 Hz
   * - loop
     - pm_diff 80.2° (ss_cold_low_rc, H) or more, pm_cmfb 81.0° or more
     - pm_diff and pm_cmfb met
   * - settle
     - H: 12.5 ns to 17.1 ns (ff_hot_high_rc, tau 1.95 ns); L: 29.4 ns to 44.3 ns
     - settle_h and settle_l met
   * - switch
     - boosted line 1.89 V to 2.35 V (ff_cold), gate to channel 1.40 V to 1.86 V, junction forward bias
       0.08 V to 0.19 V, non-overlap 0.82 ns or more; off-state terminal pairs 2.047 V at ff_cold and
       2.058 V at ff_hot_high_rc
     - off-state terminal pairs miss at the two crossings at 1.98 V, as at ff_hot, and stay listed under
       that row; the rest met
   * - bias_start
     - 0 us in both ranges
     - met

Mismatch at the cold corner
---------------------------

`make mismatch` ran eight fixed-seed mismatch samples of the tone in H and of the start in L at ss_cold,
on the schematic (build/review/mismatch_tone.txt and mismatch_start.txt).

- Tone: gain 0.092 dB to 0.098 dB and THD -84.4 dBc to -78.4 dBc. The worst sample (sample 2,
  -78.4 dBc) keeps 18 dB of margin.
- Start in L: cm_error_mv 27.1 to 44.4 (worst, sample 5) and gate_error_mv 2.2 to 13.0 (worst,
  sample 2) in the five samples that printed. Three of the eight gate errors lie above 10 mV
  (10.3, 11.0 and 13.0). Three samples printed nothing, because the bias was 5.2% to 8.3% from the
  reference at the read. The bench then took its reference current and its gate lines from a second
  bias instance, which under mismatch draws its own mismatch, so these figures mix the difference
  between two biases with the error of the floating gates. The bench has since taken its reference
  from the device's own bias (section on the extracted OTA below).

Layout of the OTA core
----------------------

The OTA core is drawn by layout/ota.py and judged by `signoff run signoff/ota.toml`: DRC in Magic's
full rules and the kit's KLayout deck, LVS in netgen, capacitance-only extraction and ota_gain on the
extracted netlist. Every row of signoff/biquad.toml whose bench holds an OTA runs on the same extracted
netlist with its parallel fingers merged (note on the run time of the extracted OTA). The layout fault
(tests/faults/pair_drain_name.patch) types the inn drain of the input pair as foldn, a copy-and-paste slip
in the script's row list, and is caught by LVS. Its earlier form left off one drain strap through a branch
added to the script.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Case
     - What was run or read, and what it showed
     - Outcome
   * - Finger counts against the model bins
     - The kit's pfet_01v8 bins were read before a run: 16 fingers of 6.9 um for XM9 to XM12 fall in
       another bin than the 7.35 um bias replica
     - Kept 15 fingers of 7.35 um, with single units at the row's ends (note on the model bins)
   * - Coupling onto the floating gates
     - `signoff extract`: cmc 6.35 fF to gn_outn against 2.05 fF to gn_outp with the control bus at the
       edge
     - Control buses between the two floating-gate buses, 4.9 fF to each after the wider gate-bus pitch
       (note on bus coupling)
   * - Whole-filter run time on the extracted OTA
     - Tone at tt, H: 676 s with one instance per finger, against about 300 s on the schematic
     - Fingers merged into named instances, run time back to that of the schematic
   * - noise_h on the extracted OTA
     - First whole run: 150.75 uV at ff_hot, H, with the OTA's input capacitance at 971 fF against
       754 fF on the schematic. The largest additions are the bottom plates of Cb to substrate
       (about 55 fF on inp), the coupling between the inp and inn plates, and some 40 fF of wiring on
       each floating gate, which lowers the coupling ratio
     - Input pair and its replicas shortened from L 0.35 um to 0.3 um, wider space between the inp and
       inn plates, a tail bus between the inp and inn gate buses, and a wider gate-bus pitch: input
       capacitance 917 fF and noise 148.9 uV at ff_hot (`signoff sim ... noise --corner ff_hot`)

Crossings and mismatch on the extracted OTA
-------------------------------------------

The crossing and cold mismatch runs of the sections above were made again with the OTA extracted from
its final layout (the commands of `make crossings` and `make mismatch`, logs in build/review/).

- Crossings: ota_gain 65.4 dB or more (ff_hot_low_vdd, H), fp 7.2 Hz to 10.7 Hz, pm_diff 79.6° or more
  and pm_cmfb 81.2° or more (ss_cold_low_rc, H). settle in H took 12.7 ns to 17.4 ns (ff_hot_high_rc,
  tau 2.02 ns) and in L 27.8 ns to 44.2 ns. The switch and bias_start figures hold no OTA and are those
  of the earlier table. Every OTA row is met at the five crossings.
- Tone at ss_cold, eight samples: gain 0.091 dB to 0.096 dB and THD -84.9 dBc to -78.3 dBc (sample 2).
- Start at ss_cold in L, eight samples, with the reference taken from an operating point of the
  filter's own bias (note on the start reference point): every sample printed, with bias_us 0,
  cm_error_mv 22.0 to 48.6 (sample 3) and gate_error_mv 3.6 to 11.4 (sample 2). Samples 1, 2 and 4 lie
  above 10 mV (10.3, 11.4 and 10.3), each from one gate pair that sits off its line in common mode, so
  start_mismatch stays open on the gates. The same seeds on the earlier bench with a second bias
  printed six samples.

Controller bench and flow
-------------------------

The controller is judged by its own bench (tb/biquad_ctrl_tb.sv against a reference model written from
the plan's Controller section and the notes on the pug counts), a reset test on the RTL and on the Yosys
gates that the whole-filter benches simulate, and an ngspice check of those gates driving their output
buffers (`signoff sim signoff/biquad.toml ctrl`: 14,926 cycles compared, failures 0, unknown outputs 0).
The logic fault (tests/faults/change_waits_for_count.patch) makes a range change wait for a running count
and gives 6,670 failures in a patched copy. Reading the bench against the plan found four differences,
none of which changed the RTL:

- pug falls 2 clocks after pu after a reset and 8 after a range change, where the plan says one fixed
  count (note on the pug count after a range change).
- The benches run the controller as XSPICE gates, where the plan says d_cosim (note on the bench time
  step).
- The reset count of 4 clocks counts rising edges, so with rst_n released between edges pu stays high
  for 3 to 4 periods after the release.
- A glitch on rng_in that spans a clock edge passes the synchroniser in a zero-delay simulation, so rng
  moves for one clock and the count restarts twice. The bench expects that outcome. In silicon such a
  glitch may resolve either way, and both end with rng at rng_in after a full change count.

flow/run.sh takes the controller through the stock OpenROAD flow on sky130hd (43 cells, 11 flops) and
times the routed block one Liberty corner at a time, with the SDC's 5% derates. Each corner's OpenRCX
extraction is written as SPEF and read back before timing, and the bench fails if any loaded driver is
left without parasitics: setup slack 37.31 ns and hold slack 0.70 ns at ss_n40C_1v60, 39.10 ns and
0.20 ns at ff_n40C_1v95, 0 unannotated drivers, and no routing violation (`signoff sim
signoff/biquad.toml flow`). Without the SPEF read back, OpenSTA had reported 59 unannotated drivers and
timed the block with no wire load (37.44 ns and 0.68 ns, 39.13 ns and 0.19 ns). At 1.60 V these cells are slower at -40 C
than at 100 C, so the cold view is the slow corner. The kit has no Liberty at 1.98 V, so fast-corner hold
is judged at 1.95 V, and the slow view's 1.60 V lies just below the 1.62 V of the specification.

Model
-----

model/ steps both integrators half-cycle by half-cycle with parameters from block simulations at each
corner (plateau gain from ota_ac, time constant and slew current from a step on the settle fixture, the
OTAs' summing-node noise and the OTA input capacitance from a .noise deck, the unit capacitance) and the
unit counts of cells/caparrays.spice. `signoff sim signoff/biquad.toml model agree` with the OTA
extracted gave corners of 981.9 kHz to 982.5 kHz in H and 245.60 kHz to 245.63 kHz in L at the four
corners, against an ideal z-domain corner of 983.04 kHz and 245.76 kHz (0.983 of fs/20, 0.139 dB of
peaking), and model minus transistors at 250 kHz of -0.0003 dB to -0.0043 dB. The circuit fault
tests/faults/damping_unit.patch puts an eighth unit into C4 and moves the corner to 866 kHz at every
corner, so model_corner_h fails. The tests in python/tests/test_model.py check the ideal pair against
the z-domain corner, a finite gain against the LDI formula, a known slew limit and seeded noise.

Not checked so far, and so not claimed:

- The model's noise was lower than the noise bench's estimate at the last landing, because it referred
  the summing-node noise without the OTA input capacitance and the bench counted the in-band white part
  twice. Both now follow the half-cycle charge recursion (R7), and the noise bench prints the model's
  figure for each term beside its own. That is the same recursion checked twice, so the independent
  check is `make noise-transient`, which reads 1.5 dB to 2.3 dB below the estimate and is listed in
  signoff/pending.
- The model's settling law gives about 12 ns to 0.1% for the settle fixture by hand, against 14.8 ns
  from settle.sp at tt. The agreement at 250 kHz is insensitive to it.
- SFDR reflects only the slew nonlinearity.

Review of the drawn OTA (R6 to R16)
-----------------------------------

A further round read the design with the OTA drawn, as a new user would from a clean clone, and the plan
for drawing the rest. The runs below are on the OTA as redrawn for the settling counts (extracted, fingers
merged) with every other block on its schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R6
     - The kit's MIM model has no bottom-plate parasitic, while Magic extracts about 3 fF a unit, and the
       top-plate wiring adds about 50 fF on each summing node. Drawing the networks would take settle_h
       at ss_hot from 19.3 ns to about 20.4 ns.
     - Blocks settle_h once drawn
     - Every typed-out array unit carries 2.88 fF to vss and each summing node 50 fF, as labelled
       estimates. Target at most 18 ns at ss_hot before drawing, by sizing or by the switched-MIM core.
     - settle at every corner with the estimates (`signoff sim`), sizing attempts on scratch copies
       (note on the settling margin)
     - With the estimates, the landed OTA read 19.71 ns. Larger Cb (16 and 22 units), cascodes of twice
       the width and more of the sink on the floating gates reached 17.53 ns, but a CMFB slice of 3
       fingers fails ota_gain_mismatch (24.8 dB at tt in L). The smallest slice that holds every sample
       is 8 fingers, and with it the redrawn OTA reads 18.70 ns at ss_hot, 17.26 ns at ss_cold, 13.94 ns
       at tt and 10.91 ns at ff_hot. settle_h is met with 1.3 ns to spare, and the 18 ns target is
       missed by 0.7 ns after more than three recorded attempts. The switched-MIM core is not built.
       The new counts also raise startup_gates at ss_cold in H from 4.54 mV to 8.25 mV, still met.
   * - R7
     - The noise estimate listed its terms by hand, which reads about 2.5 dB high, because a hold move
       already holds the last integrating sample and C2 samples the output on the edge that ends OTA
       2's integration.
     - Would spend power the budgets do not have
     - Propagate each sample through the half-cycle charge recursion of the netlist's phasing. The model
       injects the same samples.
     - noise bench printing each term beside the model's (`signoff run`); `make noise-transient`
     - The recursion is derived in the note on the noise estimate recursion and solved in model/noise.py.
       It showed that slow noise on summing node 1 refers by (C1 + C2 + Ct)/C1, not with Cp, and that
       OTA 2's hold sample reaches the output alone. The complete estimate on the redrawn OTA reads
       106.3 uV at tt, 89.2 uV at ss_cold, 110.1 uV at ss_hot and 122.3 uV at ff_hot in H, and 120.7 uV
       at ff_hot in L, and the model's terms agree within 0.044 dB. `make noise-transient` at tt in H
       reads 1.5 dB (4,800 clocks) and 2.3 dB (2,400 clocks, second seed) below the recursion for the
       same sources, in OTA 2's samples, cause not found. Fixed, with the transient check listed.
   * - R8
     - Magic's netlists give every finger its own instance, which would scale CI to 55 to 75 minutes
       once every leaf is drawn.
     - Blocks CI's 30-minute aim
     - Every drawn leaf is simulated from a merged extraction that keeps every capacitor. CI time is a
       budget row of the plan.
     - .ci/run's printed wall and CPU time on a clean clone
     - 1,971 s of wall time and 12,010 s (200 minutes) of CPU time on 8 cores, above the budget, in a
       run where each group of benches took 10% to 43% longer than in the run before it (9,625 s, with
       8,105 s and 8,736 s in two earlier runs of the same figures), against 961 s and 104 minutes
       before the tone bench ran at two tone phases and the noise row became a command bench. One tone
       at tt on the redrawn OTA took 335 s of one core. Listed in signoff/pending.
   * - R9
     - The noise bench left out OTA 1's noise on v1 while it holds, which C3 samples (35.1 uV folded at
       ff_hot), so its 148.9 uV read about 151.6 uV under its own referral.
     - Blocks noise_h
     - The complete estimate of R7.
     - As R7
     - OTA 1's hold sample is now a term of its own (22.9 uV at tt, 27.0 uV at ff_hot in H). noise_h
       reads 122.3 uV at ff_hot against 150 uV, inside the 142.5 uV target. Fixed.
   * - R10
     - model/measure.py divided an rms-squared record by 2 again, so a 100 uV white record read
       21.9 uV, and its test accepted 10 uV to 1000 uV.
     - Degrades the model's noise and SNR figures
     - Normalisation fixed and tested with known answers.
     - python/tests (pytest in `make test`)
     - The second division is removed. A white record of known rms reads within 2% and a record of
       twice the rms reads twice as much (python/tests/test_model.py). The old code read 22.5 uV where
       31.6 uV is right. Fixed.
   * - R11
     - flow/run.sh extracted parasitics but never wrote and read SPEF, so OpenSTA reported 59
       unannotated drivers and timed the controller with no wire load.
     - Untrue figure, no slack changes sign
     - SPEF written and read back at each corner. The project row flow_parasitics fails on any loaded
       driver left without parasitics.
     - flow bench (`signoff sim signoff/biquad.toml flow`)
     - 0 unannotated drivers at both corners (2 drivers without a load, an unused half-adder sum and a
       clock-tree dummy, are counted apart). Slacks 37.31 ns and 0.70 ns at the slow corner, 39.10 ns
       and 0.20 ns at the fast one, against 37.44, 0.68, 39.13 and 0.19 ns with no wires. clk carries
       about 3 fF of wire. Fixed.
   * - R12
     - inp carried 180.0 fF and inn 170.5 fF (62.7 fF and 45.8 fF to vss), Cb1 and Cb3 sat 1.88 um
       apart in centroid, dummy gates sat on outp, outn, foldn and foldp, and the bias and pug ports
       lay inside floating-gate metal.
     - Degrades offset and common-mode rejection, blocks the parent's routing
     - Redrawn: a four-quadrant Cb array with the right half mirroring the left and the inputs swapped,
       each Cb about the array centre, every dummy on its rail, the bias ports on met2 to the left edge
       and every port trunk to the top edge. The counts are read from cells/ota.spice.
     - `signoff run signoff/ota.toml` and its extraction; offset samples
     - SIGNOFF PASS. inp 337.7 fF and inn 342.6 fF in all (1.4% apart), 85.5 fF and 86.4 fF to vss
       (1.0%), inp to inn 9.3 fF; all four Cb centroids at the array centre. The layout fault now types
       the inn drain of the pair as foldn and fails LVS. Fixed.
   * - R13
     - The kit's MIM model was read as scaling its mismatch with mf, so each Cb written with m and mult
       would draw a single unit's mismatch.
     - Would overstate the offset and gain spread
     - The kit has two model sets. The combined models that signoff loads scale with mult, as the cells
       were written, and only the ngspice model set reads mf. Every multi-unit MIM in the cells, the
       merged extraction and the bench fixtures now carries m, mult and mf of the same count, which is
       right under both.
     - python/tests/test_mim_spread.py (16 units against 16 separate instances, 100 copies, both model
       sets); ota_gain_mismatch and offset samples
     - Relative sigma of 16 units 0.116% against 0.107% for 16 separate units (combined) and 0.069%
       against 0.074% (ngspice). ota_gain_mismatch 73.2 dB to 75.6 dB at tt. The finding held for the
       bench fixtures only, whose MIMs had m alone. Fixed.
   * - R14
     - Behavioural sources scaled pu, pug and rng with the ramping supply in the start bench, and the
       other filter benches drove the IP from ideal bridge outputs.
     - An ideal source drives an IP block
     - The controller's outputs leave the bridges through the kit's sky130_fd_sc_hd__buf_2 on the
       filter's supply in every filter bench. Bpu, Bpug and Brng are gone, the start bench's reference
       mode is gated in XSPICE ahead of those cells, and the bias start bench drives rng and pug through
       buf_2 and the filter's clkbuf.
     - start at every corner in both ranges, bias_start (`signoff run`)
     - `signoff run`: bias_us at most 0.45 us (ss_cold, H), cm_error_mv at most 32.9 mV (ff_hot, L),
       gate_error_mv at most 8.25 mV (ss_cold, H), with the difference hold and the redrawn OTA. The
       per-clock mean of the common-mode error, now printed beside its peak, is 0.07 mV to 15.8 mV. The
       bias start bench gives bias_us 0 at every corner in both ranges, and the start-up fault still
       fails it. The phases and vcm of the start bench remain sources that follow the supply, as the
       stimulus of the pins. Fixed.
   * - R15
     - The floating gates froze the summing-node difference that the signal leaves when pug falls, so a
       full-scale 250 kHz tone through power-up left -5.66 mV of DC on the output at 0° and +2.46 mV at
       90° (tt, H).
     - Degrades offset at every power-up and range change with a signal present
     - While pug is high, XM7 and XM8 join each integrator's summing nodes and XS9 and XS10 its outputs,
       so no difference is frozen onto the gates. The summing-node shorts are 10 um wide, because at
       1 um the last clock's input charge was still being shared at the release.
     - tone bench printing output_dc_mv, project row tone_output_dc of ±1 mV at every corner with the
       tone at 0° and 90° (`signoff run`); offset samples; `make mismatch`
     - tone_output_dc -0.39 mV to -0.09 mV and tone_output_dc_90 0.04 mV to 0.24 mV over the four
       corners (`signoff run`). With 1 um summing-node shorts the tone at tt had read -1.68 mV and +1.21 mV
       (note on the offset spread). The offset stretch row is met again, -6.29 mV to 6.38 mV at 3 sigma
       of 12 samples. `make mismatch` with the hold: the tone at ss_cold in 8 samples gives 0.0935 dB
       to 0.0976 dB and at worst -80.3 dBc. The start in L at ss_cold gives gate_error_mv 2.5 mV to
       11.7 mV (one sample above 10 mV, one with no reference point), which stays in signoff/pending.
       Adopted.
   * - R16
     - A supply moved after the reset can fail the main figure, and a 100 ns ramp (ss_cold, H) the gate
       and common-mode rows. The documents omitted both conditions.
     - Documents only
     - Conditions stated
     - Scratch copies of tone and start (notes)
     - Both fail
