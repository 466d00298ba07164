HOWL model: trim nulls at the detector output
* ----------------------------------------------------------------------------
* model_trim.sp  Chain nulls at codes +0, +1, -1, -0 and with no DAC
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice
.include benches/model_chain.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* logic high of the trim lines, set by benches/model.py
set vhigh = 1.8

* The nulls rest on microvolt differences, so DC is solved far tighter
* than the defaults.
option reltol=1e-6 vntol=1e-9 abstol=1e-14

* ----------------------------------------------------------------------------
* Bias current and detector output resistance
* ----------------------------------------------------------------------------
op
let ibias_ua = 1e6 * i(Vunit)
print ibias_ua
let y_quiet = v(rep) - v(det)
set y_quiet = $&y_quiet
alter Iatb dc = 10e-9
op
let r_diff = ($y_quiet - (v(rep) - v(det))) / 10e-9
alter Iatb dc = 0
if r_diff <= 0
  echo "model: the detector outputs do not respond to Iatb"
  quit 1
end

* null window of 2 mV either side at the detector output, 20 steps
let null_high = 2e-3 / r_diff
let null_step = 2 * null_high / 20
set null_high = $&null_high
set null_step = $&null_step

* ----------------------------------------------------------------------------
* Nulls
* ----------------------------------------------------------------------------
* code +0
alter Vsgn dc = $vhigh
dc Iatb -$null_high $null_high $null_step
wrdata null_s1_zero.txt v(rep) v(det) v(o2p) v(o2n)

* code +1
alter Vm0 dc = $vhigh
dc Iatb -$null_high $null_high $null_step
wrdata null_s1_unit.txt v(rep) v(det) v(o2p) v(o2n)

* code -1
alter Vsgn dc = 0
dc Iatb -$null_high $null_high $null_step
wrdata null_s0_unit.txt v(rep) v(det) v(o2p) v(o2n)

* code -0
alter Vm0 dc = 0
dc Iatb -$null_high $null_high $null_step
wrdata null_s0_zero.txt v(rep) v(det) v(o2p) v(o2n)

* DAC disconnected, the zero of every trim level
alter Rlink_p = 1e13
alter Rlink_n = 1e13
dc Iatb -$null_high $null_high $null_step
wrdata null_off.txt v(rep) v(det) v(o2p) v(o2n)
.endc

.end
