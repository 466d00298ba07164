* HOWL channel-selection attempts
********************************************************************************
* channels.sp  Gate amplitude around a wanted channel for three match designs
********************************************************************************

* benches/channels.py runs this deck twice. Its first run (solved = 0) reads
* the admittance of rf_in and of the capacitor bank, from which the script
* solves the pad and the matches of the attempts. The second run (solved = 1)
* sweeps the attempts with those values.
.csparam solved = {solved}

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
* Capacitor bank
* ------------------------------------------------------------------------------
* Binary MIM units at the rule minimum of 1 um, each switched to vss by an
* nfet_01v8 of 1 um per unit. A unit adds about 1.9 fF when its switch is on,
* and an off switch still leaves about 0.7 fF of its unit on rf_in.
.subckt channel_bank top vss on0 on1 on2
XC0     top     plate0  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XC1     top     plate1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XC2     top     plate2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XM0     plate0  on0     vss     vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XM1     plate1  on1     vss     vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XM2     plate2  on2     vss     vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
.ends channel_bank

* bank code, one selector a bit, high at 1
Vselect0      select0    0          dc 0
Vselect1      select1    0          dc 0
Vselect2      select2    0          dc 0
Bon0          on0        0          v = v(vdd_dut) * v(select0)
Bon1          on1        0          v = v(vdd_dut) * v(select1)
Bon2          on2        0          v = v(vdd_dut) * v(select2)

* ------------------------------------------------------------------------------
* Admittance probes
* ------------------------------------------------------------------------------
Vprobe        probe_source 0        dc 0 ac 1
Rprobe        probe_source probe_rf 50
Xdut_probe    vdd_dut    0          vbp        probe_rf   det_probe  rep_probe  vdd_dut    0          howl_det
Vbank_probe   bank_top   0          dc 0 ac 1
Xbank_probe   bank_top   0          on0        on1        on2        channel_bank

* ------------------------------------------------------------------------------
* Attempt a, today's match
* ------------------------------------------------------------------------------
* The pad makes up the difference between this rf_in and the admittance that
* the bench match was solved for. It is zero where they agree.
Vemf_today    emf_today  0          dc 0 ac 0
Xfix_today    emf_today  0          0          rf_today   0          0          0          0          0          howl_fixture
Xdut_today    vdd_dut    0          vbp        rf_today   det_today  rep_today  vdd_dut    0          howl_det
Cpad_today    rf_today   0          {pad_c}
Gpad_today    rf_today   0          rf_today   0          {pad_g}

* ------------------------------------------------------------------------------
* Attempt b, bank at rf_in
* ------------------------------------------------------------------------------
* The match is solved at 916 MHz with the bank at the code that
* benches/channels.py names, above the middle because the matched response
* peaks some 4 MHz below the channel it is matched at.
Vemf_bank     emf_bank   0          dc 0 ac 0
Rsrc_bank     emf_bank   src_bank   50
Csh_bank      src_bank   0          {bank_csh}
Lser_bank     src_bank   mid_bank   {bank_l}
Rlser_bank    mid_bank   rf_bank    {bank_rl}
Xdut_bank     vdd_dut    0          vbp        rf_bank    det_bank   rep_bank   vdd_dut    0          howl_det
Cpad_bank     rf_bank    0          {pad_c}
Gpad_bank     rf_bank    0          rf_bank    0          {pad_g}
Xbank         rf_bank    0          on0        on1        on2        channel_bank

* ------------------------------------------------------------------------------
* Attempt c, mismatched matches
* ------------------------------------------------------------------------------
* The transformed match is the L-match solved for a source above 50 ohm, so
* its inductor is larger. The undercoupled match has a large shunt C, which
* loads the loop less, with its inductor set for the gate peak at 916 MHz.
Vemf_transformed    emf_transformed     0                   dc 0 ac 0
Rsrc_transformed    emf_transformed     src_transformed     50
Csh_transformed     src_transformed     0                   {transformed_csh}
Lser_transformed    src_transformed     mid_transformed     {transformed_l}
Rlser_transformed   mid_transformed     rf_transformed      {transformed_rl}
Xdut_transformed    vdd_dut             0                   vbp                 rf_transformed      det_transformed     rep_transformed     vdd_dut             0                   howl_det
Cpad_transformed    rf_transformed      0                   {pad_c}
Gpad_transformed    rf_transformed      0                   rf_transformed      0                   {pad_g}

