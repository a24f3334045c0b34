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
