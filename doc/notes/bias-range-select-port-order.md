# Bias stuck at a low current with start-up still on

## What failed

The first bias netlist settled at a false operating point at tt in range H. The reference node nr sat at 14 mV (about 1.8 uA in XMN2 against 10 uA intended), the start-up gate sx stayed at 1.29 V, and XSTART kept injecting about 0.5 uA. Every output line was far from its value (vbn 0.72 V, vcmi 0.96 V). A 10 us supply ramp ended in the same state, so it was not an operating-point artefact.

The runs were plain ngspice decks on the schematic, an operating point and a 0 to 1.8 V ramp over 10 us (tt, 27 C).

## Cause

The four range-select pass devices (XTPN, XTPP, XTNN, XTNP) were written with drain, gate and source in the wrong order, so pb and nb drove the gates of the pass devices and the slice lines fed current into the core instead of taking a gate voltage from it. The core could not balance its two branches and the start-up device never turned off.

## Fix

The pass devices now read drain on the slice gate line, gate on rng or rngb, source on the core line. After the fix the core runs at 9.7 uA, sx sits at 4 mV and XSTART carries no current. During the same debugging XSD was widened (4 um by 0.5 um) so that it overpowers the 0.4 uA pull-up XSU with margin as soon as nb rises.
