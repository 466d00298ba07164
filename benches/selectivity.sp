* HOWL band selectivity
********************************************************************************
* selectivity.sp  Gate amplitude and return loss across 906 to 924 MHz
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
Vemf          emf        0          dc 0 ac 1
Xfixture      emf        0          0          rf_in      0          0          0          0          0          howl_fixture

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* listening state, cal_done high and the rf_in shunt off
Xdut          vdd_dut    0          vbp        rf_in      det        rep        vdd_dut    0          howl_det

* ------------------------------------------------------------------------------
* Baseband load
* ------------------------------------------------------------------------------
Xbaseband     vdd_bench  0          vbn        rep        det        o1p        o1n        o2p        o2n        howl_bb

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Channel centres
* ------------------------------------------------------------------------------
* The ten points of the sweep are the channel centres 906 + 2(k - 1) MHz,
* with 916 MHz at index 5. The figures are read by index, so a run whose
* points miss the centres prints its failure count and none of them.
ac lin 10 906e6 924e6
let failed = 0
let centres = 906e6 + 2e6 * vector(10)
let grid_error_hz = vecmax(mag(real(frequency) - centres))
if length(frequency) <> 10 or grid_error_hz > 1
  let failed = failed + 1
end
let gates = mag(v(xdut.gd) - v(xdut.gr))
if vecmin(gates) <= 0
  let failed = failed + 1
  let gates = unitvec(10)
end

* ------------------------------------------------------------------------------
* Return loss
* ------------------------------------------------------------------------------
* The source resistor lies inside the fixture, so the current into the match
* is (v(emf) - v(xfixture.src)) / 50 and Zin = 50 v(src) / (v(emf) - v(src)).
* With that Zin, Gamma reduces to 2 v(src) / v(emf) - 1.
let gamma = mag(2 * v(xfixture.src) / v(emf) - 1)
if gamma[0] <= 0 or gamma[0] >= 1 or gamma[9] <= 0 or gamma[9] >= 1
  let failed = failed + 1
  let gamma = 0.5 * unitvec(10)
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let gates_db = 20 * log10(gates / gates[5])
let flatness_db = vecmax(mag(gates_db))
let gate_gain_916 = gates[5]
let gate_db_906 = gates_db[0]
let gate_db_908 = gates_db[1]
let gate_db_910 = gates_db[2]
let gate_db_912 = gates_db[3]
let gate_db_914 = gates_db[4]
let gate_db_918 = gates_db[6]
let gate_db_920 = gates_db[7]
let gate_db_922 = gates_db[8]
let gate_db_924 = gates_db[9]
let return_loss_906_db = -20 * log10(gamma[0])
let return_loss_924_db = -20 * log10(gamma[9])
let return_loss_db = return_loss_906_db
if return_loss_924_db < return_loss_db
  let return_loss_db = return_loss_924_db
end

if failed = 0
  print gate_gain_916
  print gate_db_906 gate_db_908 gate_db_910 gate_db_912 gate_db_914
  print gate_db_918 gate_db_920 gate_db_922 gate_db_924
  print flatness_db
  print return_loss_906_db return_loss_924_db return_loss_db
else
  print failed
  echo "selectivity: a measure failed, no figure is printed"
end
.endc

.end
