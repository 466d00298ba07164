* HOWL rf_in isolation
********************************************************************************
* isolation.sp  Carrier at the detector gates, rf_in shunt on against off
********************************************************************************

.include benches/howl_fixture.spice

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
* RF source and bench match
* ------------------------------------------------------------------------------
* The fixture holds the 50 ohm source resistance, so this is the EMF itself.
Vemf          emf        0          dc 0 ac 1
Xfixture      emf        0          0          rf_in      0          0          0          0          0          howl_fixture

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Listening state: the search switches are open. The shunt starts on.
Vshunt        shunt      0          {vdd}
Xdut          vdd_dut    0          vbp        rf_in      det        rep        vdd_dut    shunt      howl_det

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
Xbaseband     vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb

.control
set num_threads=1

* Every measure is preset and checked afterwards, because a failed meas
* keeps the old value. A run with a failed measure prints failed and none of
* the figures.

* ------------------------------------------------------------------------------
* Bias current
* ------------------------------------------------------------------------------
op
let ibias_ua = 1e6 * i(Vunit)
set ibias_ua = $&ibias_ua
if ibias_ua > 0.02
  set bias_failed = 0
else
  set bias_failed = 1
end

* ------------------------------------------------------------------------------
* Gate differential, shunt on
* ------------------------------------------------------------------------------
ac lin 3 915e6 917e6
let gate_difference = mag(v(xdut.gd) - v(xdut.gr))
let gate_on_v = 0
meas ac gate_on_v  find gate_difference  at=916e6
if gate_on_v > 0
  set on_failed = 0
else
  set on_failed = 1
  let gate_on_v = 1
end
set gate_on_v = $&gate_on_v

* ------------------------------------------------------------------------------
* Gate differential, shunt off
* ------------------------------------------------------------------------------
alter Vshunt dc = 0
ac lin 3 915e6 917e6
let gate_difference = mag(v(xdut.gd) - v(xdut.gr))
let gate_off_v = 0
meas ac gate_off_v  find gate_difference  at=916e6
if gate_off_v > 0
  set off_failed = 0
else
  set off_failed = 1
  let gate_off_v = 1
end
set gate_off_v = $&gate_off_v
let isolation_db = 20 * log10($gate_off_v / $gate_on_v)
set isolation_db = $&isolation_db
let failed = $bias_failed + $on_failed + $off_failed

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The gate amplitudes are in volts for 1 V of EMF.
if failed = 0
  echo "isolation_db = $isolation_db"
  echo "gate_off_v = $gate_off_v"
  echo "gate_on_v = $gate_on_v"
  echo "ibias_ua = $ibias_ua"
else
  print failed
  echo "isolation: a measure failed, no figure is printed"
end
.endc

.end
