* tap_supplies: current that ts33_tap draws between its supplies
xtap vddh vddl vss ts33_tap
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0

.control
set num_threads=1
op
let vddh_current_pa = abs(i(vvddh)) * 1e12
let vddl_current_pa = abs(i(vvddl)) * 1e12
echo "vddh_current_pa = $&vddh_current_pa"
echo "vddl_current_pa = $&vddl_current_pa"
.endc
.end
