* thuvex single-sideband noise figure estimate, high-gain range

.include ../netlist/thuvex.spice

.param freq=2.44g rfamp=0 rfphase=0 lo=1 held=0 gateon=1 gateoff=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss 0
venable enable vss {vdd}

vlo los vss sin(0 {0.632*lo} {freq} 0 0 0)
rlo los lo 50
vrf rfs vss dc 0 ac 1 sin(0 {rfamp} {freq} 0 0 {rfphase})
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k noisy=0
cifn ifn vss 1p
rifn ifn vss 10k noisy=0

* the LO is held by forcing the switch gates through 1 ohm during the noise
* runs, and the forcing resistors are open (1 Tohm) during the transients
vholdp holdp vss {gateon}
rholdp holdp xdut.gatep r={1 + 1e12*(1 - held)} noisy=0
vholdn holdn vss {gateoff}
rholdn holdn xdut.gaten r={1 + 1e12*(1 - held)} noisy=0

.options method=gear reltol=1e-4

.control
* conversion gain, as in the zeroif bench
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
  save v(rfs) v(rf) v(ifp) v(ifn) v(xdut.gatep)
  tran 1p 22n 0 4p
  if $phase = 0
    meas tran gatehigh max v(xdut.gatep) from=16n to=22n
    meas tran gatelow min v(xdut.gatep) from=16n to=22n
    set gateon = $&gatehigh
    set gateoff = $&gatelow
  end
  write hg_{$run}.raw v(rfs) v(rf) v(ifp) v(ifn)
  destroy all
end

* switch gates held at the LO's extremes
alterparam rfamp = 0
alterparam lo = 0
alterparam held = 1
alterparam gateon = $gateon
alterparam gateoff = $gateoff
reset

* transconductor side at the RF, seen at the loaded switch drain
noise v(xdut.ifxn) vrf lin 1 2.44g 2.44g 1
write noise_rf.raw all
destroy all

* loads, switches and followers at the IF
noise v(ifp,ifn) vrf lin 1 2meg 2meg 1
write noise_if.raw all
.endc

.end
