* thuvex wake-up: enable and iref raised from power-down in three orders, LO off, high-gain range

.include ../netlist/thuvex.spice

.param t_iref=10n t_enable=10n

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss pwl(0 0 {t_iref} 0 {t_iref + 1n} 50u)
vhilin hilin vss 0
venable enable vss pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})

vlo los vss 0
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* orders: together, iref 100 ns ahead of enable, iref 100 ns behind it
foreach order 0 1 2
  if $order = 0
    alterparam t_iref = 10n
    alterparam t_enable = 10n
  end
  if $order = 1
    alterparam t_iref = 10n
    alterparam t_enable = 110n
  end
  if $order = 2
    alterparam t_iref = 110n
    alterparam t_enable = 10n
  end
  reset
  save v(xdut.vbn) v(xdut.vbp) v(xdut.vg_a) v(xdut.vg_b) v(xdut.vsw) v(xdut.tail)
  save v(xdut.xbalun.cs_bias) v(xdut.xlimit.bias) v(ifp) v(ifn)
  * 1 ns steps read the wake time within 0.6 ns of 0.5 ns steps, and a 4 us run ends on the same values
  tran 1n 2u 0 1n

  * timed from the start of the later edge
  if $order = 0
    let later = 10n
  else
    let later = 110n
  end
  let last = 0
  let common = (v(ifp) + v(ifn)) / 2
  foreach node xdut.vbn xdut.vbp xdut.vg_a xdut.vg_b xdut.vsw xdut.xbalun.cs_bias xdut.xlimit.bias xdut.tail
    let wave = v($node)
    let final = wave[length(wave) - 1]
    let away = abs(wave - final) gt 0.01 * abs(final)
    let last = max(last, vecmax(time * away))
  end
  let final = common[length(common) - 1]
  let away = abs(common - final) gt 0.01 * abs(final)
  let last = max(last, vecmax(time * away))
  let wake_us = max(0, last - later) * 1e6
  print wake_us

  * largest excursion of the gate biases above their end values
  let after = time gt later
  let peak = 0
  foreach node xdut.vg_a xdut.vg_b
    let wave = v($node)
    let final = wave[length(wave) - 1]
    let peak = max(peak, vecmax((wave - final) * after) / final)
  end
  let overshoot_pct = max(0, peak) * 100
  print overshoot_pct
  destroy all
end
.endc

.end
