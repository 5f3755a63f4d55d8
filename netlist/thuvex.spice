* thuvex top level, hand-written

.subckt thuvex rf lo ifp ifn hilin enable iref vdd vss
xbias iref vbn vbp vg_a vg_b hilin enable vsw vdd vss bias_tree
xgm rf tail hilin vg_b vg_a vbp vdd vss rf_gm
xbalun lo lop lon vbn vbp vsw enable vdd vss lo_balun
xlimit lop lon gatep gaten vsw vbp vdd vss lo_limiter
xsw tail gatep gaten ifxp ifxn vdd vss switch_pair
xbuf ifxp ifxn ifp ifn vbn enable vdd vss if_buffer
.ends thuvex
