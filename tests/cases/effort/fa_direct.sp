fa_1 direct run of B to COUT fall at one slew and load, A high, CIN low
* ------------------------------------------------------------------
* fa_direct.sp   fa_1 B fall to COUT fall through the carry stage
* ------------------------------------------------------------------
* $models, $netlist, $ramp_end and $load are filled in by the test

.lib "$models" tt
.include "$netlist"
.temp 25

Vdd vpwr 0 1.8
Va a 0 1.8
Vcin cin 0 0

* COUT falls with B; SUM carries the side load of the effort decks
Vb b 0 pwl(0 1.8 20p 1.8 $ramp_end 0)
X1 a b cin 0 0 vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
C1 cout 0 $load
C2 sum 0 5f

.tran 0.1p 4n 0 0.5p
.meas tran dfall trig v(b) val=0.9 fall=1 targ v(cout) val=0.9 fall=1
.meas tran tfall trig v(cout) val=1.44 fall=1 targ v(cout) val=0.36 fall=1
.end
