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
* that each code is read near its own null.
set vhigh = 1.8
set s1_zero = 0
set s1_step = 0
set s0_zero = 0
set s0_step = 0

option reltol=1e-6 vntol=1e-9 abstol=1e-14

* listening state until the search noise below
alter Vcal_done dc = $vhigh
alter Vshunt dc = 0

* ----------------------------------------------------------------------------
* Trim currents
* ----------------------------------------------------------------------------
* Codes 1, 2, 4 and 8 give the binary cells, and the codes 16 k give the
* segments as the decoder adds them, one more at each, so every cell's
* current is the step between two of these. Each code is read near its
* own null.
foreach sign 1 0
  if $sign = 1
    alter Vsgn dc = $vhigh
    set zero = $s1_zero
    set step = $s1_step
  else
    alter Vsgn dc = 0
    set zero = $s0_zero
    set step = $s0_step
  end
  alter Vhalf dc = 0
  alter Iatb dc = $zero
  foreach line 6 5 4 3 2 1 0
    alter Vm$line dc = 0
  end
  op
  let s{$sign}_zero_amps = i(vsense_n) - i(vsense_p)
  print s{$sign}_zero_amps

  foreach code 1 2 4 8 16 32 48 64 80 96 112
    foreach line 6 5 4 3 2 1 0
      let weight = 2^$line
      let high = $vhigh * (floor($code / weight) - 2 * floor($code / (2 * weight)))
      alter Vm$line dc = $&high
    end
    let inject = ($zero) + $code * ($step)
    alter Iatb dc = $&inject
    op
    let s{$sign}_c{$code}_amps = i(vsense_n) - i(vsense_p)
    print s{$sign}_c{$code}_amps
  end

  foreach line 6 5 4 3 2 1 0
    alter Vm$line dc = 0
  end
  alter Vhalf dc = $vhigh
  let inject = ($zero) + 0.5 * ($step)
  alter Iatb dc = $&inject
  op
  let s{$sign}_half_amps = i(vsense_n) - i(vsense_p)
  print s{$sign}_half_amps
end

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
* A calibration that found no offset ends at +6.5 LSB with thr = 6
* (t = 2 x 0 + 1 + 12), so sign, bits 2 and 1 and the half cell.
alter Iatb dc = 0
alter Vsgn dc = $vhigh
alter Vm2 dc = $vhigh
alter Vm1 dc = $vhigh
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
let inject = ($s1_zero) + 6.5 * ($s1_step)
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

* ----------------------------------------------------------------------------
* Search state
* ----------------------------------------------------------------------------
* From reset until cal_done the search capacitor joins det and rep and the
* shunt holds rf_in. The operating point is the one above, and the
* baseband gain is read again for this state's own noise.
alter Vcal_done dc = 0
alter Vshunt dc = $vhigh
alter Vemf acmag=0
alter Iatb acmag=1
ac dec 20 0.1 100e6
let baseband = mag((v(o2p) - v(o2n)) / (v(rep) - v(det)))
let chain = mag(v(o2p) - v(o2n))
wrdata chain_ac_search.txt baseband chain
alter Iatb acmag=0
alter Vemf acmag=1

noise v(o2p,o2n) Vemf dec 20 0.1 100e6
setplot previous
wrdata noise_search.txt onoise_spectrum
.endc

.end
