* drawn thuvex idle: LO on, RF off, in both ranges, offset and LO levels only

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
foreach range 0 1
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  reset
  save v(lo) v(los) v(xdut.lop) v(xdut.lon) v(xdut.gatep) v(xdut.gaten) v(ifp) v(ifn) v(vdd) i(vdd)
  * the idle bench's steps
  tran 1p 18n 0 6p

  let lop = v(xdut.lop)
  let lon = v(xdut.lon)
  let gatep = v(xdut.gatep)
  let gaten = v(xdut.gaten)
  write idle_{$name}.raw v(lo) v(los) lop lon v(ifp) v(ifn) v(vdd) i(vdd) gatep gaten
  destroy all
end
.endc

.end
