RC reference waveforms for the wrdata reader tests
* ---------------------------------------------------------------------------
* rc.sp -- writes rc_tran.dat and rc_ac.dat beside it
* ---------------------------------------------------------------------------
* Generated files: rc_tran.dat and rc_ac.dat, by ngspice -b rc.sp in this folder.

v1 in  0   pwl(0 0 1u 1) ac 1
r1 in  out 1k
c1 out 0   1n

.control
set wr_singlescale
set wr_vecnames
tran 40n 2u
wrdata rc_tran.dat v(out) i(v1)
ac dec 2 1k 1meg
wrdata rc_ac.dat v(out) v(in)
.endc

.end
