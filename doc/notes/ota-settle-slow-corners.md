# Settling in range H at the slow corners

The settle row (0.1% of a 0.8 V differential step within 20 ns in H and 80 ns in L) is met at tt and ff_hot and missed in H at ss_cold and ss_hot. We record each attempt here. All figures are from `signoff sim signoff/biquad.toml settle --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0,1` on the schematic.

## Attempt 1: first sizing

Tail 300 uA, branches 150 uA, pair at L 0.5 um (gm/ID 14), folded sources at gm/ID 12 with 2 pF on the PMOS gates. The resizing from the 240 uA tail is described in the note on the first sizing.

| Corner | t_ns, H | tau_ns, H | t_ns, L |
|---|---|---|---|
| tt | 17.4 | 1.98 | 44.3 |
| ss_cold | 22.8 | 2.91 | 59.4 |
| ss_hot | 22.8 | 2.75 | 57.4 |
| ff_hot | 13.7 | 1.55 | 34.7 |

## Attempt 2: shorter input pair

The OTA input capacitance (about 0.89 pF per half) lowers the feedback factor and raises the input-referred noise, and the pair's gate area is its largest part. We shortened the pair (XM1, XM2) and its replicas in the bias (XRT1P, XRT2P, XRCM) from L 0.5 um to L 0.35 um at the same width, which cuts the pair's gate area by 30%. The currents and every other size are unchanged, so power does not move.

| Corner | t_ns, H | tau_ns, H | t_ns, L | tau_ns, L |
|---|---|---|---|---|
| tt | 17.1 | 1.94 | 44.4 | 5.22 |
| ss_cold | 22.4 | 2.85 | 60.3 | 7.81 |
| ss_hot | 22.5 | 2.70 | 57.0 | 6.78 |
| ff_hot | 13.4 | 1.50 | 34.4 | 4.08 |

The gain is about 2% in time constant, because the feedback capacitors and the load dominate the feedback factor and the pair carries only a third of the effective transconductance. Range L still meets its limit at every corner.

## What the row needs

At the slow corners the fitted time constant must fall from about 2.8 ns to about 2.3 ns. Two causes stand out:

- At ss_cold the bias delivers a 193 uA tail against 288 uA at tt, because the beta multiplier sets a nearly constant gm for its L 2 um core devices and not for the L 0.5 um OTA devices, which are further into moderate inversion.
- At ss_hot the tail is 270 uA, but gm/ID of every OTA device falls with temperature.

More current at tt is not available, because the whole filter already takes about 2.7 mW of the 3 mW in H. The remaining option inside the power budget is a bias whose current rises at the slow corners relative to tt (for example a reference with a weaker temperature and process dependence than the beta multiplier), which is a larger change than this attempt.

## Outcome

Both attempts above were judged on a settle fixture that loaded the OTA with a second set of wide switches and a CMFB sharing its charge in the integrating phase, neither of which the parent has. With the fixture made a copy of integrator 2 of the parent, the same OTA and bias settle in 19.0 ns at ss_hot and 18.7 ns at ss_cold (note on the settle fixture load). The bias change proposed above was not needed for the row.
