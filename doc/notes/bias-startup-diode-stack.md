# Bias held in its start-up state at ss_cold

## What failed

At ss_cold the OTA operating-point bench printed tail_ua = 2.48 and tail_vsd_v = 0.006 in range H, and ota_ac printed dc_gain_db = -9.8 (`signoff sim signoff/biquad.toml ota_ac ota_op --corner ss_cold`, schematic). The bias core had settled with nb and pb both near 0.55 V and the start-up gate sx high.

## Cause

XSTART joined pb to nb. While it conducts, the PMOS diode XMP2 and the NMOS diode XMN1 form one series stack from VDD to vss. At 1.62 V and -40 C each diode takes about half the supply, nb stays near 0.55 V, XSD cannot pull sx down against XSU, and XSTART stays on. The stack is a stable state of its own.

## Fix

XSTART now pulls pb to vss. While it conducts, XMP1 drives XMN1 hard, nb rises to its full diode voltage and XSD turns XSTART off. After the change the bias reaches its operating point on a 10 us supply ramp at tt, ss_cold, ss_hot and ff_hot (reference node nr at 69.7, 53.2, 77.1 and 87.1 mV), and the same benches print tail_ua = 193 and dc_gain_db = 75.9 at ss_cold. With XSTART's gate tied to vss the core stays off on the ramp at tt (nr below 1 uV at 14 us).
