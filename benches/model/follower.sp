* thuvex if_buffer gain into the next stage and into an open output

* vcm_hg and vcm_hl are the switch-drain common modes with the LO on,
* written beside this deck by tcl/model.tcl
.param step=0 open=0 range=0
.param vcm={vcm_hg + range * (vcm_hl - vcm_hg)}
.param vdiff={0.02 * step} rnext={10k + open * 1g}

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss 0
venable enable vss {vdd}
xtree iref vbn vbp vg_a vg_b hilin enable vsw vdd vss bias_tree
rlo lo vss 50
xbalun lo lop lon vbn vbp vsw enable vdd vss lo_balun
xlimit lop lon gatep gaten vsw vbp vdd vss lo_limiter

vinp ifxp vss {vcm + vdiff / 2}
vinn ifxn vss {vcm - vdiff / 2}
xbuf ifxp ifxn ifp ifn vbn enable vdd vss if_buffer
cifp ifp vss 1p
rifp ifp vss {rnext}
cifn ifn vss 1p
rifn ifn vss {rnext}

.options method=gear reltol=1e-4

.control
* 20 mV steps of differential input at each range's common mode, into the
* next stage and open
foreach range 0 1
  alterparam range = $range
  foreach open 0 1
    alterparam open = $open
    foreach step -1 0 1
      alterparam step = $step
      reset
      op
      write follower_{$range}_{$open}_{$step}.raw v(ifp) v(ifn)
      destroy all
    end
  end
end
.endc

.end
