# The netlist cases with no driving cell for either input
set_load 0.02 [all_outputs]
