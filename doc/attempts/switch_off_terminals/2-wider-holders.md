# switch_off_terminals, attempt 2: wider holders

- Design: the holders of d2, pd and q in clkboost (XD2N, XP1N, XP2N, XQN) two to two and a half times wider, on a scratch copy.
- Run: the switch bench at ff_hot on that copy (schematic).
- Figure: off_terminal_v 2.048 V at ff_hot, the best of the three attempts.
- Reading: the holders take the excursions of their own nodes down, but the phase buffers' dip still sets 2.006 V on every switch pfet, so no holder size alone reaches 1.98 V (note on the boosted drive of the mid-rail switches).
