* fill_supplies: current that ts33_fill_1, _2, _4 and _8 draw between their supplies
xfill1 vddh vddl vss ts33_fill_1
xfill2 vddh vddl vss ts33_fill_2
xfill4 vddh vddl vss ts33_fill_4
xfill8 vddh vddl vss ts33_fill_8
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
