one arc edge of one side state, driven from its operating point, at one slew and load
* ------------------------------------------------------------------
* arc.sp   one edge of one arc state between the grid points of its table
* ------------------------------------------------------------------
* each name that a dollar sign marks below is filled in by the test

.lib "$models" $section
.include "$netlist"
.temp $temp
.options reltol=1e-5

Vdd vpwr 0 $vdd
$sources
Vin in 0 pwl(0 $start 20p $start $ramp_end $end)
$instance
$loads

.tran 0.1p $stop 0 0.2p
.meas tran delay trig v(in) val=$half $trig=1 targ v(out) val=$half $targ_edge=1
.meas tran tlow when v(out)=$low $targ_edge=1
.meas tran thigh when v(out)=$high $targ_edge=1
.end
