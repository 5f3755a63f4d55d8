* thuvex top level, hand-written

.subckt thuvex rf lo ifp ifn hilin iref vdd vss
xbias iref vbn vbp vg_hg vg_hl vsw vdd vss bias_tree
xgm rf tail hilin vg_hg vg_hl vbp vdd vss rf_gm
xbalun lo lop lon vbn vsw vdd vss lo_balun
xsw tail lop lon ifxp ifxn vdd vss switch_pair
xbuf ifxp ifxn ifp ifn vbn vdd vss if_buffer
.ends thuvex
