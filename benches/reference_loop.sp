* Reference follower loop gain by double injection at the follower's gate over the rail range

.option method=gear reltol=1e-4
.include $ROOT/benches/parts/loads.inc
.param rail={vdd}
.csparam corner_rail={vdd}

* RAIL AND POWER-DOWN
vrail rail 0 dc {rail}
rrail rail vrect 10
xstore vrect 0 cap_cmim w=632u l=632u
vpd pdin 0 0
rpd pdin pd 1k

* REFERENCE, LOOP OPENED AT THE FOLLOWER'S GATE
xcore vrect pd vref dl pg ib_ldo ib_por ib_dem 0 reference_core
xfollower vrect pg gate vref 0 reference_follower
vinj gate dl dc 0 ac 1
iinj 0 dl dc 0 ac 0
cw_vref vref 0 10f
cw_ib_ldo ib_ldo 0 5f
cw_ib_por ib_por 0 10f
cw_ib_dem ib_dem 0 10f

* The sign-off command includes a cell's netlist only for an instance of the cell itself, and the loop
* above uses its parts. This unpowered instance carries the include and sees no bias.
xidle 0 0 idle_vref idle_ldo idle_por idle_dem 0 reference

* NEXT STAGES
* The LDO takes VREF through its filter. The bias inputs of the POR and the demodulator are their
* diode-connected PMOS on VLDO at the sizes of Xpb and XMb.
xldo vrect vref ib_ldo pd vldo 0 ldo
xbaseband vldo 0 baseband_load
cib_por ib_por 0 10f
cib_dem ib_dem 0 10f
xpor_bias ib_por ib_por vldo vldo sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xdem_bias ib_dem ib_dem vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u

.nodeset v(xcore.ng)=0.47 v(vldo)=1.1

.control
set num_threads=1
set corner_value = $&corner_rail
save v(vref) v(dl) v(gate) i(vinj)

* LOOP GAIN AT EVERY RAIL
* The corner's own rail comes first, then the specification's range from 1.5 to 3.0 V.
set worst_pm = 1000
set worst_rail = 0
set worst_ugf = 0
set off_state = 0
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
    save v(vref) v(dl) v(gate) i(vinj)
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    op
    let vref_op = v(vref)
    set vref_value = $&vref_op
    if vref_op lt 0.35
      set off_state = 1
    end
    ac dec 40 10 100Meg
    set voltage_plot = $curplot
    let tv = -v(dl)/v(gate)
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
    meas ac dc_gain_db find gain_db at=10
    let margin = 180 + phase_ugf
    let ugf_k = ugf_hz/1000
    echo "state: rail $rail V, VREF $vref_value V, DC gain $&dc_gain_db dB, margin $&margin deg, UGF $&ugf_k kHz"
    if margin < $worst_pm
      set worst_pm = $&margin
      set worst_rail = $rail
      set worst_ugf = $&ugf_k
    end
  end
end

* WORST STATE
* No margin is printed when the core sits in its zero state at any rail, so the row fails instead.
echo "ref_worst_rail_v = $worst_rail"
if $off_state = 0
  echo "ref_phase_margin_deg = $worst_pm"
  echo "ref_ugf_khz = $worst_ugf"
else
  echo "no ref_phase_margin_deg: VREF is below 0.35 V at one rail at least"
end
.endc
.end
