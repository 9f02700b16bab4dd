Crossings
=========

The configured corners tie slow process to cold and a 1.5 V rail, and fast process to hot and a
3.0 V rail, with the passives moving with the MOS. The supply blocks must also hold where these
cross. We run the shortest bench of each supply block, the clamp's own bench and the comparator
bench at four crossings. Every run is ``signoff sim`` on the schematics (``--schematic``), on a copy
of the sign-off configuration that adds the two passive corners. ``make crossings`` repeats all of
them and writes this page.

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
pdown is run at its row's 1.8 V rail as well. Where passives cross the MOS, pdown at 1.8 V and the
clamp's bench are also run at 0 and 70 C.
clamp_na is the current of a second clamp instance on its own 1.8 V source. The CPU time is that of
the whole ``signoff sim`` run on one core.

==========  ==========================  ======================================================================================================================================  ==============================  =====
Bench       Crossing                    Figures                                                                                                                                 Rows                            CPU s
==========  ==========================  ======================================================================================================================================  ==============================  =====
startup     slow_cold_3v0               t_start_us 2.295, t_start_hi_us 2.295, t_ldo_hi_us 9.37, t_por_hi_us 9.36, rst_back 1                                                   reference_startup met           13
startup     fast_hot_1v5                t_start_us 4.272, t_start_hi_us 3.971, t_ldo_hi_us 3.721, t_por_hi_us 4.139, rst_back 1                                                 reference_startup met           11
startup     rc_wcs_mos_ff               t_start_us 2.088, t_start_hi_us 2.088, t_ldo_hi_us 8.392, t_por_hi_us 8.358, rst_back 1                                                 reference_startup met           13
startup     rc_bcs_mos_ss               t_start_us 2.641, t_start_hi_us 2.266, t_ldo_hi_us 2.121, t_por_hi_us 4.461, rst_back 1                                                 reference_startup met           14
ldo_dc      slow_cold_3v0               vldo_dev_pct 0.2038, vref_v 0.4694                                                                                                      no row                          2
ldo_dc      fast_hot_1v5                vldo_dev_pct 0.9873, vref_v 0.4648                                                                                                      no row                          2
ldo_dc      rc_wcs_mos_ff               vldo_dev_pct 1.439, vref_v 0.4635                                                                                                       no row                          2
ldo_dc      rc_bcs_mos_ss               vldo_dev_pct 1.636, vref_v 0.4772                                                                                                       no row                          2
ldo_loop    slow_cold_3v0               phase_margin_deg 58.76, ugf_khz 306.2, load_step_mv 11.16, rail_step_mv 17.27                                                           ldo_stability met               16
ldo_loop    fast_hot_1v5                phase_margin_deg 66.65, ugf_khz 336.7, load_step_mv 8.393, rail_step_mv 13.79                                                           ldo_stability met               13
ldo_loop    rc_wcs_mos_ff               phase_margin_deg 57.59, ugf_khz 332.4, load_step_mv 10.38, rail_step_mv 14.84                                                           ldo_stability met               15
ldo_loop    rc_bcs_mos_ss               phase_margin_deg 66.09, ugf_khz 339.5, load_step_mv 9.03, rail_step_mv 14.94                                                            ldo_stability met               13
pdown       slow_cold_3v0               ipd_na 1.103e+06, clamp_na 1.199e+06, vldo_pd_v 7.305e-11                                                                               powerdown_current missed        3
pdown       fast_hot_1v5                ipd_na 17.54, clamp_na 16.98, vldo_pd_v 2.769e-07                                                                                       powerdown_current met           3
pdown       rc_wcs_mos_ff               ipd_na 257.6, clamp_na 257.4, vldo_pd_v 1.251e-08                                                                                       powerdown_current met           3
pdown       rc_bcs_mos_ss               ipd_na 26.92, clamp_na 26.73, vldo_pd_v 6.892e-10                                                                                       powerdown_current met           3
quiescent   slow_cold_3v0               iq_ua -94.33, vldo_q_v 1.098, rst_n_q_v 1.098                                                                                           quiescent_current not measured  9
quiescent   fast_hot_1v5                iq_ua 4.108, vldo_q_v 1.089, rst_n_q_v 1.089                                                                                            quiescent_current met           7
quiescent   rc_wcs_mos_ff               iq_ua 2.103, vldo_q_v 1.084, rst_n_q_v 1.084                                                                                            quiescent_current met           7
quiescent   rc_bcs_mos_ss               iq_ua 3.243, vldo_q_v 1.118, rst_n_q_v 1.118                                                                                            quiescent_current met           7
clamp       slow_cold_3v0               clamp_v05_v 2.898, clamp_v2_v 3.076, clamp_i18_na 11.14, clamp_i20_na 19.22, rail_sag_v 0.2755, rail_peak_v 2.901, ramp_i18_ua 0.139    no row                          26
clamp       fast_hot_1v5                clamp_v05_v 2.701, clamp_v2_v 2.941, clamp_i18_na 56.75, clamp_i20_na 243.4, rail_sag_v 0.3542, rail_peak_v 2.696, ramp_i18_ua 0.5091   no row                          26
clamp       rc_wcs_mos_ff               clamp_v05_v 2.499, clamp_v2_v 2.688, clamp_i18_na 31.59, clamp_i20_na 257.3, rail_sag_v 0.2908, rail_peak_v 2.502, ramp_i18_ua 3.317    no row                          24
clamp       rc_bcs_mos_ss               clamp_v05_v 3.119, clamp_v2_v 3.326, clamp_i18_na 15.65, clamp_i20_na 26.73, rail_sag_v 0.3228, rail_peak_v 3.116, ramp_i18_ua 0.05126  no row                          23
comparator  slow_cold_3v0               offset_mv 1.329, hysteresis_mv 26.82                                                                                                    no row                          12
comparator  fast_hot_1v5                offset_mv -2.241, hysteresis_mv 39.2                                                                                                    no row                          11
comparator  rc_wcs_mos_ff               offset_mv -0.5991, hysteresis_mv 29.57                                                                                                  no row                          11
comparator  rc_bcs_mos_ss               offset_mv 0.7449, hysteresis_mv 33.78                                                                                                   no row                          11
pdown       slow_cold_3v0, 1.8 V        ipd_na 11.31, clamp_na 11.14, vldo_pd_v 8.663e-11                                                                                       powerdown_current met           3
pdown       fast_hot_1v5, 1.8 V         ipd_na 57.37, clamp_na 56.76, vldo_pd_v 2.32e-07                                                                                        powerdown_current met           3
pdown       rc_wcs_mos_ff, 1.8 V        ipd_na 31.79, clamp_na 31.59, vldo_pd_v 1.101e-08                                                                                       powerdown_current met           3
pdown       rc_bcs_mos_ss, 1.8 V        ipd_na 15.83, clamp_na 15.65, vldo_pd_v 7.64e-10                                                                                        powerdown_current met           3
pdown       rc_wcs_mos_ff, 1.8 V, 0 C   ipd_na 21.4, clamp_na 21.22, vldo_pd_v 1.644e-09                                                                                        powerdown_current met           3
pdown       rc_wcs_mos_ff, 1.8 V, 70 C  ipd_na 145.6, clamp_na 145, vldo_pd_v 2.321e-07                                                                                         powerdown_current met           3
pdown       rc_bcs_mos_ss, 1.8 V, 0 C   ipd_na 13.69, clamp_na 13.52, vldo_pd_v 8.662e-11                                                                                       powerdown_current met           3
pdown       rc_bcs_mos_ss, 1.8 V, 70 C  ipd_na 20, clamp_na 19.77, vldo_pd_v 2.886e-08                                                                                          powerdown_current met           3
clamp       rc_wcs_mos_ff, 0 C          clamp_v05_v 2.511, clamp_v2_v 2.685, clamp_i18_na 21.22, clamp_i20_na 82.18, rail_sag_v 0.2763, rail_peak_v 2.516, ramp_i18_ua 2.479    no row                          23
clamp       rc_wcs_mos_ff, 70 C         clamp_v05_v 2.473, clamp_v2_v 2.691, clamp_i18_na 145, clamp_i20_na 1592, rail_sag_v 0.3156, rail_peak_v 2.471, ramp_i18_ua 5.638       no row                          22
clamp       rc_bcs_mos_ss, 0 C          clamp_v05_v 3.106, clamp_v2_v 3.296, clamp_i18_na 13.52, clamp_i20_na 24.28, rail_sag_v 0.3062, rail_peak_v 3.108, ramp_i18_ua 0.04838  no row                          22
clamp       rc_bcs_mos_ss, 70 C         clamp_v05_v 3.134, clamp_v2_v 3.374, clamp_i18_na 19.77, clamp_i20_na 32.56, rail_sag_v 0.3516, rail_peak_v 3.125, ramp_i18_ua 0.0672   no row                          22
==========  ==========================  ======================================================================================================================================  ==============================  =====

