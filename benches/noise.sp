ZINSD noise of YS-YR at idle and margins in sigma
* ------------------------------------------------------------------------------
* noise.sp   .noise estimate against the threshold signal
* ------------------------------------------------------------------------------

* supply and reference
Vsup   SUP  0    {vdd}
Rsup   SUP  VDD  0.5
Cdec   VDD  0    10p
Vss    VSS  0    0
Iref   IREF 0    10u
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* quiet input from two 50 Ohm sources
Vin    SP   0    dc 0.6 ac 1
Rsp    SP   INP  50
Rsn    SN   INN  50
Vinn   SN   0    0.6

* device under test
.include $ROOT/cells/zinsd.spice
XDUT   VDD VSS INP INN IREF SD zinsd
Cload  SD   0    50f

.control
* Newton and gmin stepping lose their way in the SD hysteresis loop at
* ss_cold, so the operating point comes from a 20 us pseudo-transient from zero.
optran 0 0 0 10n 20u 0
op
let s_mv = 1e3*(v(xdut.ys) - v(xdut.yr))
noise v(xdut.ys, xdut.yr) vin dec 20 100k 10g
setplot noise2
let noise_uv = 1e6*onoise_total
setplot op1
let margin_10mvppd_sigma = 0.75*s_mv*1e3/noise2.noise_uv
let margin_hysteresis_sigma = 0.44*s_mv*1e3/noise2.noise_uv
let noise_uv = noise2.noise_uv
print s_mv noise_uv margin_10mvppd_sigma margin_hysteresis_sigma
.endc
.end
