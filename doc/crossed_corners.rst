HOWL crossed corners
====================

1. Corners
----------

The receiver is signed off at three locked corners, which pair the slow
process with low supply and cold and the fast process with high supply and
hot. The supply range of 1.62 to 1.98 V, the temperature range of 0 to 70 C
and the process corners of the kit also allow the crossings listed below.
Each was run once with the shortest bench of every block, and the three
locked corners were run beside them in the same way for reference.

==============  =======  =======  ===========  ===========  ====================================
Corner          Process  vdd (V)  Temp (C)     res and cap  Crossing
==============  =======  =======  ===========  ===========  ====================================
tt              tt       1.80     27           typical      locked
ss_cold         ss       1.62     0            high         locked
ff_hot          ff       1.98     70           low          locked
ss_hot          ss       1.62     70           high         slow and hot at low supply
ff_cold         ff       1.98     0            low          fast and cold at high supply
ff_hot_low      ff       1.62     70           low          fast and hot at low supply
ss_cold_rc_low  ss       1.62     0            low          slow transistors, fast passives
ff_hot_rc_high  ff       1.98     70           high         fast transistors, slow passives
sf_cold         sf       1.62     0            typical      skewed pairs and StrongARM, cold
sf_hot          sf       1.62     70           typical      skewed pairs and StrongARM, hot
fs_cold         fs       1.62     0            typical      skewed pairs and StrongARM, cold
fs_hot          fs       1.62     70           typical      skewed pairs and StrongARM, hot
==============  =======  =======  ===========  ===========  ====================================

The crossings are defined in benches/crossed.toml, which includes the sign-off
configuration and adds these corners, so every bench, cell and simulator
option is the one the sign-off uses. The file is kept out of signoff/ because
CI runs every configuration there.

2. Results
----------

The figures below come from one run of ``benches/crossed.sh`` (``make
crossed``) with the locked corners added to its list, on commit 75a2e48. Each
row is ``signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0``
with nominal devices, so no mismatch sample is included. howl_bias, howl_dac
and howl_cmp are simulated from their schematics with wire estimates, and
howl_det and howl_bb from their extracted layout with the fingers merged. The
startup bench holds howl_bias alone and is therefore wholly schematic. The
limits are those the locked corners are held to. The listening current is
limited at tt only and is printed elsewhere, and the detector step and the
baseband gain are printed figures.

==============  ========  =====================================  =======================  =======
Corner          Bench     Figures                                Limit                    Result
==============  ========  =====================================  =======================  =======
tt              startup   start_us = 9.2                         at most 25               pass
tt              detector  step_mv = 5.01                         printed                  printed
tt              baseband  gain_total = 45.4, hysteresis_uv = 0   at most 20 uV            pass
tt              trim      cal_time_us = 76, residual_mv = 0.121  at most 100 us, 0.25 mV  pass
tt              listen    idd_ua = 3.31                          at most 6                pass
ss_cold         startup   start_us = 10.0                        at most 25               pass
ss_cold         detector  step_mv = 6.40                         printed                  printed
ss_cold         baseband  gain_total = 46.9, hysteresis_uv = 0   at most 20 uV            pass
ss_cold         trim      cal_time_us = 76, residual_mv = 0.111  at most 100 us, 0.25 mV  pass
ss_cold         listen    idd_ua = 2.66                          printed                  printed
ff_hot          startup   start_us = 8.5                         at most 25               pass
ff_hot          detector  step_mv = 4.03                         printed                  printed
ff_hot          baseband  gain_total = 39.4, hysteresis_uv = 0   at most 20 uV            pass
ff_hot          trim      cal_time_us = 76, residual_mv = 0.139  at most 100 us, 0.25 mV  pass
ff_hot          listen    idd_ua = 4.42                          printed                  printed
ss_hot          startup   start_us = 10.0                        at most 25               pass
ss_hot          detector  step_mv = 5.38                         printed                  printed
ss_hot          baseband  gain_total = 38.4, hysteresis_uv = 0   at most 20 uV            pass
ss_hot          trim      cal_time_us = 76, residual_mv = 0.134  at most 100 us, 0.25 mV  pass
ss_hot          listen    idd_ua = 3.25                          printed                  printed
ff_cold         startup   start_us = 8.3                         at most 25               pass
ff_cold         detector  step_mv = 4.59                         printed                  printed
ff_cold         baseband  gain_total = 48.3, hysteresis_uv = 0   at most 20 uV            pass
ff_cold         trim      cal_time_us = 76, residual_mv = 0.107  at most 100 us, 0.25 mV  pass
ff_cold         listen    idd_ua = 3.60                          printed                  printed
ff_hot_low      startup   start_us = 8.4                         at most 25               pass
ff_hot_low      detector  step_mv = 5.19                         printed                  printed
ff_hot_low      baseband  gain_total = 38.3, hysteresis_uv = 0   at most 20 uV            pass
ff_hot_low      trim      cal_time_us = 76, residual_mv = 0.129  at most 100 us, 0.25 mV  pass
ff_hot_low      listen    idd_ua = 4.14                          printed                  printed
ss_cold_rc_low  startup   start_us = 8.4                         at most 25               pass
ss_cold_rc_low  detector  step_mv = 6.41                         printed                  printed
ss_cold_rc_low  baseband  gain_total = 46.9, hysteresis_uv = 0   at most 20 uV            pass
ss_cold_rc_low  trim      cal_time_us = 76, residual_mv = 0.113  at most 100 us, 0.25 mV  pass
ss_cold_rc_low  listen    idd_ua = 3.55                          printed                  printed
ff_hot_rc_high  startup   start_us = 10.0                        at most 25               pass
ff_hot_rc_high  detector  step_mv = 4.02                         printed                  printed
ff_hot_rc_high  baseband  gain_total = 39.4, hysteresis_uv = 0   at most 20 uV            pass
ff_hot_rc_high  trim      cal_time_us = 76, residual_mv = 0.155  at most 100 us, 0.25 mV  pass
ff_hot_rc_high  listen    idd_ua = 3.35                          printed                  printed
sf_cold         startup   start_us = 9.1                         at most 25               pass
sf_cold         detector  step_mv = 6.71                         printed                  printed
sf_cold         baseband  gain_total = 46.9, hysteresis_uv = 0   at most 20 uV            pass
sf_cold         trim      cal_time_us = 76, residual_mv = 0.109  at most 100 us, 0.25 mV  pass
sf_cold         listen    idd_ua = 2.94                          printed                  printed
sf_hot          startup   start_us = 9.2                         at most 25               pass
sf_hot          detector  step_mv = 5.64                         printed                  printed
sf_hot          baseband  gain_total = 38.3, hysteresis_uv = 0   at most 20 uV            pass
sf_hot          trim      cal_time_us = 76, residual_mv = 0.131  at most 100 us, 0.25 mV  pass
sf_hot          listen    idd_ua = 3.58                          printed                  printed
fs_cold         startup   start_us = 9.2                         at most 25               pass
fs_cold         detector  step_mv = 5.90                         printed                  printed
fs_cold         baseband  gain_total = 47.2, hysteresis_uv = 0   at most 20 uV            pass
fs_cold         trim      cal_time_us = 76, residual_mv = 0.117  at most 100 us, 0.25 mV  pass
fs_cold         listen    idd_ua = 2.96                          printed                  printed
fs_hot          startup   start_us = 9.3                         at most 25               pass
fs_hot          detector  step_mv = 5.00                         printed                  printed
fs_hot          baseband  gain_total = 38.3, hysteresis_uv = 0   at most 20 uV            pass
fs_hot          trim      cal_time_us = 76, residual_mv = 0.137  at most 100 us, 0.25 mV  pass
fs_hot          listen    idd_ua = 3.64                          printed                  printed
==============  ========  =====================================  =======================  =======

