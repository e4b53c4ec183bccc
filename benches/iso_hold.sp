* iso_hold: ts33_isolo_1 holds X low while ISO is asserted and VDDL ramps to 0 V
.csparam vddh={vdd}

* VDDL falls from the corner's value to 0 V between 0.1 and 1.1 us, with ISO high throughout
vvddl vddl 0 pwl(0 {vddl} 100n {vddl} 1.1u 0 2u 0)
viso iso 0 {vdd}
vvddh_low vddh_low 0 {vdd}
vvddh_high vddh_high 0 {vdd}
vvddh_float vddh_float 0 {vdd}

* A held low, A held high (following VDDL), A left floating through 1 Gohm
xlow 0 iso x_low vddh_low vddl 0 ts33_isolo_1
xhigh vddl iso x_high vddh_high vddl 0 ts33_isolo_1
xfloat a_float iso x_float vddh_float vddl 0 ts33_isolo_1
rfloat a_float 0 1g
cl_low x_low 0 10f
cl_high x_high 0 10f
cl_float x_float 0 10f

.control
set num_threads=1
tran 1n 2u
foreach case low high float
  meas tran x_most max v(x_$case) from=0 to=2u
  * the mean over the last 0.8 us, because the source current rings from step to step
  meas tran i_after avg i(vvddh_$case) from=1.2u to=2u
  let share = x_most / vddh
  let na = abs(i_after) * 1e9
  echo "share_$case = $&share"
  echo "vddh_na_$case = $&na"
end
.endc
.end
