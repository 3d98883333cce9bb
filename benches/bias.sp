ZINSD bias block, tails, VCM and power-up
* ------------------------------------------------------------------------------
* bias.sp   tail currents, VCM and its power-up settling
* ------------------------------------------------------------------------------

* The squarer's common-source level planned at each corner (0.2 V at 1.08 V,
* 0.25 V at 1.2 V, 0.31 V at 1.32 V) serves the capacitance measurement.
.param cs = {0.25 + 0.46 * (vdd - 1.2)}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

* The DC value serves the operating point and the PWL the power-up run, in
* which IBIAS and the threshold current follow the supply ramp.
VDD    VDD  0 DC {vdd} PWL(0 0 1u {vdd})
VDDS   VDDS 0 DC {vdd} PWL(0 0 1u {vdd})
IBIAS  VDDS IBIAS DC 2u PWL(0 0 1u 2u)
ILOAD  VDDS VCM DC 125n PWL(0 0 1u 125n)

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
XBIAS  VDD 0 IBIAS VCM TSA TSB TRA TRB NB sd_bias

* tail drains, the current is read through each source
VTSA   TSA 0 DC 0.2 AC 1
VTSB   TSB 0 0.2
VTRA   TRA 0 0.2
VTRB   TRB 0 0.2
VCS    CSLEVEL 0 {cs}

.control

* operating point
op
let vcm = v(VCM)
let vnb = v(NB)
let idd_bias_ua = -1e6 * i(VDD)
let tail_tsa_ua = -1e6 * i(VTSA)
let tail_tsb_ua = -1e6 * i(VTSB)
let tail_tra_ua = -1e6 * i(VTRA)
let tail_trb_ua = -1e6 * i(VTRB)
print vcm vnb idd_bias_ua
print tail_tsa_ua tail_tsb_ua tail_tra_ua tail_trb_ua
set vcm_final = $&vcm
set tail_nominal = $&tail_tsa_ua
let level = v(CSLEVEL)
set cs_level = $&level

* VCM without the threshold current
alter ILOAD dc = 0
op
let vcm_shift_mv = 1e3 * ($vcm_final - v(VCM))
print vcm_shift_mv
alter ILOAD dc = 125n

* output resistance
alter VTSA dc = 0.15
op
let tail_low_ua = -1e6 * i(VTSA)
set tail_low = $&tail_low_ua
print tail_low_ua
alter VTSA dc = 0.5
op
let tail_high_ua = -1e6 * i(VTSA)
let early_v = 0.35 * $tail_nominal / (tail_high_ua - $tail_low)
set tail_high = $&tail_high_ua
print tail_high_ua early_v

* drain capacitance at the planned common-source level
alter VTSA dc = $cs_level
op
let tail_cs_ua = -1e6 * i(VTSA)
let early_cs_v = (0.5 - $cs_level) * tail_cs_ua / ($tail_high - tail_cs_ua)
print tail_cs_ua early_cs_v
ac lin 1 1e9 1e9
let tail_cd_ff = -1e15 * imag(i(VTSA)) / (2 * pi * 1e9)
print tail_cd_ff
alter VTSA dc = 0.2

* power-up
save VCM
tran 2n 4u
let error = abs(v(VCM) / $vcm_final - 1)
meas tran vcm_settle_at when error = 0.01 cross = last
let vcm_settle_us = (vcm_settle_at - 0.9u) * 1e6
print vcm_settle_us
.endc

.end
