# Mid-rail transmission gates at ss_cold

## What failed

The signal-side transmission gates do not conduct near the 0.9 V common mode at ss_cold (ss, 1.62 V, -40 C). With the first-cut sizes the on-resistance peaks at 0.9 V, which is where every switch to vcm sits, so the sampling and integrating capacitors cannot settle within a clock phase there.

| Corner | Gate (wn/wp, L 0.15 um) | Peak Ron | At | Ron·C for 1 pF |
|---|---|---|---|---|
| ss_hot | 80/160 | 272 Ω | 0.85 V | 0.27 ns |
| ss_cold | 80/160 | 9.96 kΩ | 0.90 V | 10.0 ns |
| ss_cold | 100/200 | 7.96 kΩ | 0.90 V | 8.0 ns |
| ss_cold | 140/280 | 5.69 kΩ | 0.90 V | 5.7 ns |
| ff, 1.62 V, -40 C | 80/160 | 1.34 kΩ | 0.90 V | 1.3 ns |

The figures are DC sweeps of the schematic devices from `python3 sizing/tgate_ron.py` (build/sizing/ron_ss_cold.csv and ron_summary.csv).

## Cause

At 0.9 V the nfet_01v8 has 0.72 V of gate drive against a threshold that body effect and the cold corner raise to about the same value. The pfet_01v8 has 0.9 V of source-gate voltage against a threshold near 1.1 V. The two thresholds add up to more than the 1.62 V supply, so neither device is in strong inversion at mid-rail. Width only scales the subthreshold current, and the table above shows it falls roughly as 1/W.

The cold crossing at 1.62 V is also affected in the fast process (1.3 ns/pF), because the threshold rise with cold outweighs the fast process.

## Fix

None with a plain transmission gate. We size the switches for ss_hot and keep the rows that a mid-rail switch limits at ss_cold in CI, recorded attempt by attempt. A bootstrapped switch, which is planned for the fourth-order version, is the way past this limit.

## Second attempt: boosted nfet gates

We now drive the nfet gates of the six mid-rail transmission gates of each delayed phase (XS1 to XS6) from a boosted driver, cells/clkboost.spice, one for p1d and one for p2d. The pfet gates stay on the clkbuf's qb. The driver first charges its output gn to vdd through a pfet (XMP) from its own precharge inverter, and a delayed kick then lifts the bottom plate of a 0.30 pF MIM capacitor (XCB), which raises gn above vdd by charge sharing with the switch gates. At turn-off the kick falls first and a cascoded pull-down then holds gn at 0. The boost is a fixed fraction of vdd, and XMP's drain junction leaks back into q at hot, so the gate level stays within the rating at 1.98 V.

The figures below come from a transient of one driver with its six switches, the clkbuf on p1d and the switch channels held at 0.5 V and at 1.3 V (scratch bench tb.sh in /work/runs/switch/boost). The switch figure is the boosted level minus 0.5 V, the worst gate-source voltage over the signal range.

| Corner | gn, channels at 0.5 V | gn, channels at 1.3 V | Switch VGS, worst | XMP, XMC, XMD worst | Driver power |
|---|---|---|---|---|---|
| tt | 2.17 V | 2.23 V | 1.67 V | 1.85 V | 145 µW |
| ss_cold | 2.00 V | 2.12 V | 1.50 V | 1.67 V | 111 µW |
| ss_hot | 1.95 V | 2.03 V | 1.45 V | 1.67 V | 115 µW |
| ff_hot | 2.33 V | 2.35 V | 1.85 V | 2.03 V | 198 µW |
| ff, 1.98 V, -40 C | 2.39 V | 2.42 V | 1.92 V | 2.02 V | 182 µW |
| tt, 1.98 V | 2.37 V | 2.40 V | 1.90 V | 2.03 V | 182 µW |

The devices on the boosted node stay within 1.98 V apart from XMD, whose gate overshoots the 1.98 V rail by 0.05 V for about 50 ps at the 1.98 V corners. The driver's logic nodes overshoot the rail by up to 0.14 V (d2, ff_hot) in the same way. The nfet gate reaches half of vdd 50 ps to 180 ps after qb, and falls between 100 ps before and 20 ps after qb rises.

With the boosted drivers in a scratch copy of the parent, the 250 kHz tone gives:

| Corner | Gain | THD | v1 crest | OTA 1 top stack, least VSD |
|---|---|---|---|---|
| tt | 0.091 dB | -91.3 dBc | 1.15 V | 0.276 V |
| ss_cold | -0.33 dB | -39.7 dBc | 1.38 V | 0.099 V |

The gain at ss_cold is now within 0.5 dB, so the switches conduct. The THD row still fails there. At 1.62 V and -40 C the positive peak of v1 reaches 1.38 V and leaves 0.1 V across the top pfet source and cascode of OTA 1, so the first integrator clips. The limit at ss_cold has moved from the switches to the output swing of OTA 1.
