# Slew ratio in range H

The slew_ratio row asks for a large-step slew rate of at least 6 I_tail/C_L in range H, with C_L the 4.27 pF per side that the slew bench adds up. It is a stretch row. With the extracted OTA it reads 1.94 at tt and 1.55 at ss_hot. The floating capacitors Cb drive the folded NMOS sources and the PMOS top sources from the summing nodes, so the output current in a large step can exceed the tail current. The ratio says how far it does. The attempts below were made on scratch copies, and none of them is in the cells.

All figures below are with the extracted OTA (build/extracted/ota_merged.spice) and the bias, CMFB, switches and phase buffers from their schematics, in range H (`--at range_l=0`).

## Baseline

| Run | Corner | Figures |
|---|---|---|
| `signoff sim signoff/biquad.toml slew --corner tt,ss_hot --at range_l=0 --samples 0 --out build/run/base_slew -j 2` | tt | 130.85 V/us per side, tail 287.8 uA, ratio 1.941 |
| same | ss_hot | 98.45 V/us per side, tail 270.5 uA, ratio 1.554 |
| `signoff sim signoff/biquad.toml settle --corner ss_hot --at range_l=0 --out build/run/base_settle -j 1` | ss_hot | t_ns 19.32, tau_ns 2.18 |
| `signoff sim signoff/biquad.toml noise --corner ff_hot --at range_l=0 --out build/run/base_noise -j 1` | ff_hot | input_uv 148.92 |

## Where the slew current comes from

We ran ngspice on a copy of the tt deck of the baseline slew run, with its measurement block replaced by saves of the summing nodes, the four floating gates, the fold and top nodes and the drain currents of every OTA device. The steepest slope comes 1.84 ns after the phase-2 edge, while the summing nodes are still near their peak excursion. The output steps negative, so outp falls and outn rises.

| Node or device | Before the edge | At the steepest slope |
|---|---|---|
| sump, sumn | 0.545 V, 0.545 V | 0.324 V, 0.767 V |
| gn_outn, gp_outn (gates on the inp side) | 0.780 V, 0.701 V | 0.587 V, 0.516 V |
| gn_outp, gp_outp (gates on the inn side) | 0.779 V, 0.701 V | 0.978 V, 0.894 V |
| foldn, foldp | 0.383 V, 0.383 V | 1.522 V, 0.199 V |
| topn, topp | 1.466 V, 1.466 V | 1.600 V, 1.343 V |
| XM9, top source pulling outn up | 147 uA | 599 uA, VSD 0.20 V against vdsat 0.28 V |
| XM11, its cascode | 147 uA | 621 uA |
| XM4, floating-gate sink pulling outp down | 191 uA | 711 uA, VDS 0.20 V against vdsat 0.26 V |
| XM8, its cascode | 146 uA | 799 uA |
| XM3, XM10 (the devices turned off) | 191 uA, 147 uA | 9 uA, 8 uA |
| XMT, tail | 288 uA | 282 uA |

The slew current of outn is carried by the PMOS top source XM9 through XM11, and that of outp by the NMOS floating-gate sink XM4 through XM8. The CMFB slices XM5 and XM6 stay near 100 uA and the pair has steered almost all of the tail to one side, which then only charges foldn up to 1.5 V, because XM3 and XM7 are off. The two outputs draw 621 uA and 786 uA, on average 2.5 times the tail. With 130.8 V/us per side this is an effective load of about 5.4 pF per side, 1.25 times the 4.27 pF of the ratio, because the summing node and the output's own drain capacitance move with it.

## What limits the ratio

- The gate swing is set by the summing-node excursion, 0.22 V per side. That excursion is the bench's charge share of the 0.77 V branch step onto the summing node (the 12-unit branch against Cb, C4 and the OTA input), and it shrinks as soon as the output moves. The OTA cannot raise it.
- The large-signal coupling ratio is 0.84 to 0.90 (gate swing over summing-node swing, taken from the table), a little below the small-signal 0.92 and 0.87 of the cell. The likely cause is the Miller charge of the drains, which swing by up to 1.1 V. At most 10% to 15% of gate swing is left to gain from alpha.
- With quiescent vdsat near 0.14 V and a gate swing near 0.19 V, the square law allows about five times the quiescent current. The devices reach four times, partly because the cascodes need 0.13 V to 0.18 V more gate-source voltage at that current. Their gates sit on the fixed lines vcn and vcp, so the fold and top nodes move by that much and XM4 and XM9 end in triode with 0.2 V across them.
- The pseudo-resistors do not limit it. Their corner is near 20 Hz (4 to 6 Gohm against 1.5 pF to 2.5 pF of gate), and the four gates are back within 2 mV of their quiescent values 20 ns after the edge.

