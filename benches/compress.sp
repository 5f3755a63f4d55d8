* thuvex input compression in the high-linearity range

.include ../netlist/thuvex.spice

* 23 steps of 1 dB from -22 dBm, each 12 LO periods long after a 20 period start
.param freq=2.44g period={1/freq} rfphase=0 rfon=1
.param start={20*period} dwell={12*period} steps=23 firstdbm=-22
.param firstamp={sqrt(8*50*1e-3*pow(10, firstdbm/10))}
.param shift={(0.5 - rfphase/360)*period}

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50

* each level step falls on a zero crossing of the source
brf rfs vss v = rfon * firstamp
+ * pow(10, min(floor(max(time - start - shift, 0) / dwell), steps - 1) / 20)
+ * sin(2 * pi * freq * time + rfphase * pi / 180)
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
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
  save v(rfs) v(rf) v(ifp) v(ifn) v(xdut.ifxp) v(xdut.ifxn)
  * 8 ps steps read the P1dB up to 0.07 dB above 4 ps
  tran 1p 122n 0 8p
  let ifxp = v(xdut.ifxp)
  let ifxn = v(xdut.ifxn)
  write cmp_{$run}.raw v(rfs) v(rf) v(ifp) v(ifn) ifxp ifxn
  destroy all
end
.endc

.end
