# Time step of the whole-filter benches

## What failed

The whole-filter benches set the length of CI, which took 39 minutes on 8 cores and about 250 CPU minutes against 30 minutes and 180 CPU minutes. On this machine a tone at tt (20.1 us) took 127,618 time points and 5.1 minutes of one core (`signoff sim signoff/biquad.toml tone --corner tt --at range_l=0`, schematic, with the controller in d_cosim).

## Where the time steps went

We ran the first 2.1 us of that tone deck with plain ngspice on a copy of the run.sp that signoff wrote, with `rusage all` after the transient (schematic, tt, range H). Only the controller and trtol were changed.

| Controller in the deck | trtol | Accepted points | Rejected points | Analysis time |
|---|---|---|---|---|
| d_cosim, as in the benches | 1 (forced) | 13,263 | 3,943 | 33.8 s |
| PWL sources on pu and rng | 1 | 13,206 | 3,902 | 31.2 s |
| PWL sources on pu and rng | 7 | 6,677 | 1,170 | 15.2 s |
| kit standard cells (sky130_fd_sc_hd, 346 MOS) | 7 | 6,664 | 1,221 | 35.6 s |
| XSPICE digital gates, `set xtrtol=7` | 7 | 6,661 | 1,163 | 14.3 s |

Once pu had fallen, a clock period took 319 points at trtol 1 and 160 at trtol 7. Nearly all of them sit on the four groups of phase edges (p1 with p1d, p2 with p2d, rising and falling), about 80 points a group at trtol 1 and 40 at trtol 7. The co-simulation and its bridges add no points and 8% of the time. The cut of trtol alone doubles the run.

## Cause

Any XSPICE 'A' device makes ngspice cut trtol from 7 to 1 for the whole circuit. `set xtrtol=7` keeps 7, but the Icarus shim behind d_cosim cannot step back, so a step rejected after a controller event voided the run with "time reversal".

The controller as kit standard cells, mapped by Yosys to sky130_fd_sc_hd, leaves no XSPICE device and halves the points as expected. Its 346 transistors more than double the circuit (1,590 to 3,443 equations), so each point costs 2.3 times as much, and the run took as long as with d_cosim. `.options bypass=1` brought it only to 31.4 s. We did not adopt it. The kit cells' models (pfet_01v8_hvt, special_nfet_01v8) loaded through the corner header at all four corners in a 1 ns transient of the tone deck, with pu and rng at the rail.

## Fix

The tone, range_change, power, offset and cm_step benches run the controller as XSPICE digital gates, through benches/ctrl_gates.inc. `make gates` maps rtl/biquad_ctrl.sv to generic gates and flops with Yosys and types them out as d_and, d_nor, d_dff and the rest (build/ctrl/biquad_ctrl.spice), with the same bridges, delays and 200 ps output edges as d_cosim. These models keep their state in ngspice's event queue and step back with it, so each deck sets `xtrtol=7` and runs at ngspice's default trtol.

| Run (signoff sim, schematic, range H) | Controller | Points | Time | Figures |
|---|---|---|---|---|
| tone, tt | d_cosim | 127,618 | 5.1 min | gain 0.0907 dB, THD -80.8 dBc |
| tone, tt | gates | 64,287 | 2.7 min | gain 0.0910 dB, THD -80.18 dBc |
| tone, ss_hot | d_cosim | 118,876 | 5.1 min | gain 0.0884 dB, THD -79.64 dBc |
| tone, ss_hot | gates | 61,141 | 2.5 min | gain 0.0883 dB, THD -79.09 dBc |
| range_change, tt | d_cosim | 29,821 | 1.4 min | cm 18.21 mV, gates 3.39 mV |
| range_change, tt | gates | 16,388 | 0.6 min | cm 18.13 mV, gates 3.41 mV |

The gain moves by less than 0.001 dB and the THD by 0.6 dB, 19 dB inside its limit. The same tone with the gates at trtol 1 (plain ngspice on a copy of the tt run.sp, then benches/tone_post.py) gave 0.0906 dB and -80.75 dBc in 127,540 points, so the THD shift comes from the time step and not from the gates.

The other whole-filter benches at tt (signoff sim, schematic):

| Run | d_cosim | Gates | Gates at trtol 1 |
|---|---|---|---|
| power, H | 2.6908 mW, 24,314 points, 1.5 min with L | 2.7112 mW, 12,339 points, 1.0 min with L | 2.7099 mW, 24,196 points |
| power, L | 0.8446 mW, 14,815 points | 0.8449 mW, 8,835 points | |
| offset, samples 1 and 2 | 0.080 and 1.833 mV, 30,674 points, 74 s each | 0.061 and 1.873 mV, 15,242 points, 40 s each | |
| cm_step, H | cm_v1 10.49 mV, cm_out 8.36 mV, 3.0 min | 8.08 and 8.07 mV, 34,263 points, 1.3 min | 8.13 and 8.07 mV, 67,604 points |

At trtol 7 the split of the power between the phase buffers and the remainder moves by 2.6%, because the buffers' current spikes get fewer points. The total moves by 0.05%. The rest of the shift in power H (OTA quiescent current 1.1% higher) and the cm_step shift come from the start described below, since the gates at trtol 1 give the same figures.

range_change measured rng_end with a find at its last time point, which once fell outside the record by rounding. The bench now runs 1 ns past the read.

## Operating point

With d_cosim the bridges held pu and rng at 0 during the operating point, and every phase started low. The plates between open switches (top1p, c1p, c3p, fbp and the CMFB sampling capacitors) and the CMFB control nodes then floated on leakage, and at ss_cold both tone and range_change found their operating point only by ngspice's transient fallback ("Transient op started" after gmin stepping failed).

The gates hold their reset at the operating point, so pu is high and rng selects L there, and p1 and p1d now start high (the same waveform after the first 200 ps). Every capacitor plate then has a closed switch. A 1 ns transient of both decks converged directly or by dynamic gmin stepping at all four corners, with no transient fallback, and the full range_change at ss_cold below did the same.

This start is the controller's own power-up sequence (L in reset, H two clocks after the release). d_cosim started the bias in H, ran L for 200 ns and then H again. At ss_cold, where the mid-rail switches barely conduct, the floating gates keep part of that history until the range change at 3 us:

| range_change, ss_cold (schematic) | Start | gate_error_mv | cm_error_mv |
|---|---|---|---|
| d_cosim | H at the operating point, transient fallback | 7.29 | 21.72 |
| gates, rst_n high at the operating point | H, transient fallback | 6.69 | 19.91 |
| gates, in reset at the operating point | L, direct | 11.37 | 24.61 |

At the other corners the two starts agree (signoff sim range_change, schematic): gate_error_mv 8.49 (d_cosim) and 8.67 (gates) at ss_hot, 3.11 and 3.10 at ff_hot, 3.39 and 3.41 at tt. The gates at trtol 1 gave 11.38 mV at ss_cold, so the time step plays no part.

The row range_change_gates (10 mV) therefore misses at ss_cold with the defined start. The figure moves by 4.7 mV with the start alone, so it was not a settled figure at that corner in either version. We kept the defined start and listed the row in signoff/pending.

With KLU, range_change fell back to the transient operating point at ss_cold again, so that bench keeps the default solver.

With the boosted drive of the mid-rail switches and the two-step release in the parent, the same defined start gives 1.14 mV at ss_cold (`signoff sim signoff/biquad.toml range_change --corner ss_cold --at range_l=0`, schematic), so the row is met and no longer listed.
