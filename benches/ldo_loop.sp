* LDO loop gain by double injection at the divider node over the rail range and the demodulator's draw, load and rail steps at the worst state

.option method=gear reltol=1e-4
.include $ROOT/benches/parts/loads.inc
.param rail={vdd}
.csparam corner_rail={vdd}

* RAIL AND POWER-DOWN
* The rail state is set through rail. vstep adds the 0.3 V rail step, its
* sign set at the worst state.
vrail rail_dc 0 dc {rail}
vstep rail rail_dc dc 0 pwl(0 0 10u 0 10.2u 0.3 30u 0.3 30.2u 0)
rrail rail vrect 10
xstore vrect 0 cap_cmim w=632u l=632u
vpd pdin 0 0
rpd pdin pd 1k

* REFERENCE AND LDO, LOOP OPENED AT THE DIVIDER TAP
xref vrect pd vref ib_ldo ib_por ib_dem 0 reference
xcore vrect vref ib_ldo pd fb_amp vldo 0 ldo_core
xdiv vldo fb_div 0 ldo_divider
vinj fb_amp fb_div dc 0 ac 1
iinj 0 fb_div dc 0 ac 0
cw_vref vref 0 10f
cw_ib_ldo ib_ldo 0 5f
cw_ib_por ib_por 0 10f
cw_ib_dem ib_dem 0 10f

* The sign-off command includes a cell's netlist only for an instance of the cell itself, and the loop
* above uses its parts. This unpowered instance carries the include and sees no bias.
xidle 0 0 0 0 idle_vldo 0 ldo

* NEXT STAGES
* The bias inputs of the POR and the demodulator, diode-connected PMOS on VLDO at the sizes of Xpb and
* XMb. The blocks themselves are not instanced: with the POR, the demodulator and their logic loads on
* VLDO, ngspice finds no operating point at most rails and corners (Newton, gmin and source stepping
* fail, and the transient op stops on too small a timestep or short of the settled LDO).
xbaseband vldo 0 baseband_load
cib_por ib_por 0 10f
cib_dem ib_dem 0 10f
xpor_bias ib_por ib_por vldo vldo sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xdem_bias ib_dem ib_dem vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u

* DRAW AND LOAD STEP
* In the strong-field states idraw sinks what the demodulator draws from VLDO beyond its bias input
* under a +10 dBm carrier (RF peak 2.4 V, RST_N high). demod_draw measured 4.21, 3.20 and 5.97 uA at
* tt, slow and fast on the reduced extraction, 4.69, 3.57 and 6.66 uA on the schematic, and 4.37 and
* 5.32 uA at the crossings rc_wcs_mos_ff and rc_bcs_mos_ss (its supply current less the 200 nA bias;
* signoff sim signoff/haawakefront.toml demod_draw --corner C, with the configuration of
* scripts/crossings.py for the crossings). A 960 MHz transient inside this deck costs over 100 CPU
* seconds a microsecond, so the largest, rounded up, is taken at every corner. The states without a
* carrier sink nothing, the lightest load.
.param draw=6.7u
.csparam draw_sink={draw}
idraw vldo 0 dc 0
iload vldo 0 dc 0 pwl(0 0 50u 0 50.1u 2u 75u 2u 75.1u 0)

.nodeset v(xref.xcore.ng)=0.47 v(vldo)=1.1

.control
set num_threads=1
set corner_value = $&corner_rail
set draw_value = $&draw_sink
save v(vldo) v(fb_amp) v(fb_div) i(vinj)

* LOOP GAIN IN EVERY STATE
* The corner's own rail comes first, then the specification's range from 1.5 to 3.0 V.
set worst_pm = 1000
set worst_rail = 0
set worst_draw = 0
set worst_ugf = 0
set worst_vldo = 0
set off_regulation = 0
set first_rail = 1
foreach rail $corner_value 1.5 1.75 2.0 2.25 2.5 2.75 3.0
  let repeat = 0
  if $first_rail = 0
    let repeat = abs($rail - $corner_value) lt 1e-6
  end
  set first_rail = 0
  if repeat = 0
    alterparam rail = $rail
    reset
    save v(vldo) v(fb_amp) v(fb_div) i(vinj)
    foreach draw 0 $draw_value
      alter idraw dc = $draw
      alter @vinj[acmag] = 1
      alter @iinj[acmag] = 0
      op
      let vldo_op = v(vldo)
      set vldo_value = $&vldo_op
      if abs(vldo_op - 1.1) gt 0.055
        set off_regulation = 1
      end
      ac dec 40 10 100Meg
      set voltage_plot = $curplot
      let tv = -v(fb_div)/v(fb_amp)
      alter @vinj[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 40 10 100Meg
      let ia = -i(vinj)
      let ti = (1 - ia)/ia
      let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
      let gain_db = db(tloop)
      let phase_deg = 180/pi*cph(tloop)
      meas ac ugf_hz when gain_db=0
      meas ac phase_ugf find phase_deg at=ugf_hz
      let margin = 180 + phase_ugf
      let ugf_k = ugf_hz/1000
      let draw_u = 1e6*$draw
      echo "state: rail $rail V, draw $&draw_u uA, VLDO $vldo_value V, margin $&margin deg, UGF $&ugf_k kHz"
      if margin < $worst_pm
        set worst_pm = $&margin
        set worst_rail = $rail
        set worst_draw = $draw
        set worst_ugf = $&ugf_k
        set worst_vldo = $vldo_value
      end
    end
  end
end

* WORST STATE
* No margin is printed when any state sits off regulation, so the row fails instead.
let worst_draw_ua = 1e6*$worst_draw
echo "worst_rail_v = $worst_rail"
echo "worst_draw_ua = $&worst_draw_ua"
echo "vldo_op_v = $worst_vldo"
if $off_regulation = 0
  echo "phase_margin_deg = $worst_pm"
  echo "ugf_khz = $worst_ugf"
else
  echo "no phase_margin_deg: VLDO is off regulation in at least one state"
end

* LOAD AND RAIL STEPS AT THE WORST STATE
* The rail steps up from the lower rails and down from the upper ones, so it stays within 1.5 to 3.0 V.
alterparam rail = $worst_rail
reset
alter idraw dc = $worst_draw
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
if $worst_rail > 2.7
  alter @vstep[pwl] = [ 0 0 10u 0 10.2u -0.3 30u -0.3 30.2u 0 ]
end
save v(vldo)
tran 10n 100u
meas tran vrail_pre find v(vldo) at=9.9u
meas tran vrail_max max v(vldo) from=10u to=50u
meas tran vrail_min min v(vldo) from=10u to=50u
meas tran vload_pre find v(vldo) at=49.9u
meas tran vload_max max v(vldo) from=50u to=100u
meas tran vload_min min v(vldo) from=50u to=100u
let load_step_mv = 1000*max(vload_max - vload_pre, vload_pre - vload_min)
let rail_step_mv = 1000*max(vrail_max - vrail_pre, vrail_pre - vrail_min)
echo "load_step_mv = $&load_step_mv"
echo "rail_step_mv = $&rail_step_mv"
.endc
.end
