* thuvex switch_pair with its loads and filter, driven by lo_balun and lo_limiter, tail current from a source

* itail_hg, itail_hl, irf_hg and irf_hl are the transconductor's DC and RF
* tail currents, written beside this deck by tcl/model.tcl
.param freq=2.44g rfon=1 rfphase=0 range=0
.param itail={itail_hg + range * (itail_hl - itail_hg)}
.param irf={rfon * (irf_hg + range * (irf_hl - irf_hg))}

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}
xtree iref vbn vbp vg_a vg_b hilin enable vsw vdd vss bias_tree

* 0 dBm LO from 50 ohm
vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
xbalun lo lop lon vbn vbp vsw enable vdd vss lo_balun
xlimit lop lon gatep gaten vsw vbp vdd vss lo_limiter

itail tail vss dc 0 sin({itail} {irf} {freq} 0 0 {rfphase})
xsw tail gatep gaten ifxp ifxn vdd vss switch_pair

* load impedance probe, 1 A into ifxp and out of ifxn in the ac run
iprobe ifxn ifxp dc 0 ac 1

xbuf ifxp ifxn ifp ifn vbn enable vdd vss if_buffer
cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* one range a run with ngspice -D ranges=N (add -D load to one of them), both by default
if $?ranges = 0
  set ranges = ( 0 1 )
  set load
end

* load with the LO at rest, in the high-gain range's bias
if $?load
  op
  ac dec 20 1meg 20g
  let zd = v(ifxp) - v(ifxn)
  write load.raw zd
  destroy all
end

foreach range $ranges
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  foreach phase 0 90 -1
    if $phase < 0
      set run = off
      alterparam rfon = 0
      alterparam rfphase = 0
    else
      set run = $phase
      alterparam rfon = 1
      alterparam rfphase = $phase
    end
    reset
    save v(los) v(lo) v(ifxp) v(ifxn) v(ifp) v(ifn)
    tran 1p 22n 0 8p
    write sw_{$name}_{$run}.raw v(los) v(lo) v(ifxp) v(ifxn) v(ifp) v(ifn)
    destroy all
  end
end
.endc

.end
