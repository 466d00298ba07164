* HOWL bias start-up
********************************************************************************
* startup.sp  Bias start-up after enable and supply ramp
********************************************************************************

* ------------------------------------------------------------------------------
* Enable case
* ------------------------------------------------------------------------------
Vsupply_en    vdd_en     0          {vdd}
Vidd_en       vdd_en     vbias_en   0
Ven           en_drive   0          pwl(0 0 5u 0 5.01u {vdd})
Ren           en_drive   en_en      1k
Xbias_en      vbias_en   0          en_en      vbp_en   vbn_en   ok_en   howl_bias

* unit devices under test
Vmid_en       mid_en     0          {vdd/2}
XUP_en        up_en      vbp_en     vdd_en     vdd_en   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit_p_en    up_en      mid_en     0
XUN_en        un_en      vbn_en     0          0        sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit_n_en    mid_en     un_en      0

* other mirror gates on the lines, with the unit under test 56 on vbp (the
* detector feed 20, its bleeds 32, the DAC reference 4) and 10 on vbn (the
* two baseband tails)
XLP_en        mid_en     vbp_en     vdd_en     vdd_en   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=55 m=55
XLN_en        mid_en     vbn_en     0          0        sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
Cwire_vbp_en  vbp_en     0          50f
Cwire_vbn_en  vbn_en     0          50f
Clogic_en     ok_en      0          20f
Cwire_ok_en   ok_en      0          10f

* ------------------------------------------------------------------------------
* Supply ramp case
* ------------------------------------------------------------------------------
Vsupply_rp    vdd_rp     0          pwl(0 0 100u {vdd})
Vidd_rp       vdd_rp     vbias_rp   0
Ren_rp        vdd_rp     en_rp      1k
Xbias_rp      vbias_rp   0          en_rp      vbp_rp   vbn_rp   ok_rp   howl_bias

* unit devices under test
Emid_rp       mid_rp     0          vdd_rp     0        0.5
XUP_rp        up_rp      vbp_rp     vdd_rp     vdd_rp   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit_p_rp    up_rp      mid_rp     0
XUN_rp        un_rp      vbn_rp     0          0        sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit_n_rp    mid_rp     un_rp      0

* other mirror gates on the lines
XLP_rp        mid_rp     vbp_rp     vdd_rp     vdd_rp   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=55 m=55
XLN_rp        mid_rp     vbn_rp     0          0        sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
Cwire_vbp_rp  vbp_rp     0          50f
Cwire_vbn_rp  vbn_rp     0          50f
Clogic_rp     ok_rp      0          20f
Cwire_ok_rp   ok_rp      0          10f

.control
save time v(en_drive) v(vdd_en) v(vdd_rp) v(ok_en) v(ok_rp) i(Vidd_en) i(Vunit_p_en) i(Vunit_n_en) i(Vunit_p_rp) i(Vunit_n_rp)
* Trapezoidal integration left a slowly decaying error of 10% in the 0 V
* ammeter currents after the start-up kick, so gear is used.
option method=gear
tran 10n 180u 0 50n

let last = length(time) - 1
let index = vector(length(time))
let vfinal = v(vdd_en)[last]
let run_end = time[last]

* time zeros
let en_low = v(en_drive) lt vfinal/2
let t_en = time[vecmax(en_low*index) + 1]
let t_ramp = 100u

* settling of each unit current into 10% of its last value
* A current that ends below 20 nA never started, so it counts as never settled.
foreach case p_en n_en p_rp n_rp
  let unit = i(Vunit_$case)
  let final_$case = unit[last]
  let outside = abs(unit - unit[last]) gt 0.1*abs(unit[last])
  let settle_$case = time[vecmax(outside*index) + 1]
  if abs(unit[last]) lt 20n
    let settle_$case = run_end
  end
end

let start_en = max(settle_p_en, settle_n_en) - t_en
let start_ramp = max(settle_p_rp, settle_n_rp) - t_ramp
if start_ramp lt 0
  let start_ramp = 0
end
let start = max(start_en, start_ramp)

* bias_ok timing
* A bias_ok still low at the end reads as the time left and the final supply.
let ok_low = v(ok_en) lt vfinal/2
let rise = vecmax(ok_low*index) + 1
if rise gt last
  let rise = last
end
let bias_ok_en = time[rise] - t_en
let ok_low = v(ok_rp) lt v(vdd_rp)/2
let rise = vecmax(ok_low*index) + 1
if rise gt last
  let rise = last
end
let bias_ok_vdd = v(vdd_rp)[rise]

* block current, enabled and off
let charge = integ(i(Vidd_en))
let mark = vecmax((time lt 150u)*index)
let idd_on = (charge[last] - charge[mark])/(time[last] - time[mark])
let mark = vecmax((time lt 1u)*index)
let stop = vecmax((time lt 4.9u)*index)
let idd_off = (charge[stop] - charge[mark])/(time[stop] - time[mark])

let start_us = start*1e6
let start_en_us = start_en*1e6
let start_ramp_us = start_ramp*1e6
let ibias_ua = final_p_en*1e6
let ibias_n_ua = final_n_en*1e6
let bias_ok_en_us = bias_ok_en*1e6
let idd_ua = idd_on*1e6
let idd_off_na = idd_off*1e9
echo "start_us = $&start_us"
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
echo "ibias_ua = $&ibias_ua"
echo "ibias_n_ua = $&ibias_n_ua"
echo "bias_ok_en_us = $&bias_ok_en_us"
echo "bias_ok_vdd = $&bias_ok_vdd"
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
.endc

.end
