* se_branch: single-ended up-shifter as planned, N2 gate connected then cut, tt corner
.lib cornerMOShv.lib mos_tt
.include ../../cells/ts33_inv_1.spice

.param vddl=1.2 vddh=3.3
.temp 25

* supplies and input
VDDH vddh 0 {vddh}
VDDL vddl 0 {vddl}
VA a 0 pulse(0 {vddl} 2n 100p 100p 9.9n 20n)

* first stage
XN1 outb a 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XP1 outb 0 vddh vddh sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* second stage, gate reaches OUTB through the link resistor
RLINK outb n2_gate 1
RCUT n2_gate 0 1e15
XN2 out n2_gate 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XP2 out 0 vddh vddh sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* output inverter from OUTB
XOUTINV outb x vddh vddl 0 ts33_inv_1
CLOAD x 0 10f

.control
set num_threads=1
foreach cut 0 1
  echo "n2_cut = $cut"
  if $cut eq 1
    * cut the link and tie N2's gate to VSS
    alter RLINK 1e15
    alter RCUT 1
  end
  tran 10p 62n

  * second A pulse, rising at 22 ns and falling at 32 ns
  meas tran x_high find v(x) at=31.9n
  meas tran x_low find v(x) at=41.9n
  meas tran rise_delay trig v(a) val=0.6 rise=2 targ v(x) val=1.65 rise=2
  meas tran fall_delay trig v(a) val=0.6 fall=2 targ v(x) val=1.65 fall=2
  meas tran x_min min v(x) from=12n to=62n
  meas tran x_max max v(x) from=12n to=62n
  meas tran outb_high find v(outb) at=41.9n
  meas tran outb_low find v(outb) at=31.9n
  meas tran out_high find v(out) at=31.9n
  meas tran out_low find v(out) at=41.9n
end
.endc
.end
