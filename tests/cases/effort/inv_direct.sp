inv_1 direct run of A to Y at one slew and load per output edge
* ------------------------------------------------------------------
* inv_direct.sp   inv_1 rise and fall at one load
* ------------------------------------------------------------------
* $models, $netlist, $ramp_end, $rise_load and $fall_load are filled in by the test

.lib "$models" tt
.include "$netlist"
.temp 25

Vdd vpwr 0 1.8

* output rise: input falls
Vfall af 0 pwl(0 1.8 20p 1.8 $ramp_end 0)
X1 af 0 0 vpwr vpwr yr sky130_fd_sc_hd__inv_1
C1 yr 0 $rise_load

* output fall: input rises
Vrise ar 0 pwl(0 0 20p 0 $ramp_end 1.8)
X2 ar 0 0 vpwr vpwr yf sky130_fd_sc_hd__inv_1
C2 yf 0 $fall_load

.tran 0.1p 2n 0 0.5p
.meas tran drise trig v(af) val=0.9 fall=1 targ v(yr) val=0.9 rise=1
.meas tran dfall trig v(ar) val=0.9 rise=1 targ v(yf) val=0.9 fall=1
.end
