HOWL model: offset spread of the detector and baseband
* ----------------------------------------------------------------------------
* model_mismatch.sp  Offset spread over 24 detector and baseband copies
* ----------------------------------------------------------------------------

* The kit draws each device's mismatch once per instance when the switch is
* on, so every copy below is an independent sample. The draws follow the
* fixed seed of the header, the same at every corner.
.param MC_MM_SWITCH=1

* detector quiet common mode of this corner, set by benches/model.py
.param input_cm = 1.29

Vsupply    vdd_dut    0          {vdd}
Vbench     vdd_bench  0          {vdd}
.include benches/bench_bias.spice

* ----------------------------------------------------------------------------
* Baseband drive
* ----------------------------------------------------------------------------
* The baseband copies are driven from one ideal differential source at the
* detector's common mode. A DC sweep of the cross-coupled stages needs some
* fifty Newton iterations a point, so the input is ramped slowly up and back
* down in a transient instead, and the lag cancels in the mean of the two
* crossings.
Vcm        cm         0          {input_cm}
Vdiff      diff       0          dc 0 pwl(0 -20m 100u 20m 200u -20m)
Ep         inp        cm         diff       0          0.5
En         inn        cm         diff       0          -0.5

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* The baseband inputs are gates, so each detector is read at its quiet
* point alone and its output offset adds to its baseband's input offset.
Xdet0       vdd_dut    0          vbp        0          det0      rep0      howl_det
Xdet1       vdd_dut    0          vbp        0          det1      rep1      howl_det
Xdet2       vdd_dut    0          vbp        0          det2      rep2      howl_det
Xdet3       vdd_dut    0          vbp        0          det3      rep3      howl_det
Xdet4       vdd_dut    0          vbp        0          det4      rep4      howl_det
Xdet5       vdd_dut    0          vbp        0          det5      rep5      howl_det
Xdet6       vdd_dut    0          vbp        0          det6      rep6      howl_det
Xdet7       vdd_dut    0          vbp        0          det7      rep7      howl_det
Xdet8       vdd_dut    0          vbp        0          det8      rep8      howl_det
Xdet9       vdd_dut    0          vbp        0          det9      rep9      howl_det
Xdet10      vdd_dut    0          vbp        0          det10     rep10     howl_det
Xdet11      vdd_dut    0          vbp        0          det11     rep11     howl_det
Xdet12      vdd_dut    0          vbp        0          det12     rep12     howl_det
Xdet13      vdd_dut    0          vbp        0          det13     rep13     howl_det
Xdet14      vdd_dut    0          vbp        0          det14     rep14     howl_det
Xdet15      vdd_dut    0          vbp        0          det15     rep15     howl_det
Xdet16      vdd_dut    0          vbp        0          det16     rep16     howl_det
Xdet17      vdd_dut    0          vbp        0          det17     rep17     howl_det
Xdet18      vdd_dut    0          vbp        0          det18     rep18     howl_det
Xdet19      vdd_dut    0          vbp        0          det19     rep19     howl_det
Xdet20      vdd_dut    0          vbp        0          det20     rep20     howl_det
Xdet21      vdd_dut    0          vbp        0          det21     rep21     howl_det
Xdet22      vdd_dut    0          vbp        0          det22     rep22     howl_det
Xdet23      vdd_dut    0          vbp        0          det23     rep23     howl_det

Xbb0        vdd_bench  0          vbn        inp        inn        o1p0      o1n0      o2p0      o2n0      howl_bb
Xbb1        vdd_bench  0          vbn        inp        inn        o1p1      o1n1      o2p1      o2n1      howl_bb
Xbb2        vdd_bench  0          vbn        inp        inn        o1p2      o1n2      o2p2      o2n2      howl_bb
Xbb3        vdd_bench  0          vbn        inp        inn        o1p3      o1n3      o2p3      o2n3      howl_bb
Xbb4        vdd_bench  0          vbn        inp        inn        o1p4      o1n4      o2p4      o2n4      howl_bb
Xbb5        vdd_bench  0          vbn        inp        inn        o1p5      o1n5      o2p5      o2n5      howl_bb
Xbb6        vdd_bench  0          vbn        inp        inn        o1p6      o1n6      o2p6      o2n6      howl_bb
Xbb7        vdd_bench  0          vbn        inp        inn        o1p7      o1n7      o2p7      o2n7      howl_bb
Xbb8        vdd_bench  0          vbn        inp        inn        o1p8      o1n8      o2p8      o2n8      howl_bb
Xbb9        vdd_bench  0          vbn        inp        inn        o1p9      o1n9      o2p9      o2n9      howl_bb
Xbb10       vdd_bench  0          vbn        inp        inn        o1p10     o1n10     o2p10     o2n10     howl_bb
Xbb11       vdd_bench  0          vbn        inp        inn        o1p11     o1n11     o2p11     o2n11     howl_bb
Xbb12       vdd_bench  0          vbn        inp        inn        o1p12     o1n12     o2p12     o2n12     howl_bb
Xbb13       vdd_bench  0          vbn        inp        inn        o1p13     o1n13     o2p13     o2n13     howl_bb
Xbb14       vdd_bench  0          vbn        inp        inn        o1p14     o1n14     o2p14     o2n14     howl_bb
Xbb15       vdd_bench  0          vbn        inp        inn        o1p15     o1n15     o2p15     o2n15     howl_bb
Xbb16       vdd_bench  0          vbn        inp        inn        o1p16     o1n16     o2p16     o2n16     howl_bb
Xbb17       vdd_bench  0          vbn        inp        inn        o1p17     o1n17     o2p17     o2n17     howl_bb
Xbb18       vdd_bench  0          vbn        inp        inn        o1p18     o1n18     o2p18     o2n18     howl_bb
Xbb19       vdd_bench  0          vbn        inp        inn        o1p19     o1n19     o2p19     o2n19     howl_bb
Xbb20       vdd_bench  0          vbn        inp        inn        o1p20     o1n20     o2p20     o2n20     howl_bb
Xbb21       vdd_bench  0          vbn        inp        inn        o1p21     o1n21     o2p21     o2n21     howl_bb
Xbb22       vdd_bench  0          vbn        inp        inn        o1p22     o1n22     o2p22     o2n22     howl_bb
Xbb23       vdd_bench  0          vbn        inp        inn        o1p23     o1n23     o2p23     o2n23     howl_bb

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-5 vntol=1e-8 abstol=1e-13

op
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let quiet{$index} = v(rep{$index}) - v(det{$index})
  print quiet{$index}
end

save all
tran 0.5u 200u 0 0.5u
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  wrdata mismatch{$index}.txt v(diff) v(o2p{$index}) v(o2n{$index})
end
.endc

.end
