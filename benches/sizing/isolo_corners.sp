* isolo_corners: ts33_isolo_1 function, conversion, hold with VDDL off, static current and lowest VDDL at one process
* processes: tt ss sf ff
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ts33_isolo_1.spice

.param vddh=3.3 vddl=1.2

* switching cell
* A rises at 1 ns to set the latch. A then falls and rises with ISO low, ISO rises and falls with A
* high, and A falls and rises while ISO is held high from 125 to 200 ns.
XSHIFT a iso x vddh vddl vss ts33_isolo_1
CLOAD x 0 10f
VA a 0 pwl(0 0 1n 0 1.1n {vddl} 25n {vddl} 25.1n 0 50n 0 50.1n {vddl} 150n {vddl} 150.1n 0 175n 0 175.1n {vddl})
VISO iso 0 pwl(0 0 75n 0 75.1n {vddh} 100n {vddh} 100.1n 0 125n 0 125.1n {vddh} 200n {vddh} 200.1n 0)
.nodeset v(xshift.outb)={vddh} v(xshift.out)=0

* hold cells, ISO asserted at 50 ns, then VDDL ramped to 0 V from 200 ns to 1.2 us
* The floating A is pulled a little below VSS by the ramp and recovers only with the 1 Gohm time
* constant, so its final value is printed too.
XHOLD_LOW vss iso_hold x_hold_low vddh_hold_low vddl_hold vss ts33_isolo_1
XHOLD_HIGH a_hold_high iso_hold x_hold_high vddh_hold_high vddl_hold vss ts33_isolo_1
XHOLD_FLOAT a_hold_float iso_hold x_hold_float vddh_hold_float vddl_hold vss ts33_isolo_1
CLOAD_LOW x_hold_low 0 10f
CLOAD_HIGH x_hold_high 0 10f
CLOAD_FLOAT x_hold_float 0 10f
RFLOAT a_hold_float vss 1g
VA_HOLD_HIGH a_hold_high 0 pwl(0 0 1n 0 1.1n {vddl} 200n {vddl} 1.2u 0)
VDDL_HOLD vddl_hold 0 pwl(0 {vddl} 200n {vddl} 1.2u 0)
VISO_HOLD iso_hold 0 pwl(0 0 50n 0 50.1n {vddh})

* static cells, one per state of A and ISO
XA0_ISO0 vss vss x_a0_iso0 vddh_a0_iso0 vddl_a0_iso0 vss ts33_isolo_1
XA1_ISO0 vddl_a1_iso0 vss x_a1_iso0 vddh_a1_iso0 vddl_a1_iso0 vss ts33_isolo_1
XA0_ISO1 vss vddh_a0_iso1 x_a0_iso1 vddh_a0_iso1 vddl_a0_iso1 vss ts33_isolo_1
XA1_ISO1 vddl_a1_iso1 vddh_a1_iso1 x_a1_iso1 vddh_a1_iso1 vddl_a1_iso1 vss ts33_isolo_1
.nodeset v(xa0_iso0.outb)={vddh} v(xa0_iso0.out)=0
.nodeset v(xa1_iso0.outb)=0 v(xa1_iso0.out)={vddh}
.nodeset v(xa0_iso1.outb)={vddh} v(xa0_iso1.out)=0
.nodeset v(xa1_iso1.outb)={vddh} v(xa1_iso1.out)=0

* supplies
VDDH vddh 0 {vddh}
VDDL vddl 0 {vddl}
VDDH_HOLD_LOW vddh_hold_low 0 {vddh}
VDDH_HOLD_HIGH vddh_hold_high 0 {vddh}
VDDH_HOLD_FLOAT vddh_hold_float 0 {vddh}
VDDH_A0_ISO0 vddh_a0_iso0 0 {vddh}
VDDH_A1_ISO0 vddh_a1_iso0 0 {vddh}
VDDH_A0_ISO1 vddh_a0_iso1 0 {vddh}
VDDH_A1_ISO1 vddh_a1_iso1 0 {vddh}
VDDL_A0_ISO0 vddl_a0_iso0 0 {vddl}
VDDL_A1_ISO0 vddl_a1_iso0 0 {vddl}
VDDL_A0_ISO1 vddl_a0_iso1 0 {vddl}
VDDL_A1_ISO1 vddl_a1_iso1 0 {vddl}
VSS vss 0 0

.control
set num_threads=1

