# shift_invert at both corners: sta -no_init -no_splash -exit doc/examples/shift_invert_sta.tcl

define_corners typical slow
read_liberty -corner typical build/lib/ts33_typ_1p2V_3p3V_25C.lib
read_liberty -corner slow build/lib/ts33_slow_1p08V_3p0V_125C.lib
read_verilog doc/examples/shift_invert.v
link_design shift_invert
read_sdc doc/examples/shift_invert.sdc

# the worst path in full at the typical corner, its end at the slow corner
report_checks -corner typical -digits 4
report_checks -corner slow -digits 4 -format end

# load limits at the slow corner; OpenSTA calls max_transition max_slew
report_check_types -corner slow -max_slew -max_capacitance -digits 4

# Dynamic power at each corner, with a making 0.1 transitions per clock period.
# OpenSTA 3.1 prints zeros from a second report_power unless something changed
# in between, so the activity is set again before each report.
foreach corner {typical slow} {
    set_power_activity -input_ports [get_ports a] -activity 0.1
    puts "corner $corner"
    report_power -corner $corner -digits 4 -instances [get_cells *]
}

# Leakage of one input state: a held low, then high, with no switching. The
# Leakage column then reads the Liberty's leakage_power group of that state.
foreach level {0 1} {
    set_case_analysis $level [get_ports a]
    set_power_activity -input_ports [get_ports a] -activity 0
    puts "a = $level"
    report_power -corner typical -digits 4 -instances [get_cells *]
}
