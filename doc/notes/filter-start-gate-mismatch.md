# Floating gates off their lines under mismatch at start-up

## What failed

The eight-sample start at ss_cold in range L (`signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1`, extracted OTA) gave gate_error_mv 3.6 to 11.4 against the 10 mV of startup_gates, over it in samples 1, 2 and 4 (10.3, 11.4 and 10.3). In each of these, both gates of one pair sit off their line by about the same amount at the read, so the error is a common mode of the pair and not a difference.

## Probe runs

We copied the run.sp of sample 1 of that run, changed only the seed for the other samples and the mismatch switch for a copy without mismatch, and ran ngspice on each copy with SPICE_USERINIT_DIR on the run's spice/ folder. The copies add saves and measurements and nothing else (vbn, vbp, vprn, vprp, the summing nodes, vcmi and the drain currents of XMR and XMS), so they print the figures of the signoff run: gate_error_mv 10.33, 11.43 and 10.30. pu falls at 10.8 us and pug at 11.2 us, and the read is at the settled instants of the clock before 12 us.

Values are in mV, each a line or gate minus its line in the reference operating point. The last column is read at the same phase five clocks later (13.9 us).

| Copy | Worst gate | Line while pug is high | Gate before pug falls | 20 ns after pug falls | At the read | At 13.9 us |
|---|---|---|---|---|---|---|
| Sample 1 | gn_outn of OTA 1 | vbn +6.53 | +6.82 | +8.13 | +10.33 | +7.20 |
| Sample 2 | gn_outp of OTA 2 | vbn -9.77 | -10.01 | -9.25 | -11.43 | -8.63 |
| Sample 4 | gp_outn of OTA 1 | vbp +8.37 | +8.41 | +9.37 | +10.30 | +7.83 |
| No mismatch | gn_outn of OTA 1 | vbn -0.09 | +0.01 | +0.96 | +2.04 | -0.69 |

We read three parts in these figures.

- Most of the error is set before the release, by the line itself. While pug is high in range L, vbn and vbp are driven by four replica fingers with four slices, and after pug by one finger and one slice. Without mismatch the two give the same line (-0.09 mV). Under mismatch they differ by the mismatch of the three extra fingers and slices against the running one, which was +6.5 mV and -9.8 mV on vbn and +8.4 mV on vbp in the three failing samples. The gates sit on the four-finger line until pug falls and keep that value, while the line returns to its running value within 400 ns (-0.03 mV in sample 1). The step reaches all four gates on that line, in both OTAs.
- Across the pug edge the gates move 0.25 mV to 1.7 mV more than the summing-node common mode carries, more on OTA 2 than on OTA 1. The copy without mismatch shows the same range (0.4 mV to 1.7 mV), so the injection of XMS is a small fixed part and its mismatch is not the cause.
- After the release, each pair follows the common mode of its own summing nodes through Cb (about 0.9 of the move), and that common mode is still settling at the read. From the release to the read it moved +2.4 mV on OTA 1 in sample 1, -2.4 mV on OTA 2 in sample 2 and +1.1 mV on OTA 1 in sample 4. This picks the one pair that fails, because the step is common to both OTAs and the move adds to it on one OTA.

The error is still moving at the read. A copy of sample 1 with the transient run to 40 us shows the summing-node common mode of both OTAs settled by 16 us, gn_outn of OTA 1 ends at +6.5 mV and the worst gate (gn_outp of OTA 2) at +9.1 mV. The final error is the line step, the release and the summing nodes' move from the release to their final common mode. From 16 us to 40 us every gate moved by 0.11 mV or less. The pseudo-resistors therefore do not move the gates on the bench's time scale, and neither leakage nor a mismatch between XMR and the vprn and vprp replicas shows up. With the gate on its line XMR carries no current, so a mismatch against its replica changes its resistance and not the gate voltage.

## Attempts

Each attempt was made in its own scratch copy of the project (a detached worktree with `make setup caparrays rtl gates layout extract`) and judged with the OTA extracted on the eight-sample run, `signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1` (ss_cold, range L), and on the start without mismatch, `signoff sim signoff/biquad.toml start --corner tt,ss_cold --at range_l=0,1 --samples 0`. None of them is in cells/ or rtl/.

All three aim at the line step. The line drive of range L must end before the gates are released, so that the line returns to its running replica while the gates still follow it through XMS.

1. Line drive released with pu. The bias's pug pin is driven from pu and pug together, by a NOR of puqb and pugqb added at the end of the biquad. In the circuit this equals pu, because pug is high whenever pu is. The reference operating point of the start bench holds pu high and pug low, and must see the drive off as before. A first trial with the pin on puq alone left the drive on in that operating point and moved the reference (vbn 0.7317 V against 0.7249 V in sample 1), so its figures were not comparable and were dropped. The four new devices come after every other device of the biquad, so the mismatch draw of the others is kept (the reference nr of sample 1 is 52.9936 mV in both). The line then has the 400 ns from pu to pug on its single finger.
2. As 1, with pug held 3 clocks after pu after reset instead of 2 (GATE_CYCLES_RESET in the controller). pug falls at 11.4 us, which is the latest the bench accepts (pug low for a full clock before the read window), and the line has 600 ns.
3. As 1, with pu held 3 clocks after reset instead of 4 and pug 3 clocks after pu (RESET_CYCLES and GATE_CYCLES_RESET). pu falls at 10.6 us and pug at 11.2 us as built, so the line has 600 ns and the gates keep their release time.

