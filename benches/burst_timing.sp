ZINSD burst timing, 40 mVppd and 1 Vppd bursts of 300 ns
* ------------------------------------------------------------------------------
* burst_timing.sp   assert and deassert times, supply current
* ------------------------------------------------------------------------------

* supply and reference
Vsup   SUP  0    {vdd}
Rsup   SUP  VDD  0.5
Cdec   VDD  0    10p
Vss    VSS  0    0
Iref   IREF 0    10u
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* bursts: 40 mVppd at 400 ns, 1 Vppd at 1300 ns, 300 ns each, 1 ns edges
Venv   ENV  0    pwl(0 0 400n 0 401n 40m 700n 40m 701n 0 1300n 0 1301n 1 1600n 1 1601n 0 2000n 0)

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
save v(sd) v(env) i(vsup)
* steps of 100 ps, ten to the 1 GHz period, keep CI within two cores; the
* burst figures at tt moved by 0.06 dB against 50 ps (ZINSD Design Failures, 10)
tran 100p 2000n 0 100p
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let idd = -i(vsup)
wrdata burst_timing.txt sd env idd
.endc
.end
