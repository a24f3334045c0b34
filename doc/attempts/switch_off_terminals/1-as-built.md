# switch_off_terminals, attempt 1: as built

- Design: clkboost and its switches as in cells/, phase buffers of drive 8 on the delayed phases.
- Run: `signoff run signoff/biquad.toml`, switch bench (schematic, no OTA in the bench), the four corners.
- Figure: off_terminal_v 2.057 V at ff_hot against 1.98 V, set on XD2P by d2 of clkboost dipping 77 mV below vss as the kick falls. 2.058 V and 2.047 V at the crossings ff_hot_high_rc and ff_cold (`make crossings`).
- Reading: at 1.98 V every rail-to-rail node that an edge kicks a few millivolts past a rail puts an off pair above the limit, down to 2.006 V on every switch pfet from the phase buffers' own dip (note on the boosted drive of the mid-rail switches).