## Results

gate_error_mv and cm_error_mv of the eight samples, ss_cold, range L, extracted OTA. The column as built comes from the probe copies above, which print the figures of the signoff run (the design review gives the same range, 3.6 mV to 11.4 mV and 22.0 mV to 48.6 mV).

| Sample | As built | 1: drive with pu | 2: and pug 3 clocks | 3: and pu 3 clocks, pug 3 clocks |
|---|---|---|---|---|
| 1 | 10.33, 40.0 | 5.71, 38.4 | 3.66, 44.8 | 4.44, 46.5 |
| 2 | 11.43, 40.3 | 7.88, 43.1 | 5.08, 57.2 | 5.32, 53.1 |
| 3 | 4.54, 48.6 | 4.22, 50.5 | 2.27, 62.6 | 3.06, 62.9 |
| 4 | 10.30, 29.6 | 4.91, 29.5 | 3.57, 33.4 | 4.19, 36.4 |
| 5 | 6.12, 40.9 | 4.69, 40.0 | 2.74, 50.8 | 2.43, 50.7 |
| 6 | 3.62, 27.4 | 3.00, 28.1 | 1.33, 33.9 | 1.08, 35.2 |
| 7 | 8.23, 28.6 | 5.61, 25.9 | 4.78, 22.3 | 5.80, 26.4 |
| 8 | 7.90, 22.0 | none | none | none |

In every attempt sample 8 printed no start figure, because the reference operating point fell to the zero-current state of the bias (nr 4 nV against 54.8 mV as built). The mismatch draw is kept, so we read this as a different path of the gmin stepping through the four added devices, not as a change of the circuit's running point. It was not probed further.

The start without mismatch gives cm_error_mv and gate_error_mv as below. The column as built is from the note on the offset spread with the two-step release (same command, extracted OTA), and our copy without mismatch gave the same 29.8 mV and 2.04 mV at ss_cold in L. In range H every attempt prints the figures as built, because the start in H runs the count of a range change and the drive of range L is not used.

| Corner, range | As built | 1 | 2 | 3 |
|---|---|---|---|---|
| tt, H | 22.8, 1.23 | 22.8, 1.23 | 22.8, 1.23 | 22.8, 1.23 |
| tt, L | 29.6, 1.34 | 30.0, 1.50 | 29.8, 1.45 | 29.5, 1.53 |
| ss_cold, H | 14.1, 4.54 | 14.1, 4.54 | 14.1, 4.54 | 14.1, 4.54 |
| ss_cold, L | 29.8, 2.04 | 30.1, 2.42 | 35.2, 1.42 | 37.7, 1.87 |

Releasing the drive with pu removes the larger part of the step. The worst gate figure falls from 11.4 mV to 7.9 mV, and every sample that printed meets 10 mV. The line then has only 400 ns on one finger, which drives the gates and the decoupling capacitor (by hand about 8 pF on vbn and 12 pF on vbp), so part of the step is still on the gates. Attempts 2 and 3 give it 600 ns and bring the worst gate figure to 5.1 mV and 5.8 mV, but they cost common mode. cm_error_mv goes over 50 mV in three samples of each, and to 35.2 mV and 37.7 mV at ss_cold without mismatch. Both lengthen the time from pu to pug, and we read the cost as the one recorded for a longer pug in H, where the outputs are left to the CMFB slice for longer (note on the gate release). Attempt 1 costs little common mode, but sample 3 moves from 48.6 mV to 50.5 mV, just over the limit. The cause of that 1.9 mV was not probed.

Not run with any attempt: range_change, the ss_hot and ff_hot corners, and the other benches (offset, tone, settle, power).

## What is left

The gate row under mismatch is within reach of a drive that leaves before the gates are released. What stops attempt 1 is the common-mode row in sample 3, already at 48.6 mV as built, and the reference operating point of sample 8. The summing-node common mode that is still settling at the read adds up to 2.4 mV in the probe copies, with or without mismatch. Only a later read or a faster settling of that common mode would remove it, and neither was tried.

## With the redrawn OTA, the difference hold and the kit's output buffers

`signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1 -j 3` (the start half of `make mismatch`), with the OTA redrawn at the settling counts and extracted, the other blocks on their schematics, the summing nodes and outputs joined while pug is high, and the controller's outputs through the kit's buf_2 cells:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| gate_error_mv | 2.55 | 6.77 | none | 7.26 | 4.72 | 7.45 | 11.66 | 8.32 |
| cm_error_mv | 30.4 | 29.3 | none | 29.1 | 22.9 | 21.6 | 31.1 | 18.5 |
| cm_mean_error_mv | 11.0 | 10.2 | none | 16.2 | 4.3 | 11.1 | 12.1 | 8.7 |

Sample 7 is over the 10 mV of startup_gates. Sample 3 prints no figure, because the operating point of the reference mode put its bias on the zero-current state (reference_nr_v -7.0e-6 V), which the bench reads as a failed start. Whether the filter's own bias started in that sample was not read, because every start figure is measured against that reference. The common-mode error stays under 50 mV in every sample that prints.
