* thuvex standby at ff_cold with the LO left on for 500 ns, the corner and netlists ahead of benches/standby.sp

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -20
.param vdd=1.32

.include ../build/extracted/bias_tree.spice
.include ../build/extracted/rf_gm.spice
.include ../build/extracted/lo_balun.spice
.include ../build/extracted/switch_pair.spice
.include ../build/extracted/lo_limiter.spice
.include ../build/extracted/if_buffer.spice
