# POST_CTS_TCL of the stock flow (flow/config.mk sets SKIP_CTS_REPAIR_TIMING = 1): the repair
# that the stock CTS step would make, with the clock tree built and clocks propagated, and a
# bounded effort on setup, so that a path the netlist cannot meet stops the repair after
# komrix_setup_iters moves instead of running on: the slack left is printed by flow/bench.py.
set komrix_setup_iters 50
repair_timing_helper -setup -max_iterations $komrix_setup_iters
repair_timing_helper -hold
detailed_placement
check_placement -verbose
