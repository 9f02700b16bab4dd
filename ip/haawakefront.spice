.subckt haawakefront rf vrect vldo pd rst_n dout vss

* HARVESTING
Xmultiplier rf vrect vss multiplier
Xclamp vrect vss clamp
XCstore vrect vss cap_cmim w=632u l=632u    ; 0.6 nF, delimiter sag at most 0.25 V

* SUPPLY
Xreference vrect pd vref ib_ldo ib_por ib_dem vss reference
Xldo vrect vref ib_ldo pd vldo vss ldo
Xpor vldo pd ib_por rst_n vss por

* DOWNLINK
Xdemod rf vldo ib_dem rst_n dout vss demod

* WIRING
Cw_vref vref vss 10f     ; reference to LDO, about 150 um
Cw_ib_ldo ib_ldo vss 5f
Cw_ib_por ib_por vss 10f
Cw_ib_dem ib_dem vss 10f
.ends
