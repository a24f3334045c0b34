# Input noise at ff_hot on the extracted OTA

## What failed

The first whole `signoff run signoff/biquad.toml` with the OTA extracted printed input_uv = 150.75 at ff_hot in range H, against 150 uV and 145.3 uV on the schematic (note on input noise at ff_hot). The OTA's input capacitance, which the noise bench measures as cp_ff, grew from 754 fF to 971 fF, and the OTA terms are referred to the input through (C1 + C2 + Cp)/C1.

## Cause

The schematic's MIM model has no bottom-plate capacitance, and the layout adds wiring. From the extracted netlist (Magic, capacitance only):

- The met3 bottom plates of Cb lie on inp and inn. They carry about 55 fF and 37 fF to substrate and the vss dummy ring, inp more because its rows are the outer ones.
- The inp and inn plates face each other across two row gaps. With the gate buses of the input pair side by side, inp and inn shared 20.5 fF, which counts twice for the differential input.
- Each floating gate carries about 40 fF of wiring to AC ground (its buses, trunk and line, the dummy ring). That lowers the coupling ratio of Cb, so more of Cb shows at the input.

## Fix

- The input pair and its bias replicas (XRT1P, XRT2P, XRCM) went from L 0.35 um to L 0.3 um at the same width, in the same model bin. This cut cp_ff to 924 fF and gave input_uv = 149.06 (`signoff sim signoff/biquad.toml noise --corner ff_hot,tt`, extracted OTA). settle_h at ss_hot stayed at 19.35 ns.
- Layout: the inp and inn plates are 3.2 um apart where they face each other, a tail bus runs between the inp and inn gate buses, and the gate buses are on a 1 um pitch. inp to inn fell to 13.0 fF, cmc to gn_outn to 4.9 fF, vcp to gp_outn to 7.1 fF, and the same run at ff_hot gave cp_ff = 917 fF and input_uv = 148.92.

The margin at ff_hot is 0.7%. The larger levers are still the ones of the earlier note, scaling every filter capacitor up or lowering Cb, and both cost settling, whose margin at ss_hot is 0.65 ns.
