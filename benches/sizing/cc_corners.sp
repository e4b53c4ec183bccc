* cc_corners: ts33_lsup_cc_1 conversion, delay and static current at tt, ss, sf and ff, lowest VDDL at the tt and ss corners

.param vddh=3.3 vddl=0.95

* The corner models are read inside each bench subcircuit, where their parameters and devices
* stay local, so one run covers all four processes.
.subckt bench_tt a x vddh vddl
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ts33_lsup_cc_1.spice
xdut a x vddh vddl 0 ts33_lsup_cc_1
.ends

.subckt bench_ss a x vddh vddl
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.include ../../cells/ts33_lsup_cc_1.spice
xdut a x vddh vddl 0 ts33_lsup_cc_1
.ends

.subckt bench_sf a x vddh vddl
.lib cornerMOShv.lib mos_sf
.lib cornerMOSlv.lib mos_sf
.include ../../cells/ts33_lsup_cc_1.spice
xdut a x vddh vddl 0 ts33_lsup_cc_1
.ends

.subckt bench_ff a x vddh vddl
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.include ../../cells/ts33_lsup_cc_1.spice
xdut a x vddh vddl 0 ts33_lsup_cc_1
.ends

* A rises at 1 ns to set the latch, then falls at 25 ns and rises at 50 ns.
* The nodesets give the operating point the state of A low, which it otherwise finds only by source stepping at low VDDL.
vvddh_tt vddh_tt 0 {vddh}
vvddl_tt vddl_tt 0 {vddl}
va_tt a_tt 0 pulse(0 {vddl} 1n 100p 100p 23.9n 49n)
xbench_tt a_tt x_tt vddh_tt vddl_tt bench_tt
.nodeset v(xbench_tt.xdut.outb)={vddh} v(xbench_tt.xdut.out)=0
cload_tt x_tt 0 10f

vvddh_ss vddh_ss 0 {vddh}
vvddl_ss vddl_ss 0 {vddl}
va_ss a_ss 0 pulse(0 {vddl} 1n 100p 100p 23.9n 49n)
xbench_ss a_ss x_ss vddh_ss vddl_ss bench_ss
.nodeset v(xbench_ss.xdut.outb)={vddh} v(xbench_ss.xdut.out)=0
cload_ss x_ss 0 10f

vvddh_sf vddh_sf 0 {vddh}
vvddl_sf vddl_sf 0 {vddl}
va_sf a_sf 0 pulse(0 {vddl} 1n 100p 100p 23.9n 49n)
xbench_sf a_sf x_sf vddh_sf vddl_sf bench_sf
.nodeset v(xbench_sf.xdut.outb)={vddh} v(xbench_sf.xdut.out)=0
cload_sf x_sf 0 10f

vvddh_ff vddh_ff 0 {vddh}
vvddl_ff vddl_ff 0 {vddl}
va_ff a_ff 0 pulse(0 {vddl} 1n 100p 100p 23.9n 49n)
xbench_ff a_ff x_ff vddh_ff vddl_ff bench_ff
.nodeset v(xbench_ff.xdut.outb)={vddh} v(xbench_ff.xdut.out)=0
cload_ff x_ff 0 10f

.control
set num_threads=1

