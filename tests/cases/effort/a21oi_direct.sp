a21oi_1 direct run of A1 to Y at one slew and load per output edge
* ------------------------------------------------------------------
* a21oi_direct.sp   a21oi_1 A1 rise and fall, A2 high, B1 low
* ------------------------------------------------------------------
* $models, $netlist, $ramp_end, $rise_load and $fall_load are filled in by the test

.lib "$models" tt
.include "$netlist"
.temp 25

Vdd vpwr 0 1.8
Va2 a2 0 1.8

* output rise: A1 falls
Vfall af 0 pwl(0 1.8 20p 1.8 $ramp_end 0)
X1 af a2 0 0 0 vpwr vpwr yr sky130_fd_sc_hd__a21oi_1
C1 yr 0 $rise_load

* output fall: A1 rises
Vrise ar 0 pwl(0 0 20p 0 $ramp_end 1.8)
X2 ar a2 0 0 0 vpwr vpwr yf sky130_fd_sc_hd__a21oi_1
C2 yf 0 $fall_load

.tran 0.1p 3n 0 0.5p
.meas tran drise trig v(af) val=0.9 fall=1 targ v(yr) val=0.9 rise=1
.meas tran dfall trig v(ar) val=0.9 rise=1 targ v(yf) val=0.9 fall=1
.end
