# switch_off_terminals, attempt 3: wider holders and stronger buffers

- Design: XQN, XD2N, XP1N and XP2N four times wider, and the delayed-phase buffers at drive 16 in place of 8, on a scratch copy.
- Run: `signoff sim signoff/biquad.toml switch --corner ff_hot,tt` on that copy (schematic).
- Figure: off_terminal_v 2.143 V at ff_hot and 2.108 V at tt.
- Reading: the faster edges kick the other rail-held nodes harder than the wider holders hold them, so the figure rose. The row stays unmet with 2.048 V as its best figure (note on the boosted drive of the mid-rail switches).
