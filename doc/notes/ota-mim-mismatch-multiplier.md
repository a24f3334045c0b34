# Mismatch multiplier of the MIM cells

## What failed

Each Cb was written with m=N and mult=N, as the MOS devices are. The kit ships two model sets, and
they read different multipliers for the MIM's mismatch term:

| Model set | File | Mismatch term |
|---|---|---|
| ngspice | libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice (libs.ref's cap_mim_m3_1) | 1/sqrt(wc·lc·mf) |
| combined | libs.tech/combined/continuous/models_capacitors.spice | 1/sqrt(wc·lc·mult) |

signoff simulates the combined set, so mult=N was right there. A run on the ngspice set (sky130.lib.spice)
ignores mult, and every Cb would draw the mismatch of a single unit, sqrt(N) times too wide.

## Fix

Every MIM of several units in cells/ota.spice, and every MIM that layout/merge_fingers.py merges
(the dummies included), carries m=N, mult=N and mf=N. Each model set reads its own multiplier and
ignores the other, and neither moves the nominal capacitance.

## Check

python/tests/test_mim_spread.py runs 100 copies of a 16-unit MIM written each way against 100 groups
of 16 separate units, on each model set at its typical corner with mismatch on (seed 17). The relative
sigma of the capacitance, from the test's own deck run alone:

| Model set | m, mult and mf | Other multiplier alone | 16 separate units |
|---|---|---|---|
| ngspice | 0.069% | 0.240% (mult) | 0.074% |
| combined | 0.116% | 0.457% (mf) | 0.107% |

The test takes about 3 s.
