* se_corners: ts33_lsup_se_1 conversion, static current, lowest VDDL and delays at one process
* processes: tt ss sf ff
.lib cornerMOShv.lib mos_tt
.include ../../cells/ts33_lsup_se_1.spice

.param vddh=3.3 vddl=0.95

* switching cell, two periods of A
XSHIFT a x vddh vddl vss ts33_lsup_se_1
CLOAD x 0 10f
VA a 0 dc 0 pulse(0 {vddl} 5n 100p 100p 29.9n 60n)

* static cells, A held high and low
XHIGH vddl x_high vddh_high vddl vss ts33_lsup_se_1
XLOW vss x_low vddh_low vddl vss ts33_lsup_se_1

* supplies
VDDH vddh 0 {vddh}
VDDH_HIGH vddh_high 0 {vddh}
VDDH_LOW vddh_low 0 {vddh}
VDDL vddl 0 {vddl}
VSS vss 0 0

.control
set num_threads=1

* X is checked from 20 ns after each A edge (50% at 5.05, 35.05, 65.05 and 95.05 ns) up to the next
* edge, in both periods.

* conversion at VDDL 0.95 V
set temps = ( -40 25 125 )
set temp_names = ( tm40 t25 t125 )
set supplies = ( 3.0 3.3 3.6 )
set supply_names = ( vh3p0 vh3p3 vh3p6 )
foreach i 1 2 3
  foreach j 1 2 3
    set tag = "$temp_names[$i]_$supply_names[$j]"
    alterparam vddh = $supplies[$j]
    alterparam vddl = 0.95
    reset
    option temp = $temps[$i]
    tran 50p 116n
    meas tran high1 min v(x) from=25.05n to=35n
    meas tran low1 max v(x) from=55.05n to=65n
    meas tran high2 min v(x) from=85.05n to=95n
    meas tran low2 max v(x) from=115.05n to=116n
    let x_high = (high1 lt high2) * high1 + (high1 ge high2) * high2
    let x_low = (low1 gt low2) * low1 + (low1 le low2) * low2
    let pass = (x_high ge 0.9 * $supplies[$j]) and (x_low le 0.1 * $supplies[$j])
    echo "conv_$tag = $&pass"
    echo "x_high_$tag = $&x_high"
    echo "x_low_$tag = $&x_low"
    if pass
      let x90 = 0.9 * $supplies[$j]
      let x10 = 0.1 * $supplies[$j]
      meas tran settle_rise trig v(a) val=0.475 rise=2 targ v(x) val=$&x90 rise=2
      meas tran settle_fall trig v(a) val=0.475 fall=2 targ v(x) val=$&x10 fall=2
      let settle_rise_ns = settle_rise * 1e9
      let settle_fall_ns = settle_fall * 1e9
      echo "x_settle_rise_ns_$tag = $&settle_rise_ns"
      echo "x_settle_fall_ns_$tag = $&settle_fall_ns"
    end
  end
end

* static VDDH current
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
  let idd_high_ua = abs(i(vddh_high)) * 1e6
  let idd_low_na = abs(i(vddh_low)) * 1e9
  echo "idd_high_ua_$names[$i] = $&idd_high_ua"
  echo "idd_low_na_$names[$i] = $&idd_low_na"
end

* lowest VDDL, bisection from 0.2 V up to the corner's VDDL
set temps = ( 25 125 )
set highs = ( 3.3 3.0 )
set lows = ( 1.2 1.08 )
set names = ( t25_vh3p3 t125_vh3p0 )
foreach i 1 2
  set bottom = 0.2
  set top = $lows[$i]
  foreach step 1 2 3 4 5 6 7 8
    let middle = ($bottom + $top) / 2
    set middle = "$&middle"
    alterparam vddh = $highs[$i]
    alterparam vddl = $middle
    reset
    option temp = $temps[$i]
    tran 50p 116n
    meas tran high1 min v(x) from=25.05n to=35n
    meas tran low1 max v(x) from=55.05n to=65n
    meas tran high2 min v(x) from=85.05n to=95n
    meas tran low2 max v(x) from=115.05n to=116n
    let x_high = (high1 lt high2) * high1 + (high1 ge high2) * high2
    let x_low = (low1 gt low2) * low1 + (low1 le low2) * low2
    if (x_high ge 0.9 * $highs[$i]) and (x_low le 0.1 * $highs[$i])
      set top = $middle
    else
      set bottom = $middle
    end
  end
  echo "vddl_min_$names[$i] = $top"
end

* A to X delays, 50% to 50%, second period
set names = ( t25_vh3p3_vl1p2 t125_vh3p0_vl1p08 )
foreach i 1 2
  alterparam vddh = $highs[$i]
  alterparam vddl = $lows[$i]
  reset
  option temp = $temps[$i]
  tran 50p 116n
  let half_a = $lows[$i] / 2
  let half_x = $highs[$i] / 2
  meas tran delay_rise trig v(a) val=$&half_a rise=2 targ v(x) val=$&half_x rise=2
  meas tran delay_fall trig v(a) val=$&half_a fall=2 targ v(x) val=$&half_x fall=2
  let tpd_rise_ns = delay_rise * 1e9
  let tpd_fall_ns = delay_fall * 1e9
  echo "tpd_rise_ns_$names[$i] = $&tpd_rise_ns"
  echo "tpd_fall_ns_$names[$i] = $&tpd_fall_ns"
end
.endc
.end
