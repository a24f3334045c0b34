# Unequal coupling onto the floating gates in the first OTA layout

## What failed

In the first assembly of layout/ota.py, the gate buses of the NMOS source row ran in the order cmc, gn_outn, gn_outp, and those of the PMOS row vcp, gp_outn, gp_outp. `signoff extract` (Magic, capacitance only) gave cmc 6.35 fF to gn_outn and 2.05 fF to gn_outp, because only one floating-gate bus lay beside the cmc bus over the 47 um row. The CMFB's control line moves with every common-mode correction, and with unequal coupling it moves the two floating gates of a pair by different amounts, which is a differential error. The cascode row also ended on foldn at both ends, so both of its end dummies loaded foldn and none loaded foldp.

## Fix

The control bus now runs between the two floating-gate buses (gn_outn, cmc, gn_outp and gp_outn, vcp, gp_outp), which gives 6.40 fF and 6.27 fF. The cascode row runs ABBA ABBA BAAB BAAB, which keeps the centroids equal and puts one dummy on foldn and one on foldp.

The remaining differences on the floating gates are about 1 fF to 2 fF of some 100 fF of wiring each, beside 1.4 pF and 2 pF of coupling capacitance. Magic also counts about 41 fF from each top plate line on met4 to its own bottom plate, because its rules do not take capm as a shield, so the extracted Cb is about 3% larger than the unit cells alone.

The drawing for the settling sizes puts every dummy on its row's rail in a diffusion of its own, so the
row's end nets carry no dummy and the cascode row runs in plain ABBA blocks.
