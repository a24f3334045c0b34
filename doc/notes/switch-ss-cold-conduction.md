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

We drew a boosted driver, cells/clkboost.spice, for the nfet gates of the six mid-rail transmission gates of each delayed phase (XS1 to XS6), one for p1d and one for p2d, with the pfet gates left on the clkbuf's qb. The driver first charges its output gn to vdd through a pfet (XMP) from its own precharge inverter, and a delayed kick then lifts the bottom plate of a 0.30 pF MIM capacitor (XCB), which raises gn above vdd by charge sharing with the switch gates. At turn-off the kick falls first and a cascoded pull-down then holds gn at 0. The boost is a fixed fraction of vdd, so the gate stays within the device rating at 1.98 V.

The boosted gate level and the on-resistance it gives come from `python3 sizing/tgate_ron.py` (build/sizing/ron_summary.csv, columns gate_n_v and peak_ron_ohm), which drives one clkboost with its six switch gates at each corner:

| Corner | Boosted gate | Peak Ron, 80/160 | Peak Ron, plain gate |
|---|---|---|---|
| tt | 2.15 V | 36 Ω | 133 Ω |
| ss_cold | 2.00 V | 159 Ω | 9.96 kΩ |
| ss_hot | 1.92 V | 64 Ω | 272 Ω |
| ff_hot | 2.21 V | 23 Ω | 35 Ω |
| ff, 1.98 V, -40 C | 2.39 V | 13 Ω | 71 Ω |

With both drivers in the parent, `signoff sim signoff/biquad.toml BENCH --corner C` on the schematic gave:

| Bench, corner | Plain gates | Boosted gates |
|---|---|---|
| tone tt, gain and THD | 0.09 dB, -81.8 dBc | 0.09 dB, -91.3 dBc |
| tone ss_cold, gain and THD | +0.60 dB, -25.7 dBc | -0.33 dB, -39.7 dBc |
| power tt, H and L | 2.66 mW, 0.79 mW | 2.87 mW, 0.85 mW |
| start tt, cm_error_mv in H and L | 13.6, 18.5 | 45.0, 46.6 (runs voided by the bridge fault of the note on the start bench, figures read from their logs) |
| range_change tt, cm_error_mv | 18.2 | 46.4 |

The switches now conduct at ss_cold, and the gain there is within 0.5 dB. Two things kept the driver out of the parent:

- The THD at ss_cold still fails. At 1.62 V and -40 C the positive crest of v1 reaches 1.38 V, as it does with plain gates, and leaves 0.1 V across the top pfet source and cascode of OTA 1, so the first integrator clips. The limit at ss_cold moves from the switches to the output swing of OTA 1.
- With the boost the output common mode kicks by up to 46 mV at the phase edges at tt, against 14 mV to 18 mV with plain gates, close to the 50 mV of startup_cm and range_change_cm. The nfet gate now swings 2.15 V against the pfet's 1.8 V. We have not yet separated the injected channel charge from the overlap coupling of the larger swing.

XMP has its well on q rather than on gn, so its drain junction is forward biased by up to 0.45 V while gn is boosted. That must also be settled before the driver is used.

The driver stays in cells/ for the next attempt, which must balance the injected charge, keep the start bench free of rejected steps around controller events, and give OTA 1 more headroom at ss_cold.

## Bias lines at the release of pu

A copy of the tone bench that also saved the bias lines, the summing nodes and the floating gates of OTA 1 was run at ss_cold with the boosted drivers (`signoff sim signoff/biquad.toml tone --corner ss_cold`, schematic). It shows a second cause beside the switches.

| Time | pu | vcmi | vbp | vbn | sum1p | gp_outp | gn_outp | cmc1 |
|---|---|---|---|---|---|---|---|---|
| 0 (operating point) | 0 | 0.292 | 0.424 | 0.806 | 0.658 | 0.726 | 0.639 | 0.567 |
| 0.05 us | 1 | 0.604 | 0.696 | 0.671 | 0.683 | 0.692 | 0.667 | 0.721 |
| 0.99 us | 1 | 0.436 | 0.413 | 0.788 | 0.444 | 0.412 | 0.780 | 0.861 |
| 19 us | 0 | 0.290 | 0.424 | 0.806 | 0.267 | 0.262 | 0.616 | 1.072 |

All switches are open in the operating point, so the summing nodes and gates start where leakage puts them. When pu rises, the pu switches dump that charge onto vcmi and the gate lines, which are driven at the range-L currents while the synchroniser still holds rng in L. vcmi is still 146 mV above its final value when pu falls at 1.0 us. The summing nodes then follow vcmi down, and the floating gates follow them through Cb, so the gates end 160 mV (PMOS) and 190 mV (NMOS) below their lines. The CMFB of OTA 1 absorbs that with cmc1 at 1.07 V against 0.81 V, and the common mode of v1 settles near 1.14 V, which is why v1 reaches 1.38 V.

The start bench showed a milder form of the same thing at ss_cold (startup_gates 45.5 mV in H), and the range_change bench showed it at 16 mV. A probe with twice the vcmi sink current (60 uA, plain gates) brought vcmi to within 14 mV at the release but left vbn 26 mV short.

That change is now in the bias (XFOL and XFSNK at 60 uA, the note on the vcmi range step), for what it does to the start and range-change rows. `make review` on the schematic gave, with plain gates:

| Bench, corner | vcmi sink 30 uA | vcmi sink 60 uA |
|---|---|---|
| start ss_cold H, cm_error_mv and gate_error_mv | 22.3, 45.5 | 21.0, 19.8 |
| start ss_cold L, cm_error_mv and gate_error_mv | 51.0, 30.4 | 53.8, 27.8 |
| start ss_hot H, gate_error_mv | 23.3 | 4.0 |
| range_change, worst gate_error_mv of four corners | 16.0 (ss_cold) | 8.5 (ss_hot) |
| tone ss_cold, gain and THD | +0.60 dB, -25.7 dBc | +1.04 dB, -23.8 dBc |
| tone ss_cold, v1 crest and least top-stack VSD of OTA 1 | 1.38 V, 0.10 V | 1.20 V, 0.18 V |

With vcmi settled, v1 no longer climbs to 1.38 V at ss_cold and OTA 1 keeps its headroom, so what is left of the tone's miss there is the switches themselves. The start rows at ss_cold in L still miss: vbn, driven at a quarter of its H current, is still settling when pu falls, and the CMFB's own mid-rail switches barely conduct. The next attempt must settle vbn and vbp within pu at ss_cold, for example with class-AB line drivers, and give the mid-rail switches a gate drive that does not kick the common mode.

## Third attempt

The third attempt, with the driver in the parent, resized switches and a bench of its own, is in the note on the boosted drive of the mid-rail switches.
