* Square wave of known frequency, written as ngspice raw files, binary and ASCII.
* v(a): 0-1.8 V pulse, period 10 ns (100 MHz), 1 ns ramps, so it crosses 0.9 V
*       rising at 3 ns + k*10 ns (delay 2.5 ns plus half the 1 ns ramp).
* v(b): v(a) through a 1 kOhm, 0.1 pF low-pass (tau 0.1 ns): same edges, delayed.
Va a 0 PULSE(0 1.8 2.5n 1n 1n 4n 10n)
Rb a b 1k
Cb b 0 0.1p
.control
set num_threads=1
tran 0.05n 1u
write square_bin.raw v(a) v(b)
set filetype=ascii
write square_asc.raw v(a) v(b)
.endc
.end
