ZINSD squarer block, threshold signal and 1 GHz gain
* ------------------------------------------------------------------------------
* squarer.sp   threshold signal S and 1 GHz gain against DC
* ------------------------------------------------------------------------------

* supply, reference and bias
Vsup   VDD  0    {vdd}
Vss    VSS  0    0
Ibias  VDD  IBIAS 2u
XBIAS  VDD VSS IBIAS VCM TSA TSB TRA TRB NB sd_bias

* DC squarer: gates at VCM +- VD/2 through the input network
Vdp    GDP  VCM  0
Egdn   GDN  VCM  VCM GDP 1
XSQD   VDD VSS VSS VSS GDP GDN TRA TRB YD sd_squarer

* 1 GHz squarer: 20 mVppd sine from two 50 Ohm sources
Vsp    SP   0    sin(0.6  5m 1e9)
Vsn    SN   0    sin(0.6 -5m 1e9)
Rsp    SP   INP  50
Rsn    SN   INN  50
XSQA   VDD VSS INP INN VCM VCM TSA TSB YA sd_squarer

* comparator inputs as loads
CLD    YD   VDD  20f
CLA    YA   VDD  20f

.control
dc Vdp -3.5355m 3.5355m 3.5355m
let s_mv = 1e3*(v(yd)[1] - (v(yd)[0] + v(yd)[2])/2)
let odd_pct = 100*(v(yd)[0] - v(yd)[2])/2/(s_mv*1e-3)
save v(ya) v(yd)
tran 20p 400n 0 20p
meas tran ya_avg avg v(ya) from=250n to=400n
meas tran yd_avg avg v(yd) from=250n to=400n
let s_mv = dc1.s_mv
let odd_pct = dc1.odd_pct
let gain_1g_db = 10*log10(1e3*(yd_avg - ya_avg)/s_mv)
print s_mv
print odd_pct
print gain_1g_db
.endc
.end
