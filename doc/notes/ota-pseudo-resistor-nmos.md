# Pseudo-resistors on NMOS lines instead of one PMOS line

## Design

Each floating gate has its own NMOS pseudo-resistor (XMR1 to XMR4) from its bias line. The gate lines vprn and vprp come from diode-connected replicas in the bias (XRPRN, XRPRP) whose sources sit on vbn and vbp. Each replica is 200 fingers of the pseudo-resistor and carries about 0.45 nA from the core, independent of range, so each pseudo-resistor conducts 1/200 of that density at zero drain-source voltage.

The bodies of the pseudo-resistors, the power-up switches and the replicas sit on their own bias line (a p-well in deep n-well). The junctions on a floating gate then see no reverse bias, so neither junction leakage at 85 C nor the 1e-12 S default gmin moves the gate. The OTA operating-point bench prints gate offsets below 0.1 mV at every corner with either gmin.

## Why not a PMOS line

A single PMOS pseudo-resistor line cannot serve the PMOS folded sources. Their gates sit on vbp, which moves from 0.42 V at ss_cold to 0.96 V at ff_hot, and a PMOS device with its source on vbp and its gate at vss (the most it can be turned on from the rails) is cut off at ss_cold and strongly on at ff_hot.

| Corner | vbn | vbp | PMOS on vbp, gate at vss |
|---|---|---|---|
| tt | 0.781 V | 0.702 V | 35 MΩ |
| ss_cold | 0.806 V | 0.424 V | 2.1e13 Ω |
| ss_hot | 0.777 V | 0.605 V | 35 MΩ |
| ff_hot | 0.771 V | 0.962 V | 0.40 MΩ |

## What failed first

The first replica chain used 0.42 um and 0.5 um wide devices beside 2 um and 10 um references. The pseudo-resistors then read 1.4 GΩ at ss_cold and 12.9 GΩ at ss_hot, a spread that no nominal value fits into the 2 GΩ to 15 GΩ window. The cause is the narrow-width threshold shift, which changes a mirror ratio between unlike widths with temperature.

Every device in the chain is now at least 1 um wide and each replica is built of fingers equal to the pseudo-resistor (1 um by 2 um). The pseudo-resistors now read as follows.

| Corner | On vbn | On vbp | fp_hz from ota_ac, H |
|---|---|---|---|
| tt | 5.22 GΩ | 5.22 GΩ | 11.2 |
| ss_cold | 5.43 GΩ | 5.40 GΩ | 9.9 |
| ss_hot | 6.26 GΩ | 6.25 GΩ | 9.7 |
| ff_hot | 4.19 GΩ | 4.20 GΩ | 15.9 |

The resistances come from a scratch operating-point deck of the bias cell (range H, schematic, gmin 1e-15) with a 1 mV drain-source test device on each line. The PMOS test device is a pfet_01v8 of 0.5 um by 2 um with its well on its source. fp_hz is printed by `signoff sim signoff/biquad.toml ota_ac --corner CORNER`.
