* thuvex wake-up at typical with the LO on, enable and iref raised together

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 rise=100n

.include ../build/extracted/bias_tree.spice
.include ../build/extracted/rf_gm.spice
.include ../build/extracted/lo_balun.spice
.include ../build/extracted/switch_pair.spice
.include ../build/extracted/lo_limiter.spice
.include ../build/extracted/if_buffer.spice
.include ../netlist/thuvex.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss pwl(0 0 {rise} 0 {rise + 1n} 50u)
vhilin hilin vss 0
venable enable vss pwl(0 0 {rise} 0 {rise + 1n} {vdd})

* 0 dBm LO from 50 ohm, running from the start
vlo los vss sin(0 0.632 2.44g 0 0 0)
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
save v(ifp) v(ifn)

* 40 points an LO period after linearize, 6 ps largest step as in the idle bench
let step = 1 / (40 * 2.44e9)
tran $&step 1u 0 6p
linearize v(ifp) v(ifn)

* one row every 10 LO periods
let offset = (v(ifp) - v(ifn)) * 1e3
let common = (v(ifp) + v(ifn)) / 2
let span = 400
let rows = floor(length(offset) / span)
let row = 0
while row < rows
  let first = row * span
  let last = first + span - 1
  let time_ns = (time[first] + span * step / 2) * 1e9
  let offset_mv = mean(offset[first, last])
  let common_v = mean(common[first, last])
  echo "wake transistors tt hg $&time_ns $&offset_mv $&common_v" >> wake_table.txt
  let row = row + 1
end
.endc

.end
