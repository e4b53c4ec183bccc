* ts33_inv_1 from A to Y on its extracted netlist, typical corner

* kit models and the corner
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.param vdd=3.3 vddl=1.2
.temp 25
.option reltol=1e-4

* grid.sp gives the input slew (20% to 80%) and the load of one grid point
.include grid.sp
.include ../../extracted/ts33_inv_1.spice

* A rises at t1 and falls at t2 on a straight ramp whose 20% to 80% time is the slew;
* each edge is given 5 ns, twice the ramp and 100 ns per pF of load to settle
.param ramp={slew/0.6}
.param window={5n + 2*ramp + 100n*load/1p}
.param t1=1n t2={t1 + ramp + window} tstop={t2 + ramp + window}

vvddh VDDH 0 {vdd}
vvddl VDDL 0 {vddl}
vvss VSS 0 0
va A 0 pwl(0 0 {t1} 0 {t1 + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0)
xinverter A Y VDDH VDDL VSS ts33_inv_1
cy Y 0 {load}

.tran 5p {tstop}

* A rising makes Y fall, A falling makes Y rise; delays at 50%, transitions from 20% to 80%
.meas tran cell_fall trig v(A) val={vdd/2} rise=1 targ v(Y) val={vdd/2} fall=1
.meas tran fall_transition trig v(Y) val={0.8*vdd} fall=1 targ v(Y) val={0.2*vdd} fall=1
.meas tran cell_rise trig v(A) val={vdd/2} fall=1 targ v(Y) val={vdd/2} rise=1
.meas tran rise_transition trig v(Y) val={0.2*vdd} rise=1 targ v(Y) val={0.8*vdd} rise=1

.control
set num_threads=1
.endc
.end
