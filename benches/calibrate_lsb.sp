HOWL calibration: threshold at the found code from chain nulls
* ----------------------------------------------------------------------------
* calibrate_lsb.sp  Threshold and LSB at the detector output, DC
* ----------------------------------------------------------------------------

* howl_rx_core is howl_rx with its logic taken out, written into the run
* folder by benches/receive.py. Sources take the place of the logic outputs
* and drive the trim lines through the logic's own output resistors.
.include howl_rx_core.spice

VDD    vdd   0 {vdd}
VEN    en    0 {vdd}
VCLK   clk   0 0
RRF    rf_in 0 50

VSGN   o_sgn  0 0
VM6    o_m6   0 0
VM5    o_m5   0 0
VM4    o_m4   0 0
VM3    o_m3   0 0
VM2    o_m2   0 0
VM1    o_m1   0 0
VM0    o_m0   0 0
VHALF  o_half 0 0
VCAL   o_cal  0 {vdd}
VSAT   o_sat  0 0
VSHUNT o_shunt 0 0
VOPEN  rf_open 0 0

* IATB pulls current out of atb_p into atb_n
IATB   atb_p atb_n dc 0

XRX    vdd 0 rf_in en clk atb_p atb_n o2p o2n o_sgn o_m6 o_m5 o_m4 o_m3 o_m2 o_m1
+      o_m0 o_half o_cal o_sat o_shunt rf_open howl_rx_core

.control
* Codes in half-LSB units, signed as the finish writes them: the calibrated
* code and the same code less thr, set by benches/receive.py
let code_final = 17
let code_searched = 1

* The nulls rest on microvolt differences, so DC is solved far tighter
* than the defaults.
option reltol=1e-6 vntol=1e-9 abstol=1e-14

* ----------------------------------------------------------------------------
* Detector output resistance
* ----------------------------------------------------------------------------

* Each analysis makes a plot of its own, so what the later ones need is
* carried in variables.
op
let vhigh = v(vdd)
let y_quiet = v(atb_p) - v(atb_n)
set vhigh = $&vhigh
set y_quiet = $&y_quiet
alter IATB dc = 10e-9
op
let r_diff = ($y_quiet - (v(atb_p) - v(atb_n))) / 10e-9
alter IATB dc = 0
if r_diff <= 0
  echo "calibrate_lsb: the detector outputs do not respond to IATB"
  quit 1
end
let span = 40e-3 / r_diff
set span = $&span

* ----------------------------------------------------------------------------
* Null at each code
* ----------------------------------------------------------------------------

* A DC sweep through the null needed gmin stepping at almost every point
* once the half cell was on, about 0.2 s each, so the null is found by
* bisection on the sign of the stage 2 output instead: 28 operating points
* narrow 40 mV either side to well under a microvolt.
foreach name final searched
  let units = code_$name
  if abs(units) - 2 * floor(abs(units) / 2) <> 1
    echo "calibrate_lsb: code $name is not odd in half-LSB units"
    quit 1
  end

  * trim lines of the code, the half cell always on
  let level = $vhigh * (units gt 0)
  alter VSGN dc = $&level
  alter VHALF dc = $vhigh
  let rest = (abs(units) - 1) / 2
  let weight = 64
  foreach line VM6 VM5 VM4 VM3 VM2 VM1 VM0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let level = $vhigh * bit
    alter $line dc = $&level
    let weight = weight / 2
  end

  * More current out of atb_p lowers the stage 2 output difference.
  set low = -$span
  set high = $span
  repeat 28
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter IATB dc = $middle
    op
    if v(o2p) - v(o2n) gt 0
      set low = $middle
    else
      set high = $middle
    end
  end
  let o2_left_v = v(o2p) - v(o2n)
  if abs(o2_left_v) gt 1e-3 or abs($middle) gt 0.99 * $span
    echo "calibrate_lsb: no null for code $name"
    print o2_left_v
    quit 1
  end
  let null_{$name}_v = v(atb_p) - v(atb_n)
  print null_{$name}_v
end
.endc
.end
