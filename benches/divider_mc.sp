ZINSD divider copy error at DC
* ------------------------------------------------------------------------------
* divider_mc.sp   threshold divider copy error and outputs
* ------------------------------------------------------------------------------

* Stand in for VCM at the planned value of each corner (0.75 V at 1.08 V,
* 0.68 V at 1.2 V, 0.60 V at 1.32 V), so the output strings see their own
* drain voltage.
.param vcm = {0.675 - 0.625 * (vdd - 1.2)}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD   VDD 0 {vdd}
VCM   VCM 0 {vcm}
IREF  IREF 0 10u

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
XDIV  VDD IREF ITH IHYS IBIAS sd_divider

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* threshold resistor RT to VCM
VITH  ITH THP 0
XRTP  THP VCM 0 rppd w=0.5u l=119u

* hysteresis into THN and RT
VIHYS IHYS THN 0
XRTN  THN VCM 0 rppd w=0.5u l=119u

* cascoded reference diode, as in the bias block
VIBIAS IBIAS IBIASD 0
XCD   IBIASD IBIASD NB 0 sg13_lv_nmos w=4u l=0.5u
XNB0  NB NB 0 0 sg13_lv_nmos w=2u l=1u
XNB1  NB NB 0 0 sg13_lv_nmos w=2u l=1u

.control
op

let ith_na = 1e9 * i(VITH)
let ihys_na = 1e9 * i(VIHYS)
let ibias_ua = 1e6 * i(VIBIAS)
let copy_error_pct = 100 * (100 * i(VITH) / 10u - 1)
let iref_v = v(IREF)
let ith_v = v(ITH)
print copy_error_pct ith_na ihys_na ibias_ua iref_v ith_v
.endc

.end
