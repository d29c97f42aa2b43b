* transient that ngspice aborts at 62.5 ps
* ------------------------------------------------------------------
* aborted.sp   node with no solution after 62.5 ps
* ------------------------------------------------------------------

* R2 and B1 ask v(a) + v(a)^2 = -4e9 * time, which has no real root after 62.5 ps,
* so the timestep collapses there and ngspice stops the transient but exits 0
V1 in 0 pwl(0 0 1n 1 2n 1)
R1 in x 1k
C1 x 0 1p
R2 a 0 1
B1 a 0 I = v(a)*v(a) + 4e9*time

.control
set noaskquit
tran 1p 4n
meas tran early find v(in) at=30p
meas tran q_cut integ i(v1) from=1.000000e-11 to=9.000000e-10
meas tran q_after integ i(v1) from=3.000000e-09 to=3.500000e-09
quit
.endc
.end
