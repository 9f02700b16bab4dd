* BASEBAND LOAD
.subckt baseband_load vldo vss
Rload vldo vss 220k
Cload vldo vss 100p
.ends

* LOGIC INPUT
* One kit inverter on VLDO plus 20 fF of wiring
.subckt logic_load in vldo vss
Xinv out in vldo vss sg13g2_inv_1
Cwire in vss 20f
.ends
