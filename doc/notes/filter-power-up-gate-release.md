# Floating gates released before their lines and summing nodes settle

## What failed

The start rows missed at ss_cold (ss, 1.62 V, -40 C). `make review` on the schematic gave startup_cm 53.8 mV in range L against 50 mV, and startup_gates 19.8 mV in H and 27.8 mV in L against 10 mV (the note on the vcmi range step).

## Cause

Two things were frozen onto the floating gates when the single pu fell:

- In range L, vbn and vbp are driven at a quarter of their H current (2.5 uA into one replica finger). They charge about 6 pF of floating gates through the gate switches, and at ss_cold they were still settling when pu fell.
- The gates were released at the level that the hold switches forced on the summing nodes, not at the summing nodes' clocked operating point. After pu the summing nodes move to where the clocked integrators put them, and the gates follow through Cb.

The second cause turned out larger in H than the plan expected. A probe of the start bench at ss_cold in H (a copy of the signoff run folder with the bias lines, vcmi, summing nodes and cmc saved) showed the summing nodes of integrator 2 falling by 33 mV after pu and taking about 400 ns to settle, 44 mV below vcmi. The table reads them 1 ns before the end of each clock period. While they fall, they pull the gates and through the gate switches the lines themselves about 5 mV below their final values. Two clocks of 50 ns release the gates in the middle of that move.

| Clocks after pu falls | before | 1 | 2 | 3 | 6 | 10 |
|---|---|---|---|---|---|---|
| sum2p (V) | 0.280 | 0.270 | 0.262 | 0.258 | 0.252 | 0.247 |
| vbn (V), final 0.806 | 0.799 | 0.801 | 0.801 | 0.805 | 0.806 | 0.806 |

## Fix

- The controller has a second output, pug, for the gate power-up switches. pu (summing nodes, outputs and cmc held) falls first, and pug falls 2 clocks later in L and 8 clocks later in H, which is about 400 ns in both ranges. The counts after reset (4) and after a range change (16) are those of pu, as before.
- While pug is high in range L, the bias drives vbn and vbp with their H current into four replica fingers. The current density, and therefore the voltage, is that of L, from a quarter of the impedance and with four times the slew current. The extra slices and fingers leave together when pug falls. The drive follows pug rather than pu, because the gates take the line's value at pug's fall and the moving summing nodes load the lines through Cb until then.
- The start bench prints no figure unless pu and pug are both low for a full clock before the read window, and a bias that has not started prints no bias_us at all. The gate read of the start and range-change benches is one file, benches/gate_read.ctl, which both decks source.
- The bias_start bench runs the bias alone through the same 10 us ramp against a reference bias, for the project row bias_start_us and the start-up fault.

A probe of the start bench at ss_cold in range L (a copy of the signoff run folder that also saved the lines) shows vbn 0.7 mV and vbp 0.9 mV below the reference bias's lines 10 ns before pug falls, so the lines settle within pug.

On one lone bias at ss_cold in range L, the line drive moves vbn by 19 uV and vbp by 20 uV between pug high and low (an operating point of the schematic, plain ngspice on the signoff corner header), so the lines do not step at the release apart from finger mismatch.

## Results

All figures are from the schematic, `signoff sim signoff/biquad.toml BENCH --corner CORNER --at range_l=R`. The figures before the fix are those of `make review` in the note on the vcmi range step.

| Bench, corner, range | Before: cm_error_mv, gate_error_mv | After: cm_error_mv, gate_error_mv |
|---|---|---|
| start, ss_cold, L | 53.8, 27.8 | 31.7, 5.04 |
| start, ss_cold, H, pug 2 clocks after pu | 21.0, 19.8 | 26.8, 23.1 |
| start, ss_cold, H, pug 8 clocks after pu | 21.0, 19.8 | 48.0, 7.54 |
| start, tt, L | | 17.4, 1.24 |
| start, tt, H | | 13.5, 1.13 |
| start, ss_hot, L | | 10.2, 0.86 |
| start, ss_hot, H | 4.0 (gates) | 14.1, 2.45 |
| start, ff_hot, L | | 19.1, 1.68 |
| start, ff_hot, H | | 20.8, 1.02 |
| range_change, ss_cold, H to L | 21.7, at most 8.5 | 16.9, 5.34 |
| range_change, tt, H to L | | 16.7, 1.33 |
| range_change, ss_hot, H to L | | 10.8, 0.97 |
| range_change, ff_hot, H to L | | 17.5, 1.90 |

bias_us from the start bench is 0 in L at every corner (the core is within 5% before the ramp ends) and 0.35 us to 0.45 us in H, the most at ss_cold. The bias_start bench prints bias_us = 0 at the four corners in both ranges, and prints no bias_us with the start-up fault applied to a copy of the project (tt, both ranges).

With the final design the tone at tt in H gives 0.090 dB and -79.2 dBc, and power at tt in L is 0.845 mW (`signoff sim` of tone and power, schematic).

The runs with pug 2 clocks after pu in H were made before the count in H was raised to 8, and the range-L runs give the same figures with either controller, because the range-L sequence is unchanged.

With pu rather than pug on the line drive, the start bench at ss_cold in L gave 30.9 mV and 5.07 mV (a scratch copy of the project), so in that start the choice makes no difference to either figure.

## vcmi sink after pu

The second design review allows the vcmi follower to run its 60 uA sink only while pu is high. We tried it in a scratch copy of the project, with half of XFSNK (30 uA) switched off when pu falls. The start bench at ss_cold in H gave 45.2 mV and 11.5 mV, against 48.0 mV and 7.54 mV with the full sink, so startup_gates missed and the change was not adopted. vcmi was not probed in that run. The likely cause is that the follower is matched to its level shift at 60 uA, so vcmi steps when half the sink leaves and the summing nodes and gates move with it. Power in L was not measured for this case.

## What is left

The longer pug in H costs common mode. During pu at ss_cold the output hold switches (plain transmission gates at vcm) do not conduct, so the outputs sit near 0.84 V instead of 0.90 V when pu falls. With the gates released 2 clocks later, the floating gates take up that error and the outputs reach 0.90 V within 600 ns. With 8 clocks, the outputs are left to the CMFB slice alone and are still 40 mV low at the read, which gives 48.0 mV against 50 mV. A hold that reaches vcm at ss_cold, which the mid-rail switch work must give, removes this trade.

The count after a range change was later made 8 clocks in both directions, because a change to L is made while the clock still runs at 20 MHz (note on the pug count after a change to range L).
