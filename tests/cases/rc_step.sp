* RC step into 1 k and 1 nF (tau 1 us), written as binary and ASCII raw files
.option num_threads=1

vin in 0 dc 1
r1 in out 1k
c1 out 0 1n ic=0

.control
set num_threads=1
tran 10n 3u 0 10n uic
write rc_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(vin)
.endc
.end
