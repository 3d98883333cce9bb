ZINSD assert level under mismatch, up-ramp 0 to 40 mVppd at 16 mV/us
* ------------------------------------------------------------------------------
* assert_mc.sp   assert level of one mismatch sample
* ------------------------------------------------------------------------------

* supply and reference
Vsup   SUP  0    {vdd}
Rsup   SUP  VDD  0.5
Cdec   VDD  0    10p
Vss    VSS  0    0
Iref   IREF 0    10u
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* envelope: 300 ns at zero, then 16 mV/us up to 40 mVppd
Venv   ENV  0    pwl(0 0 300n 0 2800n 40m)

* 1 GHz differential sine from two 50 Ohm sources
Bsp    SP   0    v = 0.6 + v(ENV)/4*sin(2*pi*1e9*time)
Bsn    SN   0    v = 0.6 - v(ENV)/4*sin(2*pi*1e9*time)
Rsp    SP   INP  50
Rsn    SN   INN  50

* device under test
.include $ROOT/cells/zinsd.spice
XDUT   VDD VSS INP INN IREF SD zinsd
Cload  SD   0    50f

* SD over the supply after the settling time, for the early stop
Bwatch WATCH 0    v = time > 300n ? v(SD)/v(SUP) : 0

.control
* Newton and gmin stepping lose their way in the SD hysteresis loop at
* ss_cold, so the operating point comes from a 20 us pseudo-transient from zero.
optran 0 0 0 10n 20u 0
save v(sd) v(env) v(watch) v(xdut.ys) v(xdut.yr)
stop when v(watch) > 0.8
* steps of 100 ps, ten to the 1 GHz period, keep CI within two cores; the
* burst figures at tt moved by 0.06 dB against 50 ps (ZINSD Design Failures, 10)
tran 100p 2800n 0 100p
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
wrdata assert_mc.txt sd env

* idle difference of the two paths, which mismatch moves
meas tran ys_idle avg v(xdut.ys) from=250n to=300n
meas tran yr_idle avg v(xdut.yr) from=250n to=300n
let idle_margin_mv = 1e3*(ys_idle - yr_idle)
print idle_margin_mv
.endc
.end
