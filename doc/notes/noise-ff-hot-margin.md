# Input noise at ff_hot

## What failed

`signoff sim signoff/biquad.toml noise --corner ff_hot` (schematic, range H) printed input_uv = 150.13 against the 150 uV limit. The same bench passed at the other corners.

| Corner | ota1_uv | ota2_uv | gates_uv | ktc_uv | input_uv |
|---|---|---|---|---|---|
| tt | 83.7 | 65.3 | 6.2 | 74.2 | 129.7 |
| ss_cold | 70.2 | 56.7 | 4.6 | 61.4 | 109.2 |
| ss_hot | 83.1 | 65.8 | 4.5 | 76.1 | 130.6 |
| ff_hot | 97.7 | 73.3 | 9.1 | 86.8 | 150.1 |

## Cause

Two things add up at ff_hot:

- The low capacitor corner (a 180 fF unit against 206 fF at tt) and 85 C together raise kT/C from 74 uV to 87 uV.
- The OTA terms are referred to the input by (C1 + C2 + Cp)/C1, and the OTA input capacitance Cp is 0.88 pF per half, close to C1 itself. The factor is 3.0 for OTA 1 at ff_hot, so the summing-node noise is tripled at the input.

About three quarters of each OTA term is wideband thermal noise folded into the band (89 uV at the summing node of OTA 1 from 1 kHz to 10 GHz at ff_hot). The rest is the in-band density, which is mostly flicker from the NMOS floating-gate sources (XM3, XM4) and the CMFB slice (XM5, XM6), at L 0.5 um.

The estimate counts the in-band white noise twice, so it errs high. It also leaves out OTA 1's noise at v1 during its hold phase, which C3 samples. A hand estimate of that path adds about 5% to input_uv in quadrature, so we do not take the double count as margin.

## Fix

The input pair was shortened from L 0.5 um to L 0.35 um at the same width for settling (second attempt in the note on settling at the slow corners). That lowers Cp, and with it the referral factor. The noise bench of the review runs (`make review`, build/review/ota.txt, schematic, range H) now prints:

| Corner | cp_ff | ota1_uv | ota2_uv | gates_uv | ktc_uv | input_uv |
|---|---|---|---|---|---|---|
| tt | 760 | 79.7 | 62.5 | 5.8 | 74.2 | 125.7 |
| ss_cold | 781 | 67.0 | 54.4 | 4.4 | 61.4 | 106.0 |
| ss_hot | 738 | 79.7 | 63.5 | 4.2 | 76.1 | 127.2 |
| ff_hot | 754 | 92.8 | 70.0 | 8.5 | 86.8 | 145.3 |

The row is met at every corner, with 3% margin at ff_hot. Further options, if the margin is needed, are a smaller Cb on the PMOS gates or scaling every capacitor of the filter up together, which lowers both kT/C and the referral factor at the cost of settling and power.
