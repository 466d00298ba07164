HOWL model: comparator integration time and evaluation-phase noise
* ----------------------------------------------------------------------------
* model_comparator.sp  StrongARM decision time and input noise
* ----------------------------------------------------------------------------

* input common mode of the chain's trip point, set by benches/model.py
.param input_cm = 1.05

Vsupply    vdd        0          {vdd}
Vcm        inn        0          {input_cm}
Vdiff      inp        inn        dc 1m ac 1
Vclk_drive clk_drive  0          dc 0 pulse(0 {vdd} 0.2u 5n 5n 1.995u 4u)
Rclk       clk_drive  clk        1k
Xcmp       vdd        0          clk        inp        inn        data       inn        inn        howl_cmp
Cdata      data       0          2f

* Open in the transient. For the noise the latch outputs are held near vdd
* through noiseless resistors with clk high, the operating point of the
* integration phase.
Rheld_p    vdd        xcmp.outp  1e12       noisy=0
Rheld_n    vdd        xcmp.outn  1e12       noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* logic high of the clock, set by benches/model.py
set vhigh = 1.8

* ----------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------
save v(clk) v(xcmp.outp) v(xcmp.outn) v(data)
tran 0.1n 1.5u
wrdata decision.txt v(clk) v(xcmp.outp) v(xcmp.outn)

* ----------------------------------------------------------------------------
* Input-referred noise while integrating
* ----------------------------------------------------------------------------
alter Vclk_drive dc = $vhigh
alter Rheld_p = 1k
alter Rheld_n = 1k
alter Vdiff dc = 0
save all
noise v(xcmp.outp,xcmp.outn) Vdiff dec 20 0.1 10e9
setplot previous
wrdata comparator_noise.txt inoise_spectrum
.endc

.end
