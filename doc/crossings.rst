Crossings
=========

The configured corners tie slow process to cold and a 1.5 V rail, and fast process to hot and a
3.0 V rail, with the passives moving with the MOS. The supply blocks must also hold where these
cross. We run the shortest bench of each supply block, the clamp's own bench and the comparator
bench at four crossings, and the whole macro's two binding frames where the passives cross the MOS.
Every block run is ``signoff sim`` on the schematics (``--schematic``), on a copy of the sign-off
configuration that adds the two passive corners. ``make crossings`` repeats all of them and writes
this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models and conditions
     - Run
   * - slow_cold_3v0
     - ss, 0 C, 3.0 V rail, res and cap wcs
     - ``--corner slow --at vdd=3.0 --at temp=0``
   * - fast_hot_1v5
     - ff, 70 C, 1.5 V rail, res and cap bcs
     - ``--corner fast --at vdd=1.5 --at temp=70``
   * - rc_wcs_mos_ff
     - ff MOS, res and cap wcs, 27 C, 2.0 V rail
     - ``--corner rc_wcs_mos_ff --at vdd=2.0 --at temp=27``
   * - rc_bcs_mos_ss
     - ss MOS, res and cap bcs, 27 C, 2.0 V rail
     - ``--corner rc_bcs_mos_ss --at vdd=2.0 --at temp=27``

Results
-------

A row is judged at the crossing's rail and temperature, which may differ from the row's own.
pdown is run at its row's 1.8 V rail as well. Where passives cross the MOS, pdown at 1.8 V, the
clamp's bench and ldo_dc are also run at 0 and 70 C.
clamp_na is the current of a second clamp instance on its own 1.8 V source. The CPU time is that of
the whole ``signoff sim`` run on one core.

