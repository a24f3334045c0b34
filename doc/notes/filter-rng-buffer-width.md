# Range buffer below the minimum width

## What failed

The first cut of the parent gave the rng phase buffer the smallest drive (clkbuf drive=2), since it only feeds the static range input of the bias. ngspice stopped while reading the netlist with "could not find a valid modelname" on the buffer's input nfet (xdut.xbufrng.xb1n).

The run was a scratch tone bench at tt in range H, with the real tgate and clkbuf cells and a behavioural stand-in for the OTA, CMFB and bias. No figure came out of it.

## Cause

The clkbuf input stage for the qb path is 0.1·drive wide, so drive=2 gives a 0.2 um nfet. nfet_01v8 has no model bin below 0.42 um, so the kit cannot place the device.

## Fix

The rng buffer uses drive=6, the same as p1, p2 and pu, which makes its smallest device 0.6 um. The cost is a few femtofarads on a net that switches only on a range change. Any clkbuf drive below 4.2 hits the same limit.
