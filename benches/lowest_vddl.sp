* lowest_vddl: lowest VDDL at which each up-shifter converts, by bisection
.param vtest=1.0
.csparam vddl_corner={vddl}
.csparam vddh={vdd}

vvddh vddh 0 {vdd}
vvddl vddl 0 {vtest}
* settling fall at 1 ns, measured rise at 25 ns and fall at 50 ns
va a 0 pwl(0 {vtest} 1n {vtest} 1.1n 0 25n 0 25.1n {vtest} 50n {vtest} 50.1n 0)

xcc a x_cc vddh vddl 0 ts33_lsup_cc_1
xse a x_se vddh vddl 0 ts33_lsup_se_1
ccc x_cc 0 10f
cse x_se 0 10f

.control
set num_threads=1
* vectors made with let stay in the plot of the run before, so the bisection keeps its
* bounds in shell variables
foreach cell cc se
  set low = 0.2
  set high = "$&vddl_corner"
  set converts = 0
  * the corner's own VDDL is tried first; a cell that fails there reports 99
  alterparam vtest = $high
  reset
  tran 10p 72n
  meas tran x_high max v(x_$cell) from=25.1n to=45.1n
  meas tran x_low min v(x_$cell) from=50.1n to=70.1n
  if x_high >= 0.9 * vddh and x_low <= 0.1 * vddh
    set converts = 1
  end
  repeat 8
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vtest = $middle
    reset
    tran 10p 72n
    meas tran x_high max v(x_$cell) from=25.1n to=45.1n
    meas tran x_low min v(x_$cell) from=50.1n to=70.1n
    if x_high >= 0.9 * vddh and x_low <= 0.1 * vddh
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  if $converts = 0
    set high = 99
  end
  echo "lowest_$cell = $high"
end
.endc
.end
