* thuvex two-tone third-order intercept at typical, RF 2.47 and 2.48 GHz against LO 2.44 GHz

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

* pindbm is the available power of each tone from 50 ohm
.param range=0 pindbm=-30
.param tone={sqrt(8*50*1e-3*pow(10, pindbm/10))}

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 2.44g 0 0 0)
rlo los lo 50

* both tones in series behind one 50 ohm source resistance
vrf1 rfs rfmid sin(0 {tone} 2.47g 0 0 0)
vrf2 rfmid vss sin(0 {tone} 2.48g 0 0 0)
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* ngspice -D range=hg or hl runs one range, and -D level, -D stop or -D step override a setting
if $?range = 0
  set range = ( hg hl )
end
* the IF is read from 36 ns over 100 ns, one period of the 10 MHz tone spacing
if $?stop = 0
  set stop = 136n
end
* 8 ps steps read the products within 0.2 dB of 4 ps
if $?step = 0
  set step = 8p
end

* The lowest level keeps the products 20 dB above the numerical floor, and
* the highest keeps them on a slope within 0.1 of 3.
foreach name $range
  strcmp gain $name hg
  strcmp linear $name hl
  if $gain = 0
    alterparam range = 0
    set levels = ( -40 -37 -34 -31 )
  else
    if $linear = 0
      alterparam range = 1
      set levels = ( -30 -27 -24 -21 )
    else
      echo error: range $name is neither hg nor hl
      quit 1
    end
  end
  if $?level
    set levels = $level
  end
  foreach power $levels
    alterparam pindbm = $power
    reset
    save v(rfs) v(rf) v(ifp) v(ifn)
    tran 1p $stop 0 $step
    write {$name}_{$power}.raw v(rfs) v(rf) v(ifp) v(ifn)
    destroy all
  end
end
.endc

.end
