* ----------------------------------------------------------------------------
* bench_bias.spice  howl_bias on the bench lines, with its current read
* ----------------------------------------------------------------------------

* vbp and vbn come from howl_bias on vdd_bench, enabled from the start, as on
* the chip. A unit pfet copy into a held node reads the current that a bench
* runs at, i(Vunit).
Ven        en         0          {vdd}
Xbias      vdd_bench  0          en         vbp        vbn        bias_ok    howl_bias
Cwire_vbp  vbp        0          50f
Cwire_vbn  vbn        0          50f
Cload_ok   bias_ok    0          2f
XMUNIT     unit       vbp        vdd_bench  vdd_bench  sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit      unit       0          {vdd/2}
