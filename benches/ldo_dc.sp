* LDO output and reference voltage on a DC-fed rail

.option method=gear reltol=1e-4

* RAIL AND POWER-DOWN
* The blocks start from a power-down release, so every sample goes through the start-up path.
vrail rail 0 {vdd}
rrail rail vrect 10
xstore vrect 0 cap_cmim w=632u l=632u
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdin pd 1k

* BLOCKS
xref vrect pd vref ib_ldo ib_por ib_dem 0 reference
xldo vrect vref ib_ldo pd vldo 0 ldo

* LOADS
rload vldo 0 220k
cload vldo 0 100p
* The bias inputs of the POR and the demodulator, diode-connected PMOS on VLDO at the sizes of Xpb and XMb
cib_por ib_por 0 10f
cib_dem ib_dem 0 10f
xpor ib_por ib_por vldo vldo sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xdem ib_dem ib_dem vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u

.control
set num_threads=1
save v(vldo) v(vref)
tran 50n 60u 0 100n
meas tran vldo_end avg v(vldo) from=50u to=60u
meas tran vref_end avg v(vref) from=50u to=60u
let vldo_dev_pct = 100*abs(vldo_end - 1.1)/1.1
let vref_v = vref_end
echo "vldo_dev_pct = $&vldo_dev_pct"
echo "vref_v = $&vref_v"
.endc
.end
