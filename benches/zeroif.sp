* thuvex zero-IF conversion gain in both ranges

.include ../netlist/thuvex.spice

.param freq=2.44g rfamp=0 rfphase=0 range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
vrf rfs vss sin(0 {rfamp} {freq} 0 0 {rfphase})
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

* next stage
cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* -30 dBm available from 50 ohm is 20 mV open circuit; phase -1 is the RF-off run
* one range a run with ngspice -D ranges=N, both by default
if $?ranges = 0
  set ranges = ( 0 1 )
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
      alterparam rfamp = 0
      alterparam rfphase = 0
    else
      set run = $phase
      alterparam rfamp = 0.02
      alterparam rfphase = $phase
    end
    reset
    save v(rf) v(ifp) v(ifn)
    * 8 ps steps read the gains within 0.01 dB of 4 ps
    tran 1p 18n 0 8p
    write {$name}_{$run}.raw v(rf) v(ifp) v(ifn)
    destroy all
  end
end
.endc

.end
