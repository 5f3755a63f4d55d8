* thuvex zero-IF gain against RF input power at typical, both ranges

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../build/extracted/bias_tree.spice
.include ../build/extracted/rf_gm.spice
.include ../build/extracted/lo_balun.spice
.include ../build/extracted/switch_pair.spice
.include ../build/extracted/lo_limiter.spice
.include ../build/extracted/if_buffer.spice
.include ../netlist/thuvex.spice

* 21 steps of 2 dB from -40 dBm, each 12 LO periods long after an 80 period start
* that lets the bias settle, because the first steps set the reference gain
.param freq=2.44g period={1/freq} range=0 rfphase=0 rfon=1
.param start={80*period} dwell={12*period} steps=21 firstdbm=-40 stepdb=2
.param firstamp={sqrt(8*50*1e-3*pow(10, firstdbm/10))}
.param shift={(0.5 - rfphase/360)*period}

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50

* each level step falls on a zero crossing of the source
brf rfs vss v = rfon * firstamp
+ * pow(10, stepdb * min(floor(max(time - start - shift, 0) / dwell), steps - 1) / 20)
+ * sin(2 * pi * freq * time + rfphase * pi / 180)
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* ngspice -D range=hg or hl runs one range
if $?range = 0
  set range = ( hg hl )
end

foreach name $range
  strcmp gain $name hg
  strcmp linear $name hl
  if $gain = 0
    alterparam range = 0
  else
    if $linear = 0
      alterparam range = 1
    else
      echo error: range $name is neither hg nor hl
      quit 1
    end
  end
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
    save v(rfs) v(rf) v(ifp) v(ifn)
    tran 1p 137n 0 8p
    write {$name}_{$run}.raw v(rfs) v(rf) v(ifp) v(ifn)
    destroy all
  end
end
.endc

.end