Ratio 6 needs about 6 x 1.25 x 288 uA, near 2.2 mA per side at tt, which is 11 to 15 times the quiescent current of the boosted devices. By the square law at the present overdrive that takes a gate swing of 0.35 V to 0.4 V, about twice what the integrator's summing node delivers. At ss_hot the ratio is lower still. The constant-gm bias keeps the tail within 6% of tt there, and the boosted devices most likely lose current to the lower mobility at 85 C. We did not probe ss_hot.

## Attempts

Each attempt was made on a detached worktree of this branch with `make setup` and `make caparrays rtl gates layout extract`, then the same unit counts were changed in the scratch copy of cells/ota.spice and in its build/extracted/ota_merged.spice. signoff checks that the extraction matches the schematic, so both must change. The drawn layout was not changed, so the extracted wiring capacitance in every attempt is that of the drawn OTA and the added units carry none of their own. Every run used the three commands of the baseline with the scratch folder and its own `--out` folder, `-j 1`.

### Attempt 1: larger Cb

XCB1 and XCB3 from 7 to 12 units, XCB2 and XCB4 from 10 to 17 units, to raise alpha against the gate capacitance.

### Attempt 2: more of the NMOS sink on the floating gates

XM3 and XM4 from 20 to 25 fingers, XM5 and XM6 from 10 to 5. The floating-gate sink then carries 241 uA quiescent (probe of attempt 5 below) and the CMFB slice about 55 uA, so more of the pull-down current follows Cb. The CMFB slice loses half of its transconductance. The loop bench was not run on this copy, so the common-mode loop margin is unknown.

### Attempt 3: wider cascodes

XM7 and XM8 from 16 to 32 fingers, XM11 and XM12 from 15 to 30, at the same gate lines. The cascodes need less extra gate-source voltage at the slew current, so the boosted devices stay closer to saturation.

### Attempts 4 and 5: combinations

Attempt 4 is attempts 1 and 3 together. Attempt 5 is attempts 1, 2 and 3 together.

### Figures

| Attempt | Slew tt (V/us, ratio) | Slew ss_hot (V/us, ratio) | settle_h ss_hot (ns) | noise_h ff_hot (uV) |
|---|---|---|---|---|
| Baseline | 130.85, 1.941 | 98.45, 1.554 | 19.32 | 148.92 |
| 1, larger Cb | 133.83, 1.986 | 100.56, 1.587 | 18.88 | 147.46 |
| 2, sink split | 134.19, 1.991 | 99.84, 1.576 | 18.53 | 144.85 |
| 3, wider cascodes | 142.96, 2.122 | 106.67, 1.684 | 18.92 | 150.85 |
| 4, 1 and 3 | 147.09, 2.183 | 109.46, 1.728 | 18.48 | 149.41 |
| 5, 1, 2 and 3 | 152.75, 2.267 | 112.15, 1.771 | 17.65 | 145.28 |

The limits are 6 (at least) for the ratio, 20 ns for settle_h and 150 uV for noise_h. Attempt 3 alone breaks noise_h by 0.85 uV. The larger Cb lowers the gate noise term (gates_uv from 8.5 uV to 5.2 uV), which pays for the cascodes in attempt 4. Every attempt shortens settle_h.

A probe of attempt 5 at tt (ngspice on a copy of its tt slew deck, as above) shows alpha of 0.90 to 0.93 in large signal, 973 uA in XM4 and 707 uA in XM9 at the steepest slope, and XM4 just at the edge of saturation (VDS 0.27 V, vdsat 0.26 V), with XM9 still in triode (VSD 0.25 V, vdsat 0.30 V). The outputs then draw on average 3.0 times the tail.

## Outcome

The best figure is 2.27 at tt and 1.77 at ss_hot (attempt 5), against 6. We consider the row out of reach for this OTA in this integrator. The three levers that do not cost power (alpha, the sink split and the cascode headroom) have added about 15% together and are close to their ends. What remains is the gate swing, which the integrator's summing node fixes near 0.2 V, against a quiescent overdrive near 0.14 V. A ratio of 6 needs either about 2.5 times the quiescent current in the boosted devices, which the power budget of range H does not allow (the filter already takes about 2.7 mW of the 3 mW, as the note on settling at the slow corners records), or a gate swing twice what the summing node gives.

Attempt 5 also improves settle_h at ss_hot by 1.7 ns and noise_h at ff_hot by 3.6 uV, so it may be worth taking up for those rows. Before that it needs a drawn layout with the added units, the loop bench for the halved CMFB slice, and the rest of the OTA's rows. None of these were run here.
