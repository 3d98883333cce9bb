ZINSD clamp block, clamp level, off current and hysteresis kick
* ------------------------------------------------------------------------------
* clamp.sp   clamp level, off current, load step and kick
* ------------------------------------------------------------------------------

* supply and reference
Vsup   VDD  0    {vdd}
Vss    VSS  0    0
Iref   IREF 0    10u

* divider, bias, threshold and both squarers as in the top level, no input
XDIV   VDD IREF THP IHYS IBIAS                 sd_divider
XBIAS  VDD VSS IBIAS VCM TSA TSB TRA TRB NB    sd_bias
XTH    VDD VSS VCM THP THN MID IHYS SDB VSS    sd_threshold
XSQS   VDD VSS VSS VSS MID MID TSA TSB YS      sd_squarer
XSQR   VDD VSS THP THN THP THN TRA TRB YR      sd_squarer

* clamp, with its filter-node currents read through zero-volt sources
Vpys   YS   YSC  0
Vpyr   YR   YRC  0
XCLP   VDD VSS YSC YRC NB IREF SDB VSS sd_clamp

* Iex stands for the squarer's excess current on YS. The transient ramps it
* slowly to about 1 uA and 30 uA of clamp current and steps it by 10% at each.
.param iexa=2.5u iexb=32u
Iex    YS   0    dc 0 pwl(0 0 2u {iexa} 6u {iexa} 6.001u {1.1*iexa} 9u {1.1*iexa}
+                         10u {iexb} 12u {iexb} 12.001u {1.1*iexb} 13u {1.1*iexb} 13.5u 0)

* SD rises at 15 us and falls at 16 us, 200 ps edges
Vsdb   SDB  0    pwl(0 {vdd} 15u {vdd} 15.0002u 0 16u 0 16.0002u {vdd})

* comparator inputs as loads
CLS    YS   VDD  20f
CLR    YR   VDD  20f

.control
* ------------------------------------------------------------------------------
* clamp level and off current
* ------------------------------------------------------------------------------
op
let idle_ys = -i(vpys)
let idle_yr = -i(vpyr)
let idle_imbalance_na = 1e9*(idle_ys - idle_yr)

dc Iex 0 45u 0.1u
let vd_mv = 1e3*(v(yr) - v(ys))
let clamp_ua = 1e6*(-i(vpys) - op1.idle_ys)
meas dc level_1u find vd_mv when clamp_ua=1
meas dc level_30u find vd_mv when clamp_ua=30
meas dc off_8 find clamp_ua when vd_mv=8

* ------------------------------------------------------------------------------
* load steps and kick
* ------------------------------------------------------------------------------
* The steps show the loop's damping: the ring is how far Vd swings past its
* final value, as a fraction of the first excursion.
tran 0.2n 17u 0 2n
let vd = 1e3*(v(yr) - v(ys))
let yr = 1e3*v(yr)
meas tran a_before find vd at=5.99u
meas tran a_after find vd at=8.99u
meas tran a_peak max vd from=6u to=6.5u
meas tran a_low min vd from=6u to=8.99u
meas tran b_before find vd at=11.99u
meas tran b_after find vd at=12.99u
meas tran b_peak max vd from=12u to=12.5u
meas tran b_low min vd from=12u to=12.99u
let step_1u_mv = a_peak - a_before
let ring_1u = (a_after - a_low)/(a_peak - a_after)
let step_30u_mv = b_peak - b_before
let ring_30u = (b_after - b_low)/(b_peak - b_after)

* The kick is read against the hysteresis step: its peak, its share 10 ns
* after the SD edge and the lowest share from 15 ns on.
meas tran yr_low find yr at=14.999u
meas tran yr_high find yr at=15.999u
meas tran yr_top max yr from=15u to=15.2u
meas tran yr_10ns find yr at=15.01u
meas tran yr_dip min yr from=15.015u to=15.2u
let hyst_step_mv = yr_high - yr_low
let kick_over_step = (yr_top - yr_low)/hyst_step_mv
let kick_10ns_over_step = (yr_10ns - yr_low)/hyst_step_mv
let dip_over_step = (yr_dip - yr_low)/hyst_step_mv

* figures, each taken from the plot that measured it
let level_1u_mv = dc1.level_1u
let level_30u_mv = dc1.level_30u
let off_8mv_na = 1e3*dc1.off_8
let idle_imbalance_na = op1.idle_imbalance_na
print level_1u_mv
print level_30u_mv
print off_8mv_na
print idle_imbalance_na
print step_1u_mv
print ring_1u
print step_30u_mv
print ring_30u
print hyst_step_mv
print kick_over_step
print kick_10ns_over_step
print dip_over_step
.endc
.end
