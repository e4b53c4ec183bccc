# two_domains mapped one domain at a time: yosys -q -c doc/examples/two_domains_yosys.tcl

set ts33 build/lib/ts33_typ_1p2V_3p3V_25C.lib
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# both libraries' cells as black boxes, so the instances resolve
yosys read_liberty -lib $ts33
yosys read_liberty -lib $kit
yosys read_verilog doc/examples/two_domains.v
yosys hierarchy -check -top two_domains

# Only the VDDL module goes to abc, with the kit's Liberty alone. An abc call
# over the whole design with both files would take the kit's cells for 3.3 V
# logic as well, because they are smaller, and neither tool warns.
yosys synth -top two_domains
yosys abc -liberty $kit core_1v2
yosys opt_clean
yosys select -assert-none {t:$*}

# -q keeps Yosys quiet, so the statistics are copied to the terminal
yosys tee -a /dev/stdout stat -liberty $ts33 -liberty $kit core_1v2 two_domains