==============  ==========================  ======================================================================================================================================  ==============================  =====
Bench           Crossing                    Figures                                                                                                                                 Rows                            CPU s
==============  ==========================  ======================================================================================================================================  ==============================  =====
startup         slow_cold_3v0               t_start_us 4.241, t_start_hi_us 4.182, t_ldo_hi_us 4.932, t_por_hi_us 8.732, rst_back 1                                                 reference_startup met           15
startup         fast_hot_1v5                t_start_us 2.82, t_start_hi_us 2.82, t_ldo_hi_us 1.651, t_por_hi_us 3.884, rst_back 1                                                   reference_startup met           14
startup         rc_wcs_mos_ff               t_start_us 3.645, t_start_hi_us 3.645, t_ldo_hi_us 4.845, t_por_hi_us 7.851, rst_back 1                                                 reference_startup met           15
startup         rc_bcs_mos_ss               t_start_us 3.316, t_start_hi_us 3.16, t_ldo_hi_us 3.61, t_por_hi_us 4.188, rst_back 1                                                   reference_startup met           15
ldo_dc          slow_cold_3v0               vldo_dev_pct 0.4202, vref_v 0.45                                                                                                        no row                          2
ldo_dc          fast_hot_1v5                vldo_dev_pct 1.009, vref_v 0.4517                                                                                                       no row                          2
ldo_dc          rc_wcs_mos_ff               vldo_dev_pct 0.9669, vref_v 0.4437                                                                                                      no row                          2
ldo_dc          rc_bcs_mos_ss               vldo_dev_pct 1.903, vref_v 0.4558                                                                                                       no row                          2
ldo_loop        slow_cold_3v0               phase_margin_deg 62.93, ugf_khz 287.6, load_step_mv 11.63, rail_step_mv 19.41                                                           ldo_stability met               16
ldo_loop        fast_hot_1v5                phase_margin_deg 66.07, ugf_khz 206.2, load_step_mv 11.86, rail_step_mv 11.73                                                           ldo_stability met               15
ldo_loop        rc_wcs_mos_ff               phase_margin_deg 62.88, ugf_khz 306.6, load_step_mv 10.9, rail_step_mv 16.9                                                             ldo_stability met               14
ldo_loop        rc_bcs_mos_ss               phase_margin_deg 66.95, ugf_khz 218.4, load_step_mv 11.59, rail_step_mv 12.72                                                           ldo_stability met               16
reference_loop  slow_cold_3v0               ref_phase_margin_deg 67.43, ref_ugf_khz 76.22                                                                                           reference_stability met         6
reference_loop  fast_hot_1v5                ref_phase_margin_deg 63.66, ref_ugf_khz 166.2                                                                                           reference_stability met         7
reference_loop  rc_wcs_mos_ff               ref_phase_margin_deg 66.62, ref_ugf_khz 80.55                                                                                           reference_stability met         7
reference_loop  rc_bcs_mos_ss               ref_phase_margin_deg 64.63, ref_ugf_khz 153.8                                                                                           reference_stability met         8
pdown           slow_cold_3v0               ipd_na 1.103e+06, clamp_na 1.199e+06, vldo_pd_v 7.153e-11                                                                               powerdown_current missed        3
pdown           fast_hot_1v5                ipd_na 17.55, clamp_na 16.98, vldo_pd_v 2.769e-07                                                                                       powerdown_current met           3
pdown           rc_wcs_mos_ff               ipd_na 257.6, clamp_na 257.4, vldo_pd_v 1.251e-08                                                                                       powerdown_current met           3
pdown           rc_bcs_mos_ss               ipd_na 26.94, clamp_na 26.73, vldo_pd_v 6.884e-10                                                                                       powerdown_current met           3
quiescent       slow_cold_3v0               iq_ua -94.33, vldo_q_v 1.105, rst_n_q_v 1.105                                                                                           quiescent_current not measured  12
quiescent       fast_hot_1v5                iq_ua 4.174, vldo_q_v 1.111, rst_n_q_v 1.111                                                                                            quiescent_current met           9
quiescent       rc_wcs_mos_ff               iq_ua 2.106, vldo_q_v 1.09, rst_n_q_v 1.09                                                                                              quiescent_current met           8
quiescent       rc_bcs_mos_ss               iq_ua 2.95, vldo_q_v 1.121, rst_n_q_v 1.121                                                                                             quiescent_current met           9
clamp           slow_cold_3v0               clamp_v05_v 2.898, clamp_v2_v 3.076, clamp_i18_na 11.14, clamp_i20_na 19.22, rail_sag_v 0.2755, rail_peak_v 2.901, ramp_i18_ua 0.139    no row                          27
clamp           fast_hot_1v5                clamp_v05_v 2.701, clamp_v2_v 2.941, clamp_i18_na 56.75, clamp_i20_na 243.4, rail_sag_v 0.3542, rail_peak_v 2.696, ramp_i18_ua 0.5091   no row                          26
clamp           rc_wcs_mos_ff               clamp_v05_v 2.499, clamp_v2_v 2.688, clamp_i18_na 31.59, clamp_i20_na 257.3, rail_sag_v 0.2908, rail_peak_v 2.502, ramp_i18_ua 3.317    no row                          25
clamp           rc_bcs_mos_ss               clamp_v05_v 3.119, clamp_v2_v 3.326, clamp_i18_na 15.65, clamp_i20_na 26.73, rail_sag_v 0.3228, rail_peak_v 3.116, ramp_i18_ua 0.05126  no row                          25
comparator      slow_cold_3v0               offset_mv 1.197, hysteresis_mv 14.39                                                                                                    no row                          34
comparator      fast_hot_1v5                offset_mv -2.026, hysteresis_mv 22.17                                                                                                   no row                          30
comparator      rc_wcs_mos_ff               offset_mv -0.5619, hysteresis_mv 17.31                                                                                                  no row                          34
comparator      rc_bcs_mos_ss               offset_mv 0.6788, hysteresis_mv 17.9                                                                                                    no row                          33
pdown           slow_cold_3v0, 1.8 V        ipd_na 11.32, clamp_na 11.14, vldo_pd_v 8.491e-11                                                                                       powerdown_current met           4
pdown           fast_hot_1v5, 1.8 V         ipd_na 57.38, clamp_na 56.76, vldo_pd_v 2.32e-07                                                                                        powerdown_current met           4
pdown           rc_wcs_mos_ff, 1.8 V        ipd_na 31.8, clamp_na 31.59, vldo_pd_v 1.101e-08                                                                                        powerdown_current met           5
pdown           rc_bcs_mos_ss, 1.8 V        ipd_na 15.84, clamp_na 15.65, vldo_pd_v 7.633e-10                                                                                       powerdown_current met           5
pdown           rc_wcs_mos_ff, 1.8 V, 0 C   ipd_na 21.41, clamp_na 21.22, vldo_pd_v 1.641e-09                                                                                       powerdown_current met           3
pdown           rc_wcs_mos_ff, 1.8 V, 70 C  ipd_na 145.6, clamp_na 145, vldo_pd_v 2.321e-07                                                                                         powerdown_current met           4
pdown           rc_bcs_mos_ss, 1.8 V, 0 C   ipd_na 13.7, clamp_na 13.52, vldo_pd_v 8.499e-11                                                                                        powerdown_current met           5
pdown           rc_bcs_mos_ss, 1.8 V, 70 C  ipd_na 20.01, clamp_na 19.77, vldo_pd_v 2.886e-08                                                                                       powerdown_current met           6
clamp           rc_wcs_mos_ff, 0 C          clamp_v05_v 2.511, clamp_v2_v 2.685, clamp_i18_na 21.22, clamp_i20_na 82.18, rail_sag_v 0.2763, rail_peak_v 2.516, ramp_i18_ua 2.479    no row                          30
clamp           rc_wcs_mos_ff, 70 C         clamp_v05_v 2.473, clamp_v2_v 2.691, clamp_i18_na 145, clamp_i20_na 1592, rail_sag_v 0.3156, rail_peak_v 2.471, ramp_i18_ua 5.638       no row                          33
clamp           rc_bcs_mos_ss, 0 C          clamp_v05_v 3.106, clamp_v2_v 3.296, clamp_i18_na 13.52, clamp_i20_na 24.28, rail_sag_v 0.3062, rail_peak_v 3.108, ramp_i18_ua 0.04838  no row                          29
clamp           rc_bcs_mos_ss, 70 C         clamp_v05_v 3.134, clamp_v2_v 3.374, clamp_i18_na 19.77, clamp_i20_na 32.56, rail_sag_v 0.3516, rail_peak_v 3.125, ramp_i18_ua 0.0672   no row                          31
ldo_dc          rc_wcs_mos_ff, 0 C          vldo_dev_pct 1.041, vref_v 0.4435                                                                                                       no row                          2
ldo_dc          rc_wcs_mos_ff, 70 C         vldo_dev_pct 0.8366, vref_v 0.4441                                                                                                      no row                          2
ldo_dc          rc_bcs_mos_ss, 0 C          vldo_dev_pct 1.977, vref_v 0.4561                                                                                                       no row                          2
ldo_dc          rc_bcs_mos_ss, 70 C         vldo_dev_pct 1.841, vref_v 0.4554                                                                                                       no row                          2
==============  ==========================  ======================================================================================================================================  ==============================  =====

