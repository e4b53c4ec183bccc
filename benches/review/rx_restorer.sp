* rx_restorer: pad receiver with cross-coupled LV PMOS restorer, ss corner
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.include ../../cells/ts33_inv_1.spice

.param vddl=1.08 vddh=3.0

* supplies and pad
VDDL vddl 0 {vddl}
VDDH vddh 0 {vddh}
VPAD pad 0 pulse(0 {vddh} 5n 1n 1n 19n 40n)

* pad inverse on VDDH
XPADINV pad pad_bar vddh vddl 0 ts33_inv_1

* restorer, DIN goes high with the pad
XMNSET din_bar pad 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNRESET din pad_bar 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPSET din din_bar vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPRESET din_bar din vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* LV inverter as the DIN load
XMN out din 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP out din vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  echo "temp = $t"
  tran 10p 85n

  * second pad pulse, rising at 45 ns and falling at 65 ns
  meas tran din_high find v(din) at=64n
  meas tran din_low find v(din) at=84n
  meas tran rise_delay trig v(pad) val=1.5 rise=2 targ v(din) val=0.54 rise=2
  meas tran fall_delay trig v(pad) val=1.5 fall=2 targ v(din) val=0.54 fall=2
end
.endc
.end
