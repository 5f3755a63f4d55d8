* thuvex zero-IF gain at typical against the LO drive level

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

* loamp is the open-circuit LO amplitude, 0.632 V for 0 dBm from 50 ohm
.param freq=2.44g rfamp=0 rfphase=0 range=0 loamp=0.632

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 {loamp} {freq} 0 0 0)
rlo los lo 50
vrf rfs vss sin(0 {rfamp} {freq} 0 0 {rfphase})
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* ngspice -D lodbm=LEVEL sets the available LO power in dBm
if $?lodbm = 0
  set lodbm = 0
end
let amplitude = 0.632 * sqrt(10 ^ ($lodbm / 10))
alterparam loamp = $&amplitude
foreach range 0 1
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  foreach phase 0 90 -1
    if $phase < 0
      set run = off
      alterparam rfamp = 0
      alterparam rfphase = 0
    else
      set run = $phase
      alterparam rfamp = 0.02
      alterparam rfphase = $phase
    end
    reset
    save v(rf) v(lo) v(los) v(ifp) v(ifn)
    tran 1p 22n 0 8p
    write {$name}_{$run}.raw v(rf) v(lo) v(los) v(ifp) v(ifn)
    destroy all
  end
end
.endc

.end
