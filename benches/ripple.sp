ZINSD supply ripple, 10 mVppd input and 60 mVpp at 100 MHz on the supply
* ------------------------------------------------------------------------------
* ripple.sp   no assertion under supply ripple
* ------------------------------------------------------------------------------

* supply: 100 MHz square wave of 60 mVpp, 200 ps edges, 1 Ohm, 10 pF at the pin
Vsup   SUP  0    pulse({vdd-0.03} {vdd+0.03} 0 200p 200p 4.8n 10n)
Rsup   SUP  VDD  1
Cpin   VDD  0    10p
Vss    VSS  0    0
Iref   IREF 0    10u
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* 10 mVppd continuous, 1 GHz, from two 50 Ohm sources
Vsp    SP   0    sin(0.6  2.5m 1e9)
Vsn    SN   0    sin(0.6 -2.5m 1e9)
Rsp    SP   INP  50
Rsn    SN   INN  50

* device under test
.include $ROOT/cells/zinsd.spice
XDUT   VDD VSS INP INN IREF SD zinsd
Cload  SD   0    50f

.control
* Newton and gmin stepping lose their way in the SD hysteresis loop at
* ss_cold, so the operating point comes from a 20 us pseudo-transient from zero.
optran 0 0 0 10n 20u 0
save v(sd) v(vdd)
tran 50p 1000n 0 50p
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let vddpin = v(vdd)
wrdata ripple.txt sd vddpin
.endc
.end