* Function and conversion. X is checked from 20 ns after the 50% point of each edge up to the next
* edge. conv covers the edges of A with ISO low. func adds the edges of ISO with A high and the clamp
* while A toggles under ISO.
set temps = ( -40 -40 -40 25 25 25 125 125 125 25 125 )
set highs = ( 3.0 3.3 3.6 3.0 3.3 3.6 3.0 3.3 3.6 3.3 3.0 )
set lows = ( 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 1.2 1.08 )
set names = ( tm40_vh3p0_vl0p95 tm40_vh3p3_vl0p95 tm40_vh3p6_vl0p95 t25_vh3p0_vl0p95 t25_vh3p3_vl0p95 t25_vh3p6_vl0p95 t125_vh3p0_vl0p95 t125_vh3p3_vl0p95 t125_vh3p6_vl0p95 t25_vh3p3_vl1p2 t125_vh3p0_vl1p08 )
foreach i 1 2 3 4 5 6 7 8 9 10 11
  set tag = $names[$i]
  alterparam vddh = $highs[$i]
  alterparam vddl = $lows[$i]
  reset
  option temp = $temps[$i]
  tran 10p 225n

  meas tran low_a_fall max v(x) from=45.05n to=50n
  meas tran high_a_rise min v(x) from=70.05n to=75n
  meas tran low_iso_rise max v(x) from=95.05n to=100n
  meas tran high_iso_fall min v(x) from=120.05n to=125n
  meas tran low_clamp max v(x) from=145.05n to=200n
  meas tran high_iso_fall_late min v(x) from=220.05n to=225n
  let x10 = 0.1 * $highs[$i]
  let x90 = 0.9 * $highs[$i]
  let conv = (low_a_fall lt x10) and (high_a_rise gt x90)
  let func = conv and (low_iso_rise lt x10) and (high_iso_fall gt x90) and (low_clamp lt x10) and (high_iso_fall_late gt x90)
  echo "conv_$tag = $&conv"
  echo "func_$tag = $&func"
  echo "x_low_a_fall_$tag = $&low_a_fall"
  echo "x_high_a_rise_$tag = $&high_a_rise"
  echo "x_low_iso_rise_$tag = $&low_iso_rise"
  echo "x_high_iso_fall_$tag = $&high_iso_fall"
  echo "x_low_clamp_$tag = $&low_clamp"
  echo "x_high_iso_fall_late_$tag = $&high_iso_fall_late"

  * delays, 50% to 50%
  if func
    let half_a = $lows[$i] / 2
    let half_x = $highs[$i] / 2
    meas tran delay_a_fall trig v(a) val=$&half_a fall=1 td=20n targ v(x) val=$&half_x fall=1 td=20n
    meas tran delay_a_rise trig v(a) val=$&half_a rise=1 td=45n targ v(x) val=$&half_x rise=1 td=45n
    meas tran delay_iso_rise trig v(iso) val=$&half_x rise=1 td=70n targ v(x) val=$&half_x fall=1 td=70n
    meas tran delay_iso_fall trig v(iso) val=$&half_x fall=1 td=95n targ v(x) val=$&half_x rise=1 td=95n
    let tpd_a_fall_ns = delay_a_fall * 1e9
    let tpd_a_rise_ns = delay_a_rise * 1e9
    let tpd_iso_rise_ns = delay_iso_rise * 1e9
    let tpd_iso_fall_ns = delay_iso_fall * 1e9
    echo "tpd_a_fall_ns_$tag = $&tpd_a_fall_ns"
    echo "tpd_a_rise_ns_$tag = $&tpd_a_rise_ns"
    echo "tpd_iso_rise_ns_$tag = $&tpd_iso_rise_ns"
    echo "tpd_iso_fall_ns_$tag = $&tpd_iso_fall_ns"
  end
end

* hold, X from 20 ns after ISO rises, VDDH current from VDDL at 0 V to the end
set temps = ( 25 125 125 )
set highs = ( 3.3 3.0 3.6 )
set lows = ( 1.2 1.08 1.32 )
set names = ( t25_vh3p3_vl1p2 t125_vh3p0_vl1p08 t125_vh3p6_vl1p32 )
foreach i 1 2 3
  alterparam vddh = $highs[$i]
  alterparam vddl = $lows[$i]
  reset
  option temp = $temps[$i]
  tran 1n 4.2u
  foreach case low high float
    let idd = -i(vddh_hold_$case)
    meas tran x_max max v(x_hold_$case) from=70n to=4.2u
    meas tran idd_max max idd from=1.2u to=4.2u
    meas tran idd_end find idd at=4.2u
    let idd_max_na = idd_max * 1e9
    let idd_end_na = idd_end * 1e9
    echo "hold_x_max_v_a_{$case}_$names[$i] = $&x_max"
    echo "hold_idd_max_na_a_{$case}_$names[$i] = $&idd_max_na"
    echo "hold_idd_end_na_a_{$case}_$names[$i] = $&idd_end_na"
  end
  meas tran a_float_end find v(a_hold_float) at=4.2u
  echo "hold_a_float_end_v_$names[$i] = $&a_float_end"
end

* static current per state
set temps = ( 25 125 -40 125 )
set highs = ( 3.3 3.0 3.6 3.6 )
set lows = ( 1.2 1.08 1.32 1.32 )
set names = ( t25_vh3p3_vl1p2 t125_vh3p0_vl1p08 tm40_vh3p6_vl1p32 t125_vh3p6_vl1p32 )
foreach i 1 2 3 4
  alterparam vddh = $highs[$i]
  alterparam vddl = $lows[$i]
  reset
  option temp = $temps[$i]
  op
  foreach state a0_iso0 a1_iso0 a0_iso1 a1_iso1
    let idd_vddh_na = -i(vddh_$state) * 1e9
    let idd_vddl_na = -i(vddl_$state) * 1e9
    let x_state = v(x_$state)
    echo "idd_vddh_na_{$state}_$names[$i] = $&idd_vddh_na"
    echo "idd_vddl_na_{$state}_$names[$i] = $&idd_vddl_na"
    echo "x_{$state}_$names[$i] = $&x_state"
  end
end

* lowest VDDL at -40 C and 3.6 V, bisection from 0.2 to 0.95 V on the edges of A
set bottom = 0.2
set top = 0.95
foreach step 1 2 3 4 5 6 7 8
  let middle = ($bottom + $top) / 2
  set middle = "$&middle"
  alterparam vddh = 3.6
  alterparam vddl = $middle
  reset
  option temp = -40
  tran 10p 75n
  meas tran low_a_fall max v(x) from=45.05n to=50n
  meas tran high_a_rise min v(x) from=70.05n to=75n
  if (low_a_fall lt 0.36) and (high_a_rise gt 3.24)
    set top = $middle
  else
    set bottom = $middle
  end
end
echo "vddl_min_tm40_vh3p6 = $top"
.endc
.end
