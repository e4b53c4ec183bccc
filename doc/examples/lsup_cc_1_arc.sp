* ts33_lsup_cc_1 from A (VDDL) to X (VDDH) on its schematic, typical corner

* kit models and the corner; the shifter's input inverter uses LV devices
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.param vdd=3.3 vddl=1.2
.temp 25
.option reltol=1e-4

.include grid.sp
.include ../../../cells/ts33_lsup_cc_1.spice

* A swings from 0 to VDDL; the shifters' grid gives each edge 10 ns to settle
.param ramp={slew/0.6}
.param window={10n + 2*ramp + 100n*load/1p}
.param t1=1n t2={t1 + ramp + window} tstop={t2 + ramp + window}

vvddh VDDH 0 {vdd}
vvddl VDDL 0 {vddl}
vvss VSS 0 0
va A 0 pwl(0 0 {t1} 0 {t1 + ramp} {vddl} {t2} {vddl} {t2 + ramp} 0)
xshifter A X VDDH VDDL VSS ts33_lsup_cc_1
cx X 0 {load}

.tran 5p {tstop}

* the input crosses 50% of VDDL, the output 50% of VDDH
.meas tran cell_rise trig v(A) val={vddl/2} rise=1 targ v(X) val={vdd/2} rise=1
.meas tran rise_transition trig v(X) val={0.2*vdd} rise=1 targ v(X) val={0.8*vdd} rise=1
.meas tran cell_fall trig v(A) val={vddl/2} fall=1 targ v(X) val={vdd/2} fall=1
.meas tran fall_transition trig v(X) val={0.8*vdd} fall=1 targ v(X) val={0.2*vdd} fall=1

.control
set num_threads=1
.endc
.end
