* thuvex settling: LO on, RF off, 100 ns in each range

.include ../netlist/thuvex.spice

.param freq=2.44g range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* each range starts from its own operating point, as in the idle bench
foreach range 0 1
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  reset
  save v(ifp) v(ifn)
  * both reads share one run, so the step's own offset error cancels (8 ps against 4 ps: 0.001 mV)
  tran 1p 100n 0 8p
  write settle_{$name}.raw v(ifp) v(ifn)
  destroy all
end
.endc

.end
