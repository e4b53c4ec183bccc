* static_current: VDDH current of each up-shifter in each steady input state
.csparam vddl_corner={vddl}

vvddh_cc vddh_cc 0 {vdd}
vvddh_se vddh_se 0 {vdd}
vvddl vddl 0 {vddl}
va a 0 0

xcc a x_cc vddh_cc vddl 0 ts33_lsup_cc_1
xse a x_se vddh_se vddl 0 ts33_lsup_se_1

.control
set num_threads=1
foreach state 0 1
  if $state = 1
    alter va dc = $&vddl_corner
  end
  op
  let cc_ua = -i(vvddh_cc) * 1e6
  let se_ua = -i(vvddh_se) * 1e6
  echo "cc_ua_a$state = $&cc_ua"
  echo "se_ua_a$state = $&se_ua"
end
.endc
.end
