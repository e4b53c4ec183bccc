* conversion: each up-shifter at VDDL 0.95 V, X within 20 ns of each edge
.param vin=0.95

vvddh vddh 0 {vdd}
vvddl vddl 0 {vin}
* settling fall at 1 ns, measured rise at 25 ns and fall at 50 ns
va a 0 pwl(0 {vin} 1n {vin} 1.1n 0 25n 0 25.1n {vin} 50n {vin} 50.1n 0)

xcc a x_cc vddh vddl 0 ts33_lsup_cc_1
xse a x_se vddh vddl 0 ts33_lsup_se_1
ccc x_cc 0 10f
cse x_se 0 10f

.control
set num_threads=1
tran 10p 72n
meas tran cc_high max v(x_cc) from=25.1n to=45.1n
meas tran cc_low min v(x_cc) from=50.1n to=70.1n
meas tran se_high max v(x_se) from=25.1n to=45.1n
meas tran se_low min v(x_se) from=50.1n to=70.1n
let vddh = v(vddh)[0]
let cc_high_share = cc_high / vddh
let cc_low_share = cc_low / vddh
let se_high_share = se_high / vddh
let se_low_share = se_low / vddh
echo "cc_high_share = $&cc_high_share"
echo "cc_low_share = $&cc_low_share"
echo "se_high_share = $&se_high_share"
echo "se_low_share = $&se_low_share"
.endc
.end
