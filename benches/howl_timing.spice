* ----------------------------------------------------------------------------
* howl_timing.spice  Calibration length of howl_sar in the benches
* ----------------------------------------------------------------------------

* Falling clk edges from the reset release to cal_done: synchroniser 2,
* wait 8, sign 1, six binary trials, then the votes of the one-LSB
* correction and of the half-LSB finish, the last of which sets cal_done.
* tests/test_timing.py holds these against rtl/howl_sar.sv.
.param sync_edges  = 2
.param wait_edges  = 8
.param trial_bits  = 6
.param votes       = 3
.param cal_edges   = {sync_edges + wait_edges + 1 + trial_bits + 2 * votes}

* With en rising at 2 us and bias_ok within 4 us of it, the first falling
* edge after the release is the one at 6 us, and the later ones follow
* every 4 us.
.param first_edge  = 6u
.param clk_period  = 4u
.param cal_done_t  = {first_edge + (cal_edges - 1) * clk_period}
.csparam cal_done_t = {cal_done_t}