3. Margins
----------

No crossing fails, and every block starts, calibrates and listens at every
corner. The bias reaches 90 % of its final current in 8.3 to 10.0 us against
25 us, slowest at ss_hot and ss_cold. Calibration ends 76 us after en at every
corner, because the search is counted in clock periods from the release of en
and the bias settles inside the Sync and Wait periods.

The baseband shows no hysteresis at any corner. Its gain falls with
temperature, from 46.9 to 48.3 at 0 C to 38.3 to 39.4 at 70 C, whatever the
process. The detector step is lowest at the fast process with the high
supply (4.02 mV at ff_hot_rc_high, 4.03 mV at ff_hot) and highest at sf_cold
(6.71 mV).

The passive corner moves the bias current, because the beta multiplier is set
by a res_high_po resistor. At ss_cold_rc_low the bias unit is 0.110 uA against
0.082 uA at ss_cold, and the listening current rises from 2.66 to 3.55 uA. At
ff_hot_rc_high it is 0.095 uA against 0.128 uA at ff_hot, and the listening
current falls from 4.42 to 3.35 uA. The highest listening current of the
crossings is 4.14 uA at ff_hot_low.

The residual is highest at ff_hot_rc_high (0.155 mV). With nominal devices
the offset at code zero is only 0.015 to 0.035 mV, so every search ends with
the magnitude at zero and the half cell on. The trip point then lies 0.13 to
0.14 mV from the code-zero balance at 0 C and 0.15 to 0.19 mV at 70 C, the
largest at ff_hot_rc_high, which is more than the half LSB that the half cell
adds. At tt it is 0.145 mV, against 0.095 mV for half of the 0.19 mV LSB. Note
that the code-zero balance leaves the comparator out.

The excess was later traced to the trim DAC (the review of the signed-off
receiver, finding F1): the switch drains on its sum node leaked into the
selected stage 1 output, so codes +0 and -0 differed by 0.25 LSB. With the
leakage made common mode the trim bench at tt with nominal devices gives a
residual of 0.101 mV at code -0.5 (``signoff sim signoff/howl.toml trim
--corner tt --samples 0``). The crossed corners were not run again.

Because ff_hot_rc_high has the least margin, the trim bench was also run there
with the 10 fixed seeds of the residual row (``signoff sim benches/crossed.toml
trim --corner ff_hot_rc_high --samples 10 -j 2``). The offset before trim
spread from -9.2 to 14.9 mV, calibration took 76 us in every sample, and the
residual ranged from 0.019 to 0.188 mV, against the limit of 0.25 mV. The
worst sample ended at code -31.5, next to the carry into bit 5. Across the
samples the trip point moves by about 0.21 mV for each LSB of code (0.20 to
0.24 mV, each sample's comparator offset included).

4. Limits of these runs
-----------------------

The runs of section 2 use nominal devices, and the mismatch samples of the
residual row were run at ff_hot_rc_high alone. The receive bench, the whole
receiver with the carrier, was not run at the crossings, so reception of 1, 0,
1 at -50 dBm there rests on the detector step and the baseband gain above. The
sf and fs corners use typical res and cap.
