# Controller that did not load

## What failed

An offset bench run outside signoff finished and printed a plausible offset, but pu never rose. The biquad ran without its power-up state from time zero.

The run was benches/offset.sp at tt in range H, started with plain ngspice from a scratch folder, with a behavioural stand-in for the OTA. Its log holds "$root/build/rtl/biquad_ctrl.vvp: Unable to open input file" and two warnings about mismatched co-simulator port counts, and nothing else.

## Cause

benches/ctrl_cosim.inc names the compiled controller as $ROOT/build/rtl/biquad_ctrl.vvp. signoff replaces $ROOT with the project root, but plain ngspice passes the string on unchanged. When d_cosim cannot load its program, ngspice only warns, the output bridges hold pu and rng at 0, and the transient runs to the end.

## Fix

Every whole-circuit bench now refuses to print its figures unless pu behaved:

- tone_post.py requires pu above 0.8 V at some time in the first tone period and below it for the rest of the record.
- offset, power and start print nothing unless pu has fallen at the expected time, and cm_step prints nothing unless the common-mode step came one clock after pu fell.

The first version of the tone check asked for pu high at time zero. It rejected a good signoff run at tt, because the output bridge holds pu at 0 until the controller's first event, so we check the whole first tone period instead.

Scratch runs outside signoff must substitute the path themselves.
