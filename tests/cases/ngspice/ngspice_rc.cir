rc low-pass driven at 2.44 GHz for the raw reader tests
* run from this folder with: ngspice -b ngspice_rc.cir
vin in 0 dc 0.2 sin(0.2 0.1 2.44e9 0 0 30)
r1 in out 100
c1 out 0 0.5p
.control
set num_threads=1
tran 5p 12n
write ngspice_bin.raw time v(in) v(out) i(vin)
set filetype=ascii
write ngspice_ascii.raw time v(in) v(out) i(vin)
.endc
.end
