# Floating gates read on a phase edge after a range change

## What failed

The range_change bench printed gate_error_mv = 20.0 at tt (range_l=0, schematic), against 10 mV in the project's range_change_gates row, while the start bench at the same corner printed 6.6 in H and 1.2 in L.

## Cause

The two benches read the gates at different instants. The start bench reads each floating gate against its line 1.7 ns before p1 and p2 fall, when both integrators have settled. The range_change bench read them once, 0.3 ns before the p1 edge at the read time. That instant is not in a quiet gap: p2d falls 0.8 ns before the p1 edge, so the read came 0.5 ns after the switches of integrator 2 opened. The summing nodes step at every phase edge, and the steps reach the gates through Cb, so the bench read the edge kick rather than the operating point.

## Fix

range_change now reads the gates as the start bench does, at the two settled instants of the last clock period, and prints the peak over that period beside them as gate_peak_mv. Both rows therefore judge the same quantity. The figures after the change are in the design review table (second review, case 3).
