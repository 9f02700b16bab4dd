Crossings
=========

The configured corners tie slow process to cold and a 1.5 V rail, and fast process to hot and a
3.0 V rail, with the passives moving with the MOS. The supply blocks must also hold where these
cross. We run the shortest bench of each supply block, and the comparator bench, at four crossings.
Every run is ``signoff sim`` on the schematics (``--schematic --samples 0``), on a copy of the
sign-off configuration that adds the two passive corners. ``make crossings``
repeats all of them and writes this page.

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
pdown is run at its row's 1.8 V rail as well. The CPU time is that of the whole ``signoff sim``
run on one core.

==========  ====================  =======================================================================================  ==============================  =====
Bench       Crossing              Figures                                                                                  Rows                            CPU s
==========  ====================  =======================================================================================  ==============================  =====
startup     slow_cold_3v0         t_start_us 2.286, t_start_hi_us 2.286, t_ldo_hi_us 8.573, t_por_hi_us 9.325, rst_back 1  reference_startup met           35
startup     fast_hot_1v5          t_start_us 4.279, t_start_hi_us 3.947, t_ldo_hi_us 2.925, t_por_hi_us 4.166, rst_back 1  reference_startup met           31
startup     rc_wcs_mos_ff         t_start_us 2.04, t_start_hi_us 2.04, t_ldo_hi_us 8.37, t_por_hi_us 8.346, rst_back 1     reference_startup met           31
startup     rc_bcs_mos_ss         t_start_us 2.633, t_start_hi_us 2.231, t_ldo_hi_us 2.231, t_por_hi_us 4.473, rst_back 1  reference_startup met           24
ldo_dc      slow_cold_3v0         vldo_dev_pct 0.1699, vref_v 0.4694                                                       no row                          4
ldo_dc      fast_hot_1v5          vldo_dev_pct 0.9868, vref_v 0.4648                                                       no row                          4
ldo_dc      rc_wcs_mos_ff         vldo_dev_pct 1.408, vref_v 0.4635                                                        no row                          4
ldo_dc      rc_bcs_mos_ss         vldo_dev_pct 1.637, vref_v 0.4772                                                        no row                          3
ldo_loop    slow_cold_3v0         phase_margin_deg 46.55, ugf_khz 312.1, load_step_mv 11.53, rail_step_mv 10.31            ldo_stability met               20
ldo_loop    fast_hot_1v5          phase_margin_deg 63.07, ugf_khz 243.5, load_step_mv 10.91, rail_step_mv 12.3             ldo_stability met               20
ldo_loop    rc_wcs_mos_ff         phase_margin_deg 53.01, ugf_khz 283.4, load_step_mv 11.95, rail_step_mv 11.23            ldo_stability met               18
ldo_loop    rc_bcs_mos_ss         phase_margin_deg 61.93, ugf_khz 269.3, load_step_mv 10.54, rail_step_mv 12.5             ldo_stability met               16
pdown       slow_cold_3v0         ipd_na 1.731e+06, vldo_pd_v 0.0001678                                                    powerdown_current missed        11
pdown       fast_hot_1v5          ipd_na 20.07, vldo_pd_v 2.997e-05                                                        powerdown_current met           6
pdown       rc_wcs_mos_ff         ipd_na 3771, vldo_pd_v 8.083e-05                                                         powerdown_current missed        12
pdown       rc_bcs_mos_ss         ipd_na 28.8, vldo_pd_v 0.000107                                                          powerdown_current met           9
quiescent   slow_cold_3v0         iq_ua -72.4, vldo_q_v 1.099, rst_n_q_v 1.099                                             quiescent_current not measured  21
quiescent   fast_hot_1v5          iq_ua 3.43, vldo_q_v 1.089, rst_n_q_v 1.089                                              quiescent_current met           15
quiescent   rc_wcs_mos_ff         iq_ua 1.763, vldo_q_v 1.085, rst_n_q_v 1.085                                             quiescent_current met           17
quiescent   rc_bcs_mos_ss         iq_ua 2.739, vldo_q_v 1.118, rst_n_q_v 1.118                                             quiescent_current met           14
comparator  slow_cold_3v0         offset_mv 1.786, hysteresis_mv 25.6                                                      no row                          26
comparator  fast_hot_1v5          offset_mv -1.859, hysteresis_mv 37.13                                                    no row                          23
comparator  rc_wcs_mos_ff         offset_mv -0.1512, hysteresis_mv 28.2                                                    no row                          25
comparator  rc_bcs_mos_ss         offset_mv 1.28, hysteresis_mv 31.98                                                      no row                          30
pdown       slow_cold_3v0, 1.8 V  ipd_na 34.1, vldo_pd_v 0.0001024                                                         powerdown_current met           10
pdown       fast_hot_1v5, 1.8 V   ipd_na 87.93, vldo_pd_v 3.154e-05                                                        powerdown_current met           6
pdown       rc_wcs_mos_ff, 1.8 V  ipd_na 183.6, vldo_pd_v 6.276e-05                                                        powerdown_current met           10
pdown       rc_bcs_mos_ss, 1.8 V  ipd_na 18.52, vldo_pd_v 9.621e-05                                                        powerdown_current met           9
==========  ====================  =======================================================================================  ==============================  =====

The 28 runs took 7.6 CPU minutes in all.

Reading the results
-------------------

- The clamp's knee is near 2.5 V, so at a 3.0 V rail it shunts about a milliampere. pdown then reads
  the clamp, and the quiescent bench subtracts two clamp currents of that size, which leaves no
  usable figure. The current rows hold at their own rails (1.8 V and 2.0 V).
- With ff MOS and wcs resistors the clamp's knee falls towards 2 V, so pdown at 2.0 V reads the
  clamp's onset. The row's own rail is in the table as well.
