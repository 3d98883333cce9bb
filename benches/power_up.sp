ZINSD power-up, supply ramp to vdd in 1 us with the reference following
* ------------------------------------------------------------------------------
* power_up.sp   start-up of bias, threshold and output
* ------------------------------------------------------------------------------

* supply ramp and a reference that follows it
Vsup   SUP  0    pwl(0 0 1u {vdd})
Rsup   SUP  VDD  0.5
Cdec   VDD  0    10p
Vss    VSS  0    0
Bref   IREF 0    i = 10u*v(SUP)/{vdd}
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* no input, inputs held at mid-supply through 50 Ohm
Vsp    SP   0    0.6
Rsp    SP   INP  50
Rsn    SP   INN  50

* device under test
.include $ROOT/cells/zinsd.spice
XDUT   VDD VSS INP INN IREF SD zinsd
Cload  SD   0    50f

.control
save v(sd) v(vdd) v(xdut.thp) v(xdut.thn)
tran 1n 8u 0 1n uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let vddpin = v(vdd)
let thp = v(xdut.thp)
let thn = v(xdut.thn)
wrdata power_up.txt vddpin thp thn sd
.endc
.end
