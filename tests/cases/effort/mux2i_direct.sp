mux2i_4 direct run of S to Y at one slew and load per output edge
* ------------------------------------------------------------------
* mux2i_direct.sp   mux2i_4 S rise and fall, A0 high, A1 low
* ------------------------------------------------------------------
* $models, $netlist, $ramp_end, $rise_load and $fall_load are filled in by the test

.lib "$models" tt
.include "$netlist"
.temp 25

Vdd vpwr 0 1.8
Va0 a0 0 1.8

* output rise: S rises, through the select inverter
Vrise sr 0 pwl(0 0 20p 0 $ramp_end 1.8)
X1 a0 0 sr 0 0 vpwr vpwr yr sky130_fd_sc_hd__mux2i_4
C1 yr 0 $rise_load

* output fall: S falls
Vfall sf 0 pwl(0 1.8 20p 1.8 $ramp_end 0)
X2 a0 0 sf 0 0 vpwr vpwr yf sky130_fd_sc_hd__mux2i_4
C2 yf 0 $fall_load

.tran 0.1p 3n 0 0.5p
.meas tran drise trig v(sr) val=0.9 rise=1 targ v(yr) val=0.9 rise=1
.meas tran dfall trig v(sf) val=0.9 fall=1 targ v(yf) val=0.9 fall=1
.end
