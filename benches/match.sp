* thuvex small-signal match at the lo and rf pins, 50 ohm ports, both ranges

.include ../netlist/thuvex.spice

.param freq=2.44g range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss dc 0 ac 1
rlo los lo 50
vrf rfs vss dc 0 ac 1
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* each port driven alone, the other terminated; return loss from the pin impedance
foreach range 0 1
  alterparam range = $range
  reset
  alter vrf ac = 0
  alter vlo ac = 1
  ac lin 1 2.44g 2.44g
  let zin = 50 * v(lo) / (v(los) - v(lo))
  let lo_rl_ss_db = -20 * log10(abs((zin - 50) / (zin + 50)))
  print lo_rl_ss_db
  let zin_re = real(zin)
  let zin_im = imag(zin)
  echo lo range $range zin $&zin_re $&zin_im ohm
  destroy all

  alter vlo ac = 0
  alter vrf ac = 1
  ac lin 1 2.44g 2.44g
  let zin = 50 * v(rf) / (v(rfs) - v(rf))
  let rf_rl_db = -20 * log10(abs((zin - 50) / (zin + 50)))
  print rf_rl_db
  let zin_re = real(zin)
  let zin_im = imag(zin)
  echo rf range $range zin $&zin_re $&zin_im ohm
  destroy all
end
.endc

.end
