* HOWL shunt leak: a -30 dBm carrier during the search, shunt on
********************************************************************************
* shunt_leak.sp  Carrier through the rf_in shunt against the same gate swing
********************************************************************************

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vsupply       vdd_dut    0          {vdd}
Vbench        vdd_bench  0          {vdd}
.include benches/bench_bias.spice
.include benches/howl_fixture.spice

* ------------------------------------------------------------------------------
* Carrier behind the bench L-match
* ------------------------------------------------------------------------------
* The carrier starts at 0.5 us with the EMF that each run sets.
Vemf          emf        0          dc 0 ac 1 sin(0 0 916e6 0.5u)
Xfixture      emf        0          0          rf_in      0          0          0          0          0          howl_fixture

* ------------------------------------------------------------------------------
* Detector in its search state, and its load
* ------------------------------------------------------------------------------
* cal_done low puts the search pole in; the shunt gate is set by each run.
Vcal          cal_done   0          0
Vshunt        shunt      0          {vdd}
Xdut          vdd_dut    0          vbp        rf_in      det        rep        cal_done   shunt      howl_det
Xbaseband     vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb

.control
set num_threads=1

* Two carrier runs in the search state: -30 dBm with the shunt on, then the
* shunt off with the EMF scaled to the same small-signal gate swing. Each
* step is taken over the square of its own measured gate swing, so if the
* shunt rectified or leaked anything beyond what it lets through to the
* gates, the ratio of the two would leave 1. Every measure is preset and
* checked, because a failed meas keeps its old value.
let emf_peak = sqrt(8 * 50 * 1e-3 * 10^(-30 / 10))

* ------------------------------------------------------------------------------
* Bias and gate gains
* ------------------------------------------------------------------------------
op
let ibias_ua = 1e6 * i(Vunit)
let vhigh = v(vdd_dut)
set ibias_ua = $&ibias_ua
set vhigh = $&vhigh
set failed = 0
if ibias_ua < 0.02
  set failed = 1
end

ac lin 1 916e6 916e6
let gain_on = mag(v(xdut.gd) - v(xdut.gr))
set gain_on = $&gain_on
alter Vshunt dc = 0
ac lin 1 916e6 916e6
let gain_off = mag(v(xdut.gd) - v(xdut.gr))
set gain_off = $&gain_off
if $gain_on <= 0 or $gain_off <= 0
  set failed = 1
  set gain_on = 1
  set gain_off = 1
end
let emf_on = emf_peak
let emf_off = emf_peak * $gain_on / $gain_off
set emf_on = $&emf_on
set emf_off = $&emf_off

* ------------------------------------------------------------------------------
* Carrier runs
* ------------------------------------------------------------------------------
* reltol=1e-5 keeps the isolated gates from charging under the carrier. The
* step is the last whole microsecond against the one before the carrier.
option reltol=1e-5
foreach state 1 0
  if $state = 1
    alter Vshunt dc = $vhigh
    alter @Vemf[sin] = [ 0 $emf_on 916e6 0.5u ]
  else
    alter Vshunt dc = 0
    alter @Vemf[sin] = [ 0 $emf_off 916e6 0.5u ]
  end
  tran 50p 4.5u 0 50p
  let difference = v(rep) - v(det)
  let gate_diff = v(xdut.gd) - v(xdut.gr)
  let quiet_v = 1
  let carrier_v = 1
  let gate_quiet_v = 1
  let gate_carrier_v = 1
  let gate_pp_v = 0
  meas tran quiet_v         avg difference  from=0.1u to=0.5u
  meas tran carrier_v       avg difference  from=3.5u to=4.5u
  meas tran gate_quiet_v    avg gate_diff   from=0.1u to=0.5u
  meas tran gate_carrier_v  avg gate_diff   from=3.5u to=4.5u
  meas tran gate_pp_v       pp  v(xdut.gd)  from=3.5u to=4.5u
  if quiet_v = 1 or carrier_v = 1 or gate_quiet_v = 1 or gate_carrier_v = 1 or gate_pp_v <= 0
    set failed = 1
  end
  let step = carrier_v - quiet_v
  let drift = gate_carrier_v - gate_quiet_v
  let gate = gate_pp_v / 2
  if $state = 1
    set step_on = $&step
    set drift_on = $&drift
    set gate_on = $&gate
  else
    set step_off = $&step
    set gate_off = $&gate
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $failed = 0 and $step_off > 0
  let leak_ratio = ($step_on / $gate_on^2) / ($step_off / $gate_off^2)
  let step_on_uv = 1e6 * $step_on
  let step_off_uv = 1e6 * $step_off
  let gate_on_mv = 1e3 * $gate_on
  let gate_off_mv = 1e3 * $gate_off
  let drift_on_uv = 1e6 * $drift_on
  let isolation_db = 20 * log10($gain_off / $gain_on)
  echo "ibias_ua = $ibias_ua"
  print leak_ratio step_on_uv step_off_uv gate_on_mv gate_off_mv drift_on_uv isolation_db
else
  echo "shunt_leak: a measure failed, no figure is printed"
  echo "failed = 1"
end
.endc

.end