Mismatch
--------

We run pdown at rc_wcs_mos_ff, 1.8 V and 70 C (30 samples)
on signoff's fixed seeds (``--samples``). Nominal is the run without mismatch. Each sample draws
both clamp instances afresh, so only ipd_na is given.

=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====
Bench  Crossing                    Figure  Samples  Nominal  Mean   Sigma  Worst sample  Mean + 3 sigma  CPU s
=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====
pdown  rc_wcs_mos_ff, 1.8 V, 70 C  ipd_na  30       145.6    145.3  5.982  160.7         163.3           76
=====  ==========================  ======  =======  =======  =====  =====  ============  ==============  =====

The 41 runs took 8.2 CPU minutes in all.

Reading the results
-------------------

- The clamp sinks 0.5 mA near 2.8 V at typical, so at a 3.0 V rail it shunts milliamperes. pdown
  then reads the clamp, and the quiescent bench subtracts two clamp currents of that size, which
  leaves no usable figure. The current rows hold at their own rails (1.8 V and 2.0 V).
- With ff MOS and wcs resistors the knee falls by about 0.4 V, so pdown at 2.0 V reads the clamp's
  onset. At 1.8 V the clamp leaks most there at 70 C, where the shunt's subthreshold current sets
  pdown. That case is also run with mismatch.
- With ss MOS and bcs resistors the knee rises. The clamp bench puts the 0.5 mA point above 3.0 V
  at rc_bcs_mos_ss, so at +10 dBm the rail would sit above rail_high's limit there. No frame runs
  at that crossing, because the sign-off corners do not cross passives with the MOS.
