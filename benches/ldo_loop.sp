* LDO loop gain by double injection at the divider node, load step and rail step

.option method=gear reltol=1e-4
.param vstep={vdd < 1.8 ? 0.3 : -0.3}

* RAIL AND POWER-DOWN
vrail rail 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.2u {vdd+vstep} 30u {vdd+vstep} 30.2u {vdd})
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

* The sign-off command includes a cell's netlist only for an instance of the cell itself, and the loop
* above uses its parts. This unpowered instance carries the include and sees no bias.
xidle 0 0 0 0 idle_vldo 0 ldo

* LOADS
rload vldo 0 220k
cload vldo 0 100p
iload vldo 0 dc 0 pwl(0 0 50u 0 50.1u 2u 75u 2u 75.1u 0)
rpor vldo ib_por 100k
rdem vldo ib_dem 100k

.nodeset v(xref.ng)=0.47 v(xref.pg)={vdd-0.63} v(vldo)=1.1

.control
set num_threads=1
save v(vldo) v(fb_amp) v(fb_div) i(vinj)
op
let vldo_op = v(vldo)
echo "vldo_op_v = $&vldo_op"
* No margin is printed from an operating point off regulation, so the row fails instead.
let op_ok = abs(vldo_op - 1.1) lt 0.11

ac dec 40 10 100Meg
let tv = -v(fb_div)/v(fb_amp)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 100Meg
let ia = -i(vinj)
let ti = (1 - ia)/ia
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(tloop)
let phase_deg = 180/pi*cph(tloop)
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_ugf
let ugf_khz = ugf_hz/1000
if op1.op_ok
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_khz = $&ugf_khz"
end

alter @vinj[acmag]=0
alter @iinj[acmag]=0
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
