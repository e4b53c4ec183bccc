* rx_pass: HV NMOS pass device into an LV inverter, no restorer, ss corner
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss

.param vddl=1.08 vddh=3.0

* supplies and pad
VDDL vddl 0 {vddl}
VPAD pad 0 dc {vddh} pwl(0 0 10n 0 10.1n {vddh})

* pass device and receiving inverter
XMNPASS pad vddl pass 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN out pass 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP out pass vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* inverter copy for the threshold sweep
VSWEEP sweep_in 0 0
XMNSWEEP sweep_out sweep_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPSWEEP sweep_out sweep_in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  echo "temp = $t"

  op
  let pass_op = v(pass)
  let out_op = v(out)
  print pass_op out_op

  * pad steps at 10 ns
  tran 100p 1u
  meas tran pass_1n find v(pass) at=11n
  meas tran pass_100n find v(pass) at=100n
  meas tran pass_1u find v(pass) at=1u
  meas tran out_1u find v(out) at=1u
  meas tran out_fall_delay trig at=10.05n targ v(out) val=0.54 fall=1

  dc VSWEEP 0 1.08 1m
  meas dc switch_point find v(sweep_in) when v(sweep_out)=v(sweep_in)
end
.endc
.end
