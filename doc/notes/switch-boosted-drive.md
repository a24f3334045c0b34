# Boosted drive of the mid-rail switches

## Design

Every switch that passes a signal or vcm near mid-rail takes its nfet gate from one of two boosted lines and its pfet gate from the plain complement of its delayed phase. The lines are p1g and p2g, each driven by one clkboost on p1d or p2d in the parent. They carry the nfet gates of XS1 to XS6 of both halves and the eight mid-rail switches of both CMFBs, whose phases moved from p1 and p2 to p1d and p2d. The top-plate switches at vcmi and at the summing nodes stay plain on p1q and p2q.

clkboost first charges its line to vdd through a pfet (XMP) from its own precharge inverter. A delayed kick then lifts the bottom plate of a MIM capacitor (XCB), which raises the line above vdd by charge sharing with the gates on it. At turn-off the kick falls first, and a cascoded pull-down (XMC, XMD) then holds the line at 0. The capacitor is the subcircuit parameter `side` (a square MIM), sized against the gate load of the line.

| Line | Gates on it | side | Held level, ss_cold | Highest level, ff 1.98 V -40 C |
|---|---|---|---|---|
| p1g, p2g | 0.23 mm of nfet (three gates of each half, four CMFB switches of each CMFB) | 8 um | 2.04 V | 2.38 V |

## Switch sizes

The transmission gates are sized so that Ron·C stays under a tenth of the 2.5 ns settling time constant at ss_hot over the whole swing of 0.5 V to 1.3 V, with the capacitor at its high corner.

| Switches | Capacitor | wn/wp (um) | Peak Ron, ss_hot | Ron·C, ss_hot | Peak Ron, ss_cold | Ron·C, ss_cold |
|---|---|---|---|---|---|---|
| XS1, XS2 | C1, 5 units, 1.17 pF | 24/48 | | | | |
| XS3, XS4 | C3, 7 units, 1.64 pF | 32/64 | | | | |
| XS5, XS6 | C2 with C4, 12 units, 2.81 pF | 54/108 | | | | |

The qb buffers of p1d and p2d now drive 0.45 mm of pfet gates instead of 1.12 mm, so their drive went from 18 to 8.
