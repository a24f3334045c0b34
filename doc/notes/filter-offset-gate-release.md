# Filter offset spread grew with the two-step release

## What failed

The offset stretch row (untrimmed output offset within 10 mV at 3 sigma of 12 fixed-seed samples, tt, range H) was met by the first cut and is missed by the second. Each line below is `signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0` on the schematic, except the last, which is the offset row of a `signoff run`:

| Design | 3 sigma band |
|---|---|
| First cut (one pu) | -5.8 mV to 6.1 mV |
| Boosted drive of the mid-rail switches alone, one pu | -6.3 mV to 5.6 mV |
| Two-step release alone (pug 8 clocks after pu in H), plain switches | -14.3 mV to 14.0 mV |
| Both, as now in the parent | -18.7 mV to 19.4 mV |

The two middle lines were run on two separate branches that each held one of the changes, with the controller in d_cosim. The spread comes with the two-step release.

## Cause

Not checked by a probe run yet. Our reading is this. While pug holds the floating gates on their lines, the loop already runs, and the class-AB sources carry fixed currents, so each OTA settles its summing nodes at the offset of its pair alone, with the mismatch of the folded sources referred through gm1. When pug falls nothing moves, because the gates leave the lines at the voltage they already had, and the OTA keeps that offset. With one pu, the summing nodes were released from vcmi with no difference between the halves, so the move to the final offset coupled through Cb onto the gates, and the sources' mismatch was referred through gm1 + gm3 + gm9, about three times gm1. That ratio matches the growth of the spread. The offset bench averages the output from 4 us to 5 us, long before the pseudo-resistors (milliseconds) could pull the gates back.

## Fix

None yet. A shorter pug in H left the floating gates 23 mV from their lines at ss_cold (note on the gate release), against the binding 10 mV of startup_gates, so the release stays as it is. The stretch row gates nothing and is listed in signoff/pending with its figure.
