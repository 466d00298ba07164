HOWL baseband amplifier testbench
* ----------------------------------------------------------------------------
* baseband.sp  Baseband sweep, hysteresis, gain, poles and current
* ----------------------------------------------------------------------------

.param source_ohms   = 330k

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply       vdd_dut    0          {vdd}
Vbench        vdd_bench  0          {vdd}

* ----------------------------------------------------------------------------
* Bias and detector operating point
* ----------------------------------------------------------------------------
* A quiet howl_det on the bias lines gives the input common mode of this
* corner.
.include benches/bench_bias.spice
Xdetector     vdd_bench  0          vbp        0          det        rep        vdd_bench  0          howl_det

* ----------------------------------------------------------------------------
* Differential source
* ----------------------------------------------------------------------------
* Each side sees the detector output resistance (about 1/gm of its diode load).
* Vcm is moved to the detector's quiet common mode before the sweeps.
Vdiff         diff       0          dc 0 ac 1
Vcm           cm         0          {vdd - 0.45}
Ep            sourcep    cm         diff       0          0.5
En            sourcen    cm         diff       0          -0.5
Rsource_p     sourcep    inp        {source_ohms}
Rsource_n     sourcen    inn        {source_ohms}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut          vdd_dut    0          vbn        inp        inn        o1p        o1n        o2p        o2n        howl_bb

* trim probe, zero except in the transresistance and trim headroom runs
Itrim         o1p        0          dc 0 ac 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* trim DAC at code zero, comparator held in reset
Xdac          vdd_bench  0          vbp        0          0          0          0          0          0          0          0          0          o1p        o1n        howl_dac
Xcmp          vdd_bench  0          0          o2p        o2n        data       o1p        o1n        howl_cmp

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bias current and input common mode
* ----------------------------------------------------------------------------
* A beta multiplier also has a zero-current solution, so a bias below 20 nA
* fails the run before any sweep.
op
let ibias_ua = 1e6 * i(Vunit)
let input_cm = (v(det) + v(rep)) / 2
if ibias_ua < 0.02
  echo "baseband: the bias did not start"
  quit 1
end
print ibias_ua input_cm
set input_cm = $&input_cm
alter Vcm dc = $input_cm

* Newton stops within reltol of the answer, which at the default could
* shift the crossings by microvolts, so both sweeps are solved tighter.
option reltol=1e-5 vntol=1e-8 abstol=1e-13

* ----------------------------------------------------------------------------
* Sweeps up and down
* ----------------------------------------------------------------------------
* A coarse sweep finds the balance, then fine sweeps up and down through it
* give the hysteresis. A hysteresis wider than the fine window shows in the
* coarse sweeps, which run in both directions too. A failed measure keeps its
* old value, so each one is preset to a value outside the sweep and checked
* afterwards. Under the sign-off's start-up file every point with the trim
* DAC attached falls back to gmin stepping, some 0.3 s a point at ss_cold,
* so the coarse sweep spans four sigma of the baseband offset in 1 mV steps
* and the fine one 0.1 mV either side in 10 uV steps.
dc Vdiff -10m 10m 1m
let crossing = 1
meas dc crossing when v(o2p)=v(o2n) cross=1

dc Vdiff 10m -10m -1m
let crossing = 1
meas dc crossing when v(o2p)=v(o2n) cross=1

let coarse_up = dc1.crossing
let coarse_down = dc2.crossing
let coarse_spread = abs(coarse_up - coarse_down)
if abs(coarse_up) < 0.1 and abs(coarse_down) < 0.1
  let centre = (coarse_up + coarse_down) / 2
else
  let centre = 0
  let coarse_spread = 1
end
set coarse_spread = $&coarse_spread
let fine_low = centre - 0.1e-3
let fine_high = centre + 0.1e-3
set fine_low = $&fine_low
set fine_high = $&fine_high

dc Vdiff $fine_low $fine_high 10u
let crossing = 1
meas dc crossing when v(o2p)=v(o2n) cross=1

dc Vdiff $fine_high $fine_low -10u
let crossing = 1
meas dc crossing when v(o2p)=v(o2n) cross=1

let up = dc3.crossing
let down = dc4.crossing
if abs(up) < 0.1 and abs(down) < 0.1 and $coarse_spread < 1e-3
  let hysteresis_uv = 1e6 * abs(up - down)
  let offset_mv = 1e3 * (up + down) / 2
  let balance = (up + down) / 2
else
  let hysteresis_uv = 1e6
  let offset_mv = 1e3
  let balance = 0
end
set balance = $&balance
print hysteresis_uv offset_mv

* ----------------------------------------------------------------------------
* Gain and poles at balance
* ----------------------------------------------------------------------------
alter @Vdiff[dc] = $balance
ac dec 40 10 100meg
let stage1 = mag((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
let stage2 = mag((v(o2p) - v(o2n)) / (v(o1p) - v(o1n)))
let chain = mag((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
let gain1 = stage1[0]
let gain2 = stage2[0]
let gain_total = chain[0]
let pole1 = 0
let pole2 = 0
meas ac pole1 when stage1=gain1*0.70711 fall=1
meas ac pole2 when stage2=gain2*0.70711 fall=1
let pole1_khz = pole1 / 1e3
let pole2_khz = pole2 / 1e3
print gain1 gain2 gain_total pole1_khz pole2_khz
set gain1 = $&gain1

* ----------------------------------------------------------------------------
* Stage 1 transresistance
* ----------------------------------------------------------------------------
alter Vdiff acmag=0
alter Itrim acmag=1
ac lin 1 10 10
let transresistance = mag(v(o1p) - v(o1n))
let transres1_mohm = transresistance / 1e6
let gm1_us = 1e6 * $gain1 / transresistance
print transres1_mohm gm1_us
alter Itrim acmag=0

* ----------------------------------------------------------------------------
* Trim headroom
* ----------------------------------------------------------------------------
* Full trim current from o1p with the input set to cancel it, then the
* smaller drain-source voltage of the first pair.
let trim_input = $balance + 0.2e-6 / (gm1_us * 1e-6)
set trim_input = $&trim_input
alter Itrim dc = 0.2u
alter @Vdiff[dc] = $trim_input
op
let lower = (v(o1p) + v(o1n) - abs(v(o1p) - v(o1n))) / 2
let trim_headroom_mv = 1e3 * (lower - v(xdut.tail1))
print trim_headroom_mv
alter Itrim dc = 0
alter @Vdiff[dc] = $balance

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
tran 0.2u 100u uic
let supply = 1
meas tran supply avg i(Vsupply) from=80u to=100u
if supply < 0
  let idd_ua = -1e6 * supply
else
  let idd_ua = 1e3
end
print idd_ua
.endc

.end
