inv_1 direct run of A to Y at one slew and load per output edge, at one corner
* ------------------------------------------------------------------
* inv_corner.sp   inv_1 rise and fall at one load and corner
* ------------------------------------------------------------------
* $models, $section, $temp, $vdd, $low, $half, $high, $netlist, $ramp_end, $rise_load and
* $fall_load are filled in by the test

.lib "$models" $section
.include "$netlist"
.temp $temp

Vdd vpwr 0 $vdd

* output rise: input falls
Vfall af 0 pwl(0 $vdd 20p $vdd $ramp_end 0)
X1 af 0 0 vpwr vpwr yr sky130_fd_sc_hd__inv_1
C1 yr 0 $rise_load

* output fall: input rises
Vrise ar 0 pwl(0 0 20p 0 $ramp_end $vdd)
X2 ar 0 0 vpwr vpwr yf sky130_fd_sc_hd__inv_1
C2 yf 0 $fall_load

.tran 0.1p 3n 0 0.5p
.meas tran drise trig v(af) val=$half fall=1 targ v(yr) val=$half rise=1
.meas tran dfall trig v(ar) val=$half rise=1 targ v(yf) val=$half fall=1
.meas tran trise trig v(yr) val=$low rise=1 targ v(yr) val=$high rise=1
.meas tran tfall trig v(yf) val=$high fall=1 targ v(yf) val=$low fall=1
.end
