HOWL model: trim currents, gains, square law and noise
* ----------------------------------------------------------------------------
* model_chain.sp  Trim currents, gains, transfers and noise of the chain
* ----------------------------------------------------------------------------

.include benches/howl_fixture.spice
.include benches/model_chain.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Set by benches/model.py: the logic high, and per sign the Iatb of the
* null at code zero and its change for one unit, from the trim deck, so
* that each bit is read near its own null.
set vhigh = 1.8
set s1_zero = 0
set s1_step = 0
set s0_zero = 0
set s0_step = 0

option reltol=1e-6 vntol=1e-9 abstol=1e-14

* ----------------------------------------------------------------------------
* Trim currents, sign +
* ----------------------------------------------------------------------------
alter Vsgn dc = $vhigh
alter Iatb dc = $s1_zero
op
let s1_zero_amps = i(vsense_n) - i(vsense_p)
print s1_zero_amps

set previous = half
foreach bit 0 1 2 3 4 5 6
  alter V$previous dc = 0
  alter Vm$bit dc = $vhigh
  let inject = ($s1_zero) + 2^$bit * ($s1_step)
  alter Iatb dc = $&inject
  op
  let s1_b{$bit}_amps = i(vsense_n) - i(vsense_p)
  print s1_b{$bit}_amps
  set previous = m$bit
end

alter Vm6 dc = 0
alter Vhalf dc = $vhigh
let inject = ($s1_zero) + 0.5 * ($s1_step)
alter Iatb dc = $&inject
op
let s1_half_amps = i(vsense_n) - i(vsense_p)
print s1_half_amps

* ----------------------------------------------------------------------------
* Trim currents, sign -
* ----------------------------------------------------------------------------
alter Vhalf dc = 0
alter Vsgn dc = 0
alter Iatb dc = $s0_zero
op
let s0_zero_amps = i(vsense_n) - i(vsense_p)
print s0_zero_amps

set previous = half
foreach bit 0 1 2 3 4 5 6
  alter V$previous dc = 0
  alter Vm$bit dc = $vhigh
  let inject = ($s0_zero) + 2^$bit * ($s0_step)
  alter Iatb dc = $&inject
  op
  let s0_b{$bit}_amps = i(vsense_n) - i(vsense_p)
  print s0_b{$bit}_amps
  set previous = m$bit
end

alter Vm6 dc = 0
alter Vhalf dc = $vhigh
let inject = ($s0_zero) + 0.5 * ($s0_step)
alter Iatb dc = $&inject
op
let s0_half_amps = i(vsense_n) - i(vsense_p)
print s0_half_amps

* ----------------------------------------------------------------------------
* Input-pair compression
* ----------------------------------------------------------------------------
* The nulls of codes +64 and +65 give the LSB with the detector outputs
* 64 LSB apart, where the stage 1 pair has compressed.
alter Vhalf dc = 0
alter Vsgn dc = $vhigh
alter Vm6 dc = $vhigh
let centre = ($s1_zero) + 64 * ($s1_step)
let low = centre - 2 * abs($s1_step)
let high = centre + 2 * abs($s1_step)
let increment = abs($s1_step) / 5
set low = $&low
set high = $&high
set increment = $&increment
dc Iatb $low $high $increment
wrdata null_s1_64.txt v(rep) v(det) v(o2p) v(o2n)

alter Vm0 dc = $vhigh
let low = $low + ($s1_step)
let high = $high + ($s1_step)
set low = $&low
set high = $&high
dc Iatb $low $high $increment
wrdata null_s1_65.txt v(rep) v(det) v(o2p) v(o2n)
alter Vm0 dc = 0
alter Vm6 dc = 0
alter Vhalf dc = $vhigh

* ----------------------------------------------------------------------------
* Listening code
* ----------------------------------------------------------------------------
* A calibration that found no offset ends at +8.5 LSB with thr = 8
* (t = 2 x 0 + 1 + 16), so sign, bit 3 and the half cell.
alter Iatb dc = 0
alter Vsgn dc = $vhigh
alter Vm3 dc = $vhigh
op
let ibias_ua = 1e6 * i(Vunit)
print ibias_ua
let det_q = v(det)
print det_q
let o1_cm = (v(o1p) + v(o1n)) / 2
print o1_cm
set det_q = $&det_q

* ----------------------------------------------------------------------------
* Gate gain through the L-match
* ----------------------------------------------------------------------------
ac lin 1 916meg 916meg
let gate_gain = mag(v(xdut.gd) / v(emf))
print gate_gain
alter Vemf acmag=0

* ----------------------------------------------------------------------------
* Detector gain
* ----------------------------------------------------------------------------
alter Iinj acmag=1
ac lin 1 1k 1k
let a_det = mag(v(det) / v(xdut.gd))
print a_det
alter Iinj acmag=0

* ----------------------------------------------------------------------------
* DC transfers
* ----------------------------------------------------------------------------
* The output transfer is kept within a few millivolts of gate offset,
* because the bleed carries most of the branch current and the diode load
* turns off once the detector current falls by some 15 %.
dc Iinj -20e-9 20e-9 1e-9
wrdata transfer.txt v(xdut.gd) v(xdut.gr) v(rep) v(det)

* Under the carrier the output pole keeps det still at RF, so only the
* detector's own curvature converts. det is held at its quiescent voltage
* here and Vhold carries the change in the detector drain current alone.
alter Vhold dc = $det_q
alter Rhold = 1
dc Iinj -100e-9 100e-9 5e-9
wrdata held.txt v(xdut.gd) i(vhold)
alter Rhold = 1e12

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------
* The baseband gain moves by half between balance and a few LSB away from
* it, so the chain's gain and noise are taken where the comparator decides:
* Iatb puts the detector outputs at the null of the listening code.
let inject = ($s1_zero) + 8.5 * ($s1_step)
alter Iatb dc = $&inject
op
let o2_cm = (v(o2p) + v(o2n)) / 2
let trip_o2_mv = 1e3 * (v(o2p) - v(o2n))
print o2_cm
print trip_o2_mv

* ----------------------------------------------------------------------------
* Baseband gain and chain shape
* ----------------------------------------------------------------------------
alter Iatb acmag=1
ac dec 20 0.1 100e6
let baseband = mag((v(o2p) - v(o2n)) / (v(rep) - v(det)))
let chain = mag(v(o2p) - v(o2n))
wrdata chain_ac.txt baseband chain
alter Iatb acmag=0
alter Vemf acmag=1

* ----------------------------------------------------------------------------
* Output noise
* ----------------------------------------------------------------------------
* The noise starts a decade below 1 / T_RECAL of the model, 1 Hz.
noise v(o2p,o2n) Vemf dec 20 0.1 100e6
setplot previous
wrdata noise.txt onoise_spectrum
.endc

.end
