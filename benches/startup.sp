* Start-up of reference, LDO and POR: slow rail ramp, power-down release, power-down pulse, release on a 3.0 V rail

.option method=gear reltol=1e-4

* RAIL AND POWER-DOWN
vrail rail 0 pwl(0 0 100u {vdd})
rrail rail vrect 10
xstore vrect 0 cap_cmim w=632u l=632u
vpd pdin 0 pwl(0 0 130u 0 130.01u {vdd} 150u {vdd} 150.01u 0 200u 0 200.01u {vdd} 203u {vdd} 203.01u 0)
rpd pdin pd 1k

* BLOCKS
xref vrect pd vref ib_ldo ib_por ib_dem 0 reference
xldo vrect vref ib_ldo pd vldo 0 ldo
xpor vldo pd ib_por rst_n 0 por

* LOADS
rload vldo 0 220k
cload vldo 0 100p
* The demodulator's bias input, its diode-connected PMOS on VLDO at XMb's size
cib_dem ib_dem 0 10f
xdem ib_dem ib_dem vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u
xload load_y rst_n vldo 0 sg13g2_inv_1
crst rst_n 0 20f
* The inverter's output gets the next gate's input. Left bare, it switched in picoseconds when
* RST_N rose, and ngspice stopped there with a too small timestep at some rails.
cnext load_y 0 5f

* SECOND COPY ON A 3.0 V RAIL
* At +10 dBm the clamp holds the rail near 3.0 V when PD falls, whatever the corner's own rail.
* The rail charges in 10 us from empty with PD high, and PD falls at 60 us.
vrail_hi rail_hi 0 pwl(0 0 10u 3.0)
rrail_hi rail_hi vrect_hi 10
xstore_hi vrect_hi 0 cap_cmim w=632u l=632u
vpd_hi pdin_hi 0 pwl(0 0 10u 3.0 60u 3.0 60.01u 0)
rpd_hi pdin_hi pd_hi 1k
xref_hi vrect_hi pd_hi vref_hi ib_ldo_hi ib_por_hi ib_dem_hi 0 reference
xldo_hi vrect_hi vref_hi ib_ldo_hi pd_hi vldo_hi 0 ldo
xpor_hi vldo_hi pd_hi ib_por_hi rst_n_hi 0 por
rload_hi vldo_hi 0 220k
cload_hi vldo_hi 0 100p
cib_dem_hi ib_dem_hi 0 10f
xdem_hi ib_dem_hi ib_dem_hi vldo_hi vldo_hi sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u
xload_hi load_y_hi rst_n_hi vldo_hi 0 sg13g2_inv_1
crst_hi rst_n_hi 0 20f
cnext_hi load_y_hi 0 5f

.control
set num_threads=1
save v(vrect) v(vref) v(vldo) v(rst_n) v(vref_hi) v(vldo_hi) v(rst_n_hi)
tran 20n 230u 0 50n

* settled values before power-down and before the pulse
meas tran vref_ramp find v(vref) at=129u
meas tran vref_rel find v(vref) at=199u
meas tran vldo_rel find v(vldo) at=199u

* reference after the rail passes 1.5 V
meas tran vrail_end find v(vrect) at=129u
let vth15 = vrail_end - 0.01
if vth15 > 1.5
  let vth15 = 1.5
end
let t15 = vecmin(time + (v(vrect) lt vth15))
let ramp_win = (time ge t15)*(time le 129e-6)
let ramp_bad = abs(v(vref) - vref_ramp) gt 0.02*vref_ramp
let t_ramp = vecmax(time*ramp_win*ramp_bad) - t15
if t_ramp < 0
  let t_ramp = 0
end

* reference after power-down release
let rel_win = (time ge 150e-6)*(time le 199e-6)
let rel_bad = abs(v(vref) - vref_rel) gt 0.02*vref_rel
let t_rel = vecmax(time*rel_win*rel_bad) - 150e-6
if t_rel < 0
  let t_rel = 0
end

* reference after power-down release on the 3.0 V rail
meas tran vref_hi_end find v(vref_hi) at=229u
meas tran vldo_hi_end find v(vldo_hi) at=229u
let hi_win = (time ge 60e-6)*(time le 229e-6)
let hi_bad = abs(v(vref_hi) - vref_hi_end) gt 0.02*vref_hi_end
let t_hi = vecmax(time*hi_win*hi_bad) - 60e-6
if t_hi < 0
  let t_hi = 0
end
let t_start_hi_us = 1e6*t_hi
echo "t_start_hi_us = $&t_start_hi_us"
let t_start_us = 1e6*max(max(t_ramp, t_rel), t_hi)

* A core that never starts holds VREF near zero, which must not read as settled
if vref_ramp < 0.35
  let t_start_us = 50
end
if vref_rel < 0.35
  let t_start_us = 50
end
if vref_hi_end < 0.35
  let t_start_us = 50
end
echo "t_start_us = $&t_start_us"

* LDO within 2% and staying, POR release
let ldo_bad = abs(v(vldo) - vldo_rel) gt 0.02*vldo_rel
let t_ldo_us = 1e6*(vecmax(time*rel_win*ldo_bad) - 150e-6)
echo "t_ldo_us = $&t_ldo_us"
let t_por_us = 1e6*(vecmin(time + (v(rst_n) lt 0.5*v(vldo)) + (v(vldo) lt 0.5) + (time lt 150e-6)) - 150e-6)
echo "t_por_us = $&t_por_us"
let ldo_hi_bad = abs(v(vldo_hi) - vldo_hi_end) gt 0.02*vldo_hi_end
let t_ldo_hi_us = 1e6*(vecmax(time*hi_win*ldo_hi_bad) - 60e-6)
echo "t_ldo_hi_us = $&t_ldo_hi_us"
let t_por_hi_us = 1e6*(vecmin(time + (v(rst_n_hi) lt 0.5*v(vldo_hi)) + (v(vldo_hi) lt 0.5) + (time lt 60e-6)) - 60e-6)
echo "t_por_hi_us = $&t_por_hi_us"

* RST_N low during the pulse and back afterwards
let pulse_min = vecmin(v(rst_n) + 10*((time lt 200.5e-6) + (time gt 203e-6)))
let rst_pulse_low = pulse_min lt 0.1*vldo_rel
echo "rst_pulse_low = $&rst_pulse_low"
meas tran rst_end find v(rst_n) at=229u
let rst_back = rst_end gt 0.9*vldo_rel
echo "rst_back = $&rst_back"
.endc
.end
