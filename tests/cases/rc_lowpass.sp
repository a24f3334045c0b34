Single-pole RC lowpass for the raw-file and corner tests
* corner 1/(2 pi 1k 1n) = 159.155 kHz
Vin in 0 dc 0 ac 1 sin(0 0.5 10k)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
ac dec 50 1k 100meg
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
set filetype=binary
tran 1u 200u
write rc_tran_binary.raw v(in) v(out)
.endc
.end