Mismatch
--------

We run pdown at rc_wcs_mos_ff, 1.8 V and 70 C (30 samples)
on signoff's fixed seeds (``--samples``). Nominal is the run without mismatch. Each sample draws
both clamp instances afresh, so only ipd_na is given.

=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====
Bench  Crossing                    Figure  Samples  Nominal  Mean   Sigma  Worst sample  Mean + 3 sigma  CPU s
=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====
pdown  rc_wcs_mos_ff, 1.8 V, 70 C  ipd_na  30       145.6    145.4  5.983  160.7         163.3           85
=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====

Whole-macro frames
------------------

rf_decode runs at -6 dBm with 80% depth and at +10 dBm with 100% depth, at both crossings of passives
against MOS and at 0 and 70 C, on every block's schematic with the demodulator's reduced extraction,
as in sign-off (``--at pin_dbm=P --at depth=D --at temp=T``, without ``--schematic``). The rail is
rectified from the carrier, so it is not set. Only the rows of the frame's own input level are given.

=========  ==================================  ========================================================================================  ==============================================================================  =====
Bench      Crossing                            Figures                                                                                   Rows                                                                            CPU s
=========  ==================================  ========================================================================================  ==============================================================================  =====
rf_decode  rc_wcs_mos_ff, 0 C, -6 dBm, 80%     bit_errors 0, pw_error_us 0.1688, vldo_dev_pct 2.857, vrect_max_v 2.301, t_wake_us 8.555  decode_low met; pulse_low met; ldo_low met; wake_low met                        1364
rf_decode  rc_wcs_mos_ff, 0 C, +10 dBm, 100%   bit_errors 0, pw_error_us 0.1699, vldo_dev_pct 2.933, vrect_max_v 2.696, t_wake_us 8.747  decode_high met; pulse_high met; ldo_high met; rail_high met; wake_high met     1687
rf_decode  rc_wcs_mos_ff, 70 C, -6 dBm, 80%    bit_errors 0, pw_error_us 0.1347, vldo_dev_pct 2.682, vrect_max_v 2.19, t_wake_us 7.492   decode_low met; pulse_low met; ldo_low met; wake_low met                        1387
rf_decode  rc_wcs_mos_ff, 70 C, +10 dBm, 100%  bit_errors 0, pw_error_us 0.1547, vldo_dev_pct 2.859, vrect_max_v 2.65, t_wake_us 7.442   decode_high met; pulse_high met; ldo_high met; rail_high met; wake_high met     1614
rf_decode  rc_bcs_mos_ss, 0 C, -6 dBm, 80%     bit_errors 0, pw_error_us 0.1309, vldo_dev_pct 2.666, vrect_max_v 2.785, t_wake_us 4.588  decode_low met; pulse_low met; ldo_low met; wake_low met                        1379
rf_decode  rc_bcs_mos_ss, 0 C, +10 dBm, 100%   bit_errors 0, pw_error_us 0.14, vldo_dev_pct 2.829, vrect_max_v 3.1, t_wake_us 4.697      decode_high met; pulse_high met; ldo_high met; rail_high missed; wake_high met  1652
rf_decode  rc_bcs_mos_ss, 70 C, -6 dBm, 80%    bit_errors 0, pw_error_us 0.1349, vldo_dev_pct 2.531, vrect_max_v 2.702, t_wake_us 5.04   decode_low met; pulse_low met; ldo_low met; wake_low met                        1415
rf_decode  rc_bcs_mos_ss, 70 C, +10 dBm, 100%  bit_errors 0, pw_error_us 0.1404, vldo_dev_pct 2.868, vrect_max_v 3.122, t_wake_us 4.037  decode_high met; pulse_high met; ldo_high met; rail_high missed; wake_high met  1677
=========  ==================================  ========================================================================================  ==============================================================================  =====

The 57 runs took 214.4 CPU minutes in all.

Reading the results
-------------------

- The clamp sinks 0.5 mA near 2.8 V at typical, so at a 3.0 V rail it shunts milliamperes. pdown
  then reads the clamp, and the quiescent bench subtracts two clamp currents of that size, which
  leaves no usable figure. The current rows hold at their own rails (1.8 V and 2.0 V).
- With ff MOS and wcs resistors the knee falls by about 0.4 V, so pdown at 2.0 V reads the clamp's
  onset. At 1.8 V the clamp leaks most there at 70 C, where the shunt's subthreshold current sets
  pdown. That case is also run with mismatch.
- With ss MOS and bcs resistors the knee rises. The clamp bench puts the 0.5 mA point above 3.0 V
  at rc_bcs_mos_ss, and the +10 dBm frames there take the rail over rail_high's limit at 0 and 70 C.
  The case is listed in signoff/pending.
- VREF moves with the MOS and, through the bias current, with rhigh, and the two crossings move it
  most: ldo_dc puts VLDO about 1% low at rc_wcs_mos_ff and 2% high at rc_bcs_mos_ss. The frames add
  the notches' ripple and the demodulator's draw on top, and stay under 3% at both crossings and
  both temperature ends.
