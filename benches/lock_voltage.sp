* lock_voltage: settled vctrl of the loop at each process corner, for the benches that start at lock
* The kit's oxide thickness tells the process corners apart. Each value is the vctrl of the run named beside
* it at its last injection within 20 ps.
.param process_shift = {(sw_tox_lv_corner - 4.148e-9) / 1.5e-10}
.param vlock_tt = 0.7146   $ loop bench from the preset, build/h4/loopacq_tt, extrapolated from its last injections
.param vlock_ss = 0.8065   $ convert bench, build/h4/convert_ss1, extrapolated from its last eight injections
.param vlock_ff = 0.6775   $ ring bench, build/h4/ring_ff, lap corrected to 3.125 ns by its K_T
.param vlock = {process_shift > 0.5 ? vlock_ss : process_shift < -0.5 ? vlock_ff : vlock_tt}
