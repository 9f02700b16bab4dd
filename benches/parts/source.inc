* RF SOURCE
* Ideal 960 MHz carrier behind 50 ohm, open-circuit peak sqrt(8 x 50 ohm x P), envelope 1 - depth x notch
.subckt rf_source src notch vss pin_dbm=-6 depth=0.8
.param vpeak={sqrt(8*50*1e-3*10**(pin_dbm/10))}
Bcarrier open vss V={vpeak}*(1-{depth}*v(notch))*sin(2*3.14159265358979*960e6*time)
Rsource open src 50
.ends

* PD DRIVER
* VRECT-level CMOS drive from a controller on the rail, 10 kohm output resistance, 10 ns edges from the wave
.subckt pd_driver pd wave vrect vss
Bdrive open vss V=v(vrect)*v(wave)
Rdrive open pd 10k
.ends

* WHOLE-MACRO FIXTURE
* Source, match, PD driver and the baseband and logic loads around one haawakefront instance
.subckt macro_fixture rf vldo pd rst_n dout notch pdwave vrect vss pin_dbm=-6 depth=0.8
Xsource src notch vss rf_source pin_dbm={pin_dbm} depth={depth}
Xmatch src rf pimatch
Xpd pd pdwave vrect vss pd_driver
Xbaseband vldo vss baseband_load
Xrst_load rst_n vldo vss logic_load
Xdout_load dout vldo vss logic_load
.ends