Vemf_undercoupled   emf_undercoupled    0                   dc 0 ac 0
Rsrc_undercoupled   emf_undercoupled    src_undercoupled    50
Csh_undercoupled    src_undercoupled    0                   {undercoupled_csh}
Lser_undercoupled   src_undercoupled    mid_undercoupled    {undercoupled_l}
Rlser_undercoupled  mid_undercoupled    rf_undercoupled     {undercoupled_rl}
Xdut_undercoupled   vdd_dut             0                   vbp                 rf_undercoupled     det_undercoupled    rep_undercoupled    vdd_dut             0                   howl_det
Cpad_undercoupled   rf_undercoupled     0                   {pad_c}
Gpad_undercoupled   rf_undercoupled     0                   rf_undercoupled     0                   {pad_g}

.control
set num_threads=1
let omega = 2 * pi * 916e6

* ------------------------------------------------------------------------------
* rf_in admittance
* ------------------------------------------------------------------------------
ac lin 1 916e6 916e6
let admittance = (v(probe_source) - v(probe_rf)) / 50 / v(probe_rf)
let rf_in_r_kohm = 1e-3 / real(admittance)
let rf_in_c_ff = 1e15 * imag(admittance) / omega
echo "rf_in_r_kohm = $&rf_in_r_kohm"
echo "rf_in_c_ff = $&rf_in_c_ff"

* ------------------------------------------------------------------------------
* Bank admittance
* ------------------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let bit2 = floor(bits / 4)
  let bit1 = floor(bits / 2) - 2 * bit2
  let bit0 = bits - 2 * floor(bits / 2)
  alter Vselect0 dc = bit0
  alter Vselect1 dc = bit1
  alter Vselect2 dc = bit2
  ac lin 1 916e6 916e6
  let bank_admittance = -i(Vbank_probe)
  let bank_g_us = 1e6 * real(bank_admittance)
  let bank_c_ff = 1e15 * imag(bank_admittance) / omega
  echo "bank_g_us_$code = $&bank_g_us"
  echo "bank_c_ff_$code = $&bank_c_ff"
end

if solved = 1

* ------------------------------------------------------------------------------
* Attempts
* ------------------------------------------------------------------------------
* The sweep holds every even MHz from 888 to 942, so the gate amplitude at
* f MHz is point (f - 888) / 2. Every attempt is driven alone. The source
* current gives Gamma, since Zin + 50 = v(emf) / -i(Vemf), so
* Gamma = 1 + 100 i(Vemf) / v(emf).
  alter Vprobe acmag=0
  alter Vbank_probe acmag=0
  alter Vselect0 dc = 0
  alter Vselect1 dc = 0
  alter Vselect2 dc = 0
  foreach attempt today transformed undercoupled
    alter Vemf_$attempt acmag=1
    ac lin 28 888e6 942e6
    alter Vemf_$attempt acmag=0
    let gate = mag(v(xdut_{$attempt}.gd) - v(xdut_{$attempt}.gr))
    let gamma = mag(1 + 100 * i(Vemf_$attempt) / v(emf_$attempt))
    foreach frequency_mhz 898 914 916 918 934
      let point = ($frequency_mhz - 888) / 2
      let value = gate[point]
      echo "{$attempt}_gate_$frequency_mhz = $&value"
    end
    let value = gamma[14]
    echo "{$attempt}_gamma_916 = $&value"
    let grid_error = mag(real(frequency[14]) - 916e6) + mag(length(frequency) - 28)
    echo "{$attempt}_grid_error_hz = $&grid_error"
  end

  alter Vemf_bank acmag=1
  foreach code 0 1 2 3 4 5 6 7
    let bits = $code
    let bit2 = floor(bits / 4)
    let bit1 = floor(bits / 2) - 2 * bit2
    let bit0 = bits - 2 * floor(bits / 2)
    alter Vselect0 dc = bit0
    alter Vselect1 dc = bit1
    alter Vselect2 dc = bit2
    ac lin 28 888e6 942e6
    let gate = mag(v(xdut_bank.gd) - v(xdut_bank.gr))
    let gamma = mag(1 + 100 * i(Vemf_bank) / v(emf_bank))
    foreach frequency_mhz 888 904 906 908 916 922 924 926 942
      let point = ($frequency_mhz - 888) / 2
      let value = gate[point]
      echo "bank{$code}_gate_$frequency_mhz = $&value"
    end
    let value = gamma[9]
    echo "bank{$code}_gamma_906 = $&value"
    let value = gamma[18]
    echo "bank{$code}_gamma_924 = $&value"
    let grid_error = mag(real(frequency[14]) - 916e6) + mag(length(frequency) - 28)
    echo "bank{$code}_grid_error_hz = $&grid_error"
  end
  alter Vemf_bank acmag=0

end
.endc

.end
