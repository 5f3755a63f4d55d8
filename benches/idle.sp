* thuvex idle: LO on, RF off, in both ranges

.include ../netlist/thuvex.spice

.param freq=2.44g range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
foreach range 0 1
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  reset
  save v(lo) v(los) v(xdut.lop) v(xdut.lon) v(ifp) v(ifn) v(vdd) i(vdd)
  tran 1p 16n 0 2p
  let lop = v(xdut.lop)
  let lon = v(xdut.lon)
  write idle_{$name}.raw v(lo) v(los) lop lon v(ifp) v(ifn) v(vdd) i(vdd)
  destroy all
end
.endc

.end
