* HOWL detector
********************************************************************************
* detector.sp  Detector bias, input admittance and square-law step
********************************************************************************

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsupply       vdd_dut    0          {vdd}
Vbench        vdd_bench  0          {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
.include benches/bench_bias.spice

* ------------------------------------------------------------------------------
* RF source
* ------------------------------------------------------------------------------
* The amplitude is set from the .ac gain so that the detector gate sees
* 12.9 mV peak. The carrier starts at 0.5 us and the step is averaged over
* the 916 whole periods from 4.5 us to 5.5 us.
Vrf           source     0          dc 0 ac 1 sin(0 0 916e6 0.5u)
Rsource       source     rf_in      50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut          vdd_dut    0          vbp        rf_in      det        rep        vdd_dut    0          howl_det

* gate probes for the differential gate admittance, zero except in that run
Iprobe_d      0          xdut.gd    dc 0 ac 0
Iprobe_r      xdut.gr    0          dc 0 ac 0

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
Xbaseband     vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb

.control
set num_threads=1

* Every measure is preset and checked afterwards, because a failed meas
* keeps the old value. A run with a failed measure prints failed and none of
* the figures, so every row on it fails.

* gate amplitude that the step is taken at, peak
set gate_peak_mv = 12.9

* ------------------------------------------------------------------------------
* Bias current
* ------------------------------------------------------------------------------
* A beta multiplier also has a zero-current solution, so a bias below 20 nA
* fails the run.
op
let ibias_ua = 1e6 * i(Vunit)
set ibias_ua = $&ibias_ua
if ibias_ua > 0.02
  set bias_failed = 0
else
  set bias_failed = 1
end

* ------------------------------------------------------------------------------
* Input admittance, gate gain and output pole
* ------------------------------------------------------------------------------
ac dec 40 1k 2g
let admittance = (v(source) - v(rf_in)) / 50 / v(rf_in)
let conductance = real(admittance)
let susceptance = imag(admittance)
let detector_gain = mag(v(det) / v(xdut.gd))
let gate_gain = mag(v(xdut.gd) / v(source))
let g_in_s = 0
let b_in_s = 0
let gate_gain_rf = 0
let a_det = 0
let pole_hz = 0
meas ac g_in_s        find conductance    at=916e6
meas ac b_in_s        find susceptance    at=916e6
meas ac gate_gain_rf  find gate_gain      at=916e6
meas ac a_det         find detector_gain  at=1k
let half_power = a_det / sqrt(2)
meas ac pole_hz       when detector_gain=half_power fall=1
if g_in_s > 0 and b_in_s > 0 and gate_gain_rf > 0 and a_det > 0 and pole_hz > 0
  set ac_failed = 0
else
  set ac_failed = 1
  let g_in_s = 1
  let gate_gain_rf = 1
  let pole_hz = 1
end
let zin_r_kohm = 1e-3 / g_in_s
let zin_c_ff = 1e15 * b_in_s / (2 * pi * 916e6)
let pole_khz = pole_hz / 1e3
let amplitude = 1e-3 * $gate_peak_mv / gate_gain_rf
set amplitude = $&amplitude
set zin_r_kohm = $&zin_r_kohm
set zin_c_ff = $&zin_c_ff
set gate_gain_rf = $&gate_gain_rf
set a_det = $&a_det
set pole_khz = $&pole_khz

* ------------------------------------------------------------------------------
* Gate time constant
* ------------------------------------------------------------------------------
* Equal and opposite currents into the two gates leave the bias node still,
* so each gate sees Rb in parallel with its own capacitance.
alter Vrf acmag=0
alter Iprobe_d acmag=1
alter Iprobe_r acmag=1
ac lin 1 100k 100k
let gate_admittance = 1 / v(xdut.gd)
let tau_us = 1e6 * imag(gate_admittance) / (2 * pi * 100e3 * real(gate_admittance))
set tau_us = $&tau_us
alter Iprobe_d acmag=0
alter Iprobe_r acmag=0

* ------------------------------------------------------------------------------
* Square-law step
* ------------------------------------------------------------------------------
* The default reltol lets the gates drift by tenths of a millivolt under the
* carrier, a false step of several millivolts, so it is tightened here.
option reltol=1e-5
alter @Vrf[sin] = [ 0 $amplitude 916e6 0.5u ]
tran 50p 5.5u 0 50p
let difference = v(rep) - v(det)
let failed = $ac_failed + $bias_failed
let supply_a = 0
let det_v = 0
let rep_v = 0
let quiet_v = 1
let carrier_v = 1
let gate_pp_v = 0
meas tran supply_a   avg i(Vsupply)  from=0.1u to=0.5u
meas tran det_v      avg v(det)      from=0.1u to=0.5u
meas tran rep_v      avg v(rep)      from=0.1u to=0.5u
meas tran quiet_v    avg difference  from=0.1u to=0.5u
meas tran carrier_v  avg difference  from=4.5u to=5.5u
meas tran gate_pp_v  pp  v(xdut.gd)  from=4.5u to=5.5u
if supply_a >= 0 or det_v <= 0 or rep_v <= 0 or gate_pp_v <= 0
  let failed = failed + 1
end
if quiet_v = 1 or carrier_v = 1 or quiet_v = 0 or carrier_v = 0
  let failed = failed + 1
end
let idd_ua = -1e6 * supply_a
let offset_mv = 1e3 * quiet_v
let step_mv = 1e3 * (carrier_v - quiet_v)
let gate_mv = 1e3 * gate_pp_v / 2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failed = 0
  echo "zin_r_kohm = $zin_r_kohm"
  echo "zin_c_ff = $zin_c_ff"
  echo "gate_gain_rf = $gate_gain_rf"
  echo "a_det = $a_det"
  echo "pole_khz = $pole_khz"
  echo "tau_us = $tau_us"
  echo "ibias_ua = $ibias_ua"
  print idd_ua offset_mv step_mv gate_mv
else
  print failed
  echo "detector: a measure failed, no figure is printed"
end
.endc

.end
