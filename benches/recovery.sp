HOWL recovery: search trials after a railed stage 2
* ----------------------------------------------------------------------------
* recovery.sp  Chain settling at the decision after a rail
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vsupply    vdd        0          {vdd}
Vbench     vdd_bench  0          {vdd}
.include benches/bench_bias.spice

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
* The blocks and wire estimates of howl_rx, without the logic. The detector
* is quiet and in its search state (cal_done low, so the search pole is in).
* The offset under test sits in series with the stage 1 input,
* and while the nulls are found a high-gain loop of the bench (Eloop) sets
* it so that stage 2 balances; the loop is opened for the transients.
Xdet       vdd        0          vbp        0          det        rep        0          vdd        howl_det
Xbb        vdd        0          vbn        inp        det        o1p        o1n        o2p        o2n        howl_bb
Xdac       vdd        0          vbp        sgn        m6         m5         m4         m3         m2         m1         m0         half       o1p        o1n        howl_dac
Xcmp       vdd        0          clk        o2p        o2n        data       o1p        o1n        howl_cmp

Cwire_det  det        0          10f
Cwire_rep  rep        0          10f
Cwire_o1p  o1p        0          5f
Cwire_o1n  o1n        0          5f
Cwire_o2p  o2p        0          5f
Cwire_o2n  o2n        0          5f
Cload_data data       0          10f

Eloop      loop       rep        o2n        o2p        {loop_gain}
Voffset    inp        loop       dc {offset}

* ----------------------------------------------------------------------------
* Clock and trim code
* ----------------------------------------------------------------------------
* Rising edges at 1, 5 and 9 us decide; the code changes on the falling
* edges at 3 and 7 us, as the logic steps it. The op analysis reads each
* line's dc value, the final code; the transient starts at code -0.
.param loop_gain  = 1e3
.param offset     = 0
.param sign_final = 1
.param m6_first   = 1
.param m6_final   = 1
.param m5_final   = 0
Vclk       clk_drive  0          pwl(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0 5u 0 5.005u {vdd} 7u {vdd} 7.005u 0 9u 0 9.005u {vdd} 11u {vdd} 11.005u 0)
Rclk       clk_drive  clk        1k
Vsgn       sgn_drive  0          dc {vdd * sign_final} pwl(0 0 3u 0 3.005u {vdd * sign_final})
V6         m6_drive   0          dc {vdd * m6_final} pwl(0 0 3u 0 3.005u {vdd * m6_first} 7u {vdd * m6_first} 7.005u {vdd * m6_final})
V5         m5_drive   0          dc {vdd * m5_final} pwl(0 0 7u 0 7.005u {vdd * m5_final})
Rsgn       sgn_drive  sgn        2k
R6         m6_drive   m6         2k
R5         m5_drive   m5         2k
Csgn       sgn        0          5f
C6         m6         0          5f
C5         m5         0          5f
Vm4        m4         0          0
Vm3        m3         0          0
Vm2        m2         0          0
Vm1        m1         0          0
Vm0        m0         0          0
Vhalf      half       0          0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Nulls at codes +-64 and +-32
* ----------------------------------------------------------------------------
* Each op closes the loop, so v(inp) - v(rep) is the offset that the code
* cancels. The LSB of each sign is its 64 code null over 64. Figures that
* outlive a plot are kept as variables, since each analysis starts a new one.
op
let ibias_ua = 1e6 * i(Vunit)
if ibias_ua < 0.02
  echo "recovery: the bias did not start"
  quit 1
end
set ibias_ua = $&ibias_ua
let null = v(inp) - v(rep)
set null_p64 = $&null
alterparam m6_final = 0
alterparam m5_final = 1
reset
op
let null = v(inp) - v(rep)
set null_p32 = $&null
alterparam sign_final = 0
reset
op
let null = v(inp) - v(rep)
set null_n32 = $&null
alterparam m6_final = 1
alterparam m5_final = 0
reset
op
let null = v(inp) - v(rep)
set null_n64 = $&null
let lsb_p = $null_p64 / 64
let lsb_n = -$null_n64 / 64
if lsb_p <= 0 or lsb_n <= 0
  echo "recovery: a trim null has the wrong sign"
  quit 1
end
set lsb_p = $&lsb_p
set lsb_n = $&lsb_n
let lsb_mv = 1e3 * ($lsb_p + $lsb_n) / 2
set lsb_mv = $&lsb_mv

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* A case is an overcorrection (LSB) of the MSB trial (0) or of the bit 5
* trial (1), for an offset of either sign. Code -0 rails stage 2 towards the
* offset. In a bit 5 case the MSB trial first rails it the other way by 32
* LSB and more, and the bit 5 trial is decided at 9 us. A case's error is
* the level just ahead of its decision less the settled level of an op at
* the same code, referred to the detector output by the gain around it.
set worst_lsb = 0
set worst_signed_lsb = 0
set wrong = 0
set cases = 0
foreach trial 0 1
  foreach sign 1 0
    foreach over 0.5 1 2 6
      alterparam m6_first = 1
      if $trial = 0
        alterparam m6_final = 1
        alterparam m5_final = 0
        set decide_at = 4.995u
        set data_at = 6.5u
        if $sign = 1
          let target = $null_p64 - $over * $lsb_p
        else
          let target = $null_n64 + $over * $lsb_n
        end
      else
        alterparam m6_final = 0
        alterparam m5_final = 1
        set decide_at = 8.995u
        set data_at = 10.5u
        if $sign = 1
          let target = $null_p32 - $over * $lsb_p
        else
          let target = $null_n32 + $over * $lsb_n
        end
      end
      let shifted = target + 0.25 * $lsb_p
      set target = $&target
      set shifted = $&shifted
      alterparam sign_final = $sign
      alterparam loop_gain = 0
      alterparam offset = $shifted
      reset
      op
      let level = v(o2p) - v(o2n)
      set settled_shifted = $&level
      alterparam offset = $target
      reset
      op
      let level = v(o2p) - v(o2n)
      set settled = $&level
      let gain = ($settled_shifted - $settled) / (0.25 * $lsb_p)
      set gain = $&gain

      tran 5n 12u
      let balance = v(o2p) - v(o2n)
      let half_vdd = mean(v(vdd)) / 2
      let level = -1
      let data_trial = -1
      let data_msb = -1
      meas tran level      find balance at=$decide_at
      meas tran data_trial find v(data) at=$data_at
      meas tran data_msb   find v(data) at=6.5u
      if level = -1 or data_trial = -1 or data_msb = -1 or $gain <= 0
        echo "recovery: a measure failed"
        quit 1
      end
      let error_lsb = 1e3 * (level - $settled) / $gain / $lsb_mv
      let size = abs(error_lsb)
      if size > $worst_lsb
        set worst_lsb = $&size
        set worst_signed_lsb = $&error_lsb
      end
      let count = $wrong
      if ($settled > 0) ne (data_trial > half_vdd)
        let count = count + 1
      end
      if $trial = 1
        if ($sign = 1) eq (data_msb > half_vdd)
          let count = count + 1
        end
      end
      set wrong = $&count
      let count = $cases + 1
      set cases = $&count
      echo "case trial $trial sign $sign over $over: error $&error_lsb LSB, settled $settled V, data $&data_trial"
      destroy all
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $cases = 16
  echo "ibias_ua = $ibias_ua"
  echo "lsb_mv = $lsb_mv"
  echo "worst_lsb = $worst_lsb"
  echo "worst_signed_lsb = $worst_signed_lsb"
  echo "wrong = $wrong"
else
  echo "recovery: $cases of 16 cases ran"
end
.endc

.end