* VDDL 0.95 V over temp and VDDH, then -40 C at VDDL 1.08 V and VDDH 3.6 V, then the tt and ss corners
set run_temps = ( -40 -40 -40 25 25 25 125 125 125 -40 25 125 )
set run_vddh = ( 3.0 3.3 3.6 3.0 3.3 3.6 3.0 3.3 3.6 3.6 3.3 3.0 )
set run_vddl = ( 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 0.95 1.08 1.2 1.08 )
set runs = ( "m40c_3p0v_0p95v" "m40c_3p3v_0p95v" "m40c_3p6v_0p95v" "25c_3p0v_0p95v" "25c_3p3v_0p95v" "25c_3p6v_0p95v" "125c_3p0v_0p95v" "125c_3p3v_0p95v" "125c_3p6v_0p95v" "m40c_3p6v_1p08v" "25c_3p3v_1p2v" "125c_3p0v_1p08v" )
foreach run $runs
  set celsius = $run_temps[1]
  set vh = $run_vddh[1]
  set vl = $run_vddl[1]
  shift run_temps
  shift run_vddh
  shift run_vddl

  alterparam vddh = $vh
  alterparam vddl = $vl
  reset
  option temp = $celsius
  tran 10p 75n

  foreach proc tt ss sf ff
    * X 20 ns after the measured fall and rise of A
    meas tran x_low find v(x_{$proc}) at=45n
    meas tran x_high find v(x_{$proc}) at=70n
    let converts = (x_low lt 0.1 * $vh) * (x_high gt 0.9 * $vh)
    echo "{$proc}_{$run}_x_low_v = $&x_low"
    echo "{$proc}_{$run}_x_high_v = $&x_high"
    echo "{$proc}_{$run}_converts = $&converts"

    if converts
      let a_half = $vl / 2
      let x_half = $vh / 2
      meas tran fall_delay trig v(a_{$proc}) val=$&a_half fall=1 td=20n targ v(x_{$proc}) val=$&x_half fall=1 td=20n
      meas tran rise_delay trig v(a_{$proc}) val=$&a_half rise=1 td=45n targ v(x_{$proc}) val=$&x_half rise=1 td=45n
      let fall_delay_ns = fall_delay * 1e9
      let rise_delay_ns = rise_delay * 1e9
      echo "{$proc}_{$run}_rise_delay_ns = $&rise_delay_ns"
      echo "{$proc}_{$run}_fall_delay_ns = $&fall_delay_ns"
    end

    * supply currents 20 ns after each edge
    meas tran vddh_low avg i(vvddh_{$proc}) from=45n to=49n
    meas tran vddh_high avg i(vvddh_{$proc}) from=70n to=74n
    meas tran vddl_low avg i(vvddl_{$proc}) from=45n to=49n
    meas tran vddl_high avg i(vvddl_{$proc}) from=70n to=74n
    let vddh_low_pa = -vddh_low * 1e12
    let vddh_high_pa = -vddh_high * 1e12
    let vddl_low_pa = -vddl_low * 1e12
    let vddl_high_pa = -vddl_high * 1e12
    echo "{$proc}_{$run}_vddh_current_a_low_pa = $&vddh_low_pa"
    echo "{$proc}_{$run}_vddh_current_a_high_pa = $&vddh_high_pa"
    echo "{$proc}_{$run}_vddl_current_a_low_pa = $&vddl_low_pa"
    echo "{$proc}_{$run}_vddl_current_a_high_pa = $&vddl_high_pa"
  end
end

* lowest VDDL, eight halvings between 0.2 V and the corner's VDDL
set search_procs = ( tt ss )
set search_temps = ( 25 125 )
set search_vddh = ( 3.3 3.0 )
set search_top = ( 1.2 1.08 )
set searches = ( "tt_25c_3p3v" "ss_125c_3p0v" )
foreach search $searches
  set proc = $search_procs[1]
  set celsius = $search_temps[1]
  set vh = $search_vddh[1]
  set low = 0.2
  set high = $search_top[1]
  shift search_procs
  shift search_temps
  shift search_vddh
  shift search_top

  * the top is tried first, so a corner that never converts reports no figure
  set trial = $high
  set found = 1
  foreach step 0 1 2 3 4 5 6 7 8
    if $step gt 0
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
    alterparam vddh = $vh
    alterparam vddl = $trial
    reset
    option temp = $celsius
    tran 10p 75n
    meas tran x_low find v(x_{$proc}) at=45n
    meas tran x_high find v(x_{$proc}) at=70n
    let converts = (x_low lt 0.1 * $vh) * (x_high gt 0.9 * $vh)
    if converts
      set high = $trial
    else
      set low = $trial
      if $step eq 0
        set found = 0
        echo "{$search}_lowest_vddl failed: no conversion at VDDL $trial V"
        break
      end
    end
  end
  if $found eq 1
    echo "{$search}_lowest_vddl_v = $high"
  end
end
.endc
.end
