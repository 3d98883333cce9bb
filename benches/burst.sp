ZINSD burst ramp, 1 GHz sine from 8 to 40 mVppd and back
* ------------------------------------------------------------------------------
* burst.sp   whole-circuit detection on the amplitude ramp
* ------------------------------------------------------------------------------

* supply and reference
Vsup   SUP  0    {vdd}
Rsup   SUP  VDD  0.5
Cdec   VDD  0    10p
Vss    VSS  0    0
Iref   IREF 0    10u
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* envelope in volts peak-to-peak differential
Venv   ENV  0    pwl(0 8m 300n 8m 2300n 40m 4300n 8m 4400n 8m)

* 1 GHz differential sine from two 50 Ohm sources
Bsp    SP   0    v = 0.6 + v(ENV)/4*sin(2*pi*1e9*time)
Bsn    SN   0    v = 0.6 - v(ENV)/4*sin(2*pi*1e9*time)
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
save v(sd) v(env)
* steps of 100 ps, ten to the 1 GHz period, keep CI within two cores; the
* burst figures at tt moved by 0.06 dB against 50 ps (ZINSD Design Failures, 10)
tran 100p 4400n 0 100p
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
wrdata burst.txt sd env
.endc
.end
