ZINSD power-up, supply ramp to vdd in 1 us, no input
* ------------------------------------------------------------------------------
* power_up.sp   start-up of bias, threshold and output, ready time
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  0

.control
save v(sd) v(vdd) v(xdut.thp) v(xdut.thn) v(xdut.blank) v(xdut.run)
tran 3n 15u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let vddpin = v(vdd)
let thp = v(xdut.thp)
let thn = v(xdut.thn)
let blank = v(xdut.blank)
let run = v(xdut.run)
wrdata power_up.txt vddpin thp thn sd blank run
.endc
.end
