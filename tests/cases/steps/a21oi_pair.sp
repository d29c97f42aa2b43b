a21oi_1 and a21oi_2 direct runs of A1 rising to Y falling at one load
* ------------------------------------------------------------------
* a21oi_pair.sp   delay and supply energy of two sizes, A2 high, B1 low
* ------------------------------------------------------------------
* $models, $small, $large, $ramp_end, $load, $stop and each size's energy window ($from1,
* $to1, $from2, $to2, those of its sweep point) are filled in by the test

.lib "$models" tt
.include "$small"
.include "$large"
.temp 25

Va2 a2 0 1.8
Va1 a1 0 pwl(0 0 20p 0 $ramp_end 1.8)

* each size on its own supply, so that its energy is its own
Vdd1 vdd1 0 1.8
X1 a1 a2 0 0 0 vdd1 vdd1 y1 sky130_fd_sc_hd__a21oi_1
C1 y1 0 $load

Vdd2 vdd2 0 1.8
X2 a1 a2 0 0 0 vdd2 vdd2 y2 sky130_fd_sc_hd__a21oi_2
C2 y2 0 $load

.tran 0.1p $stop 0 0.5p
.meas tran d1 trig v(a1) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
.meas tran d2 trig v(a1) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
.meas tran q1 integ i(vdd1) from=$from1 to=$to1
.meas tran q2 integ i(vdd2) from=$from2 to=$to2
.end
