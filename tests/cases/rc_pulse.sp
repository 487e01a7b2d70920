rc_pulse: raw files for the reader tests
vin in 0 pulse(0 1 1n 0.1n 0.1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 20n
write rc_pulse.raw v(in) v(out)
set filetype=ascii
write rc_pulse_ascii.raw v(in) v(out)
set filetype=binary
ac dec 5 1e6 1e9
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
