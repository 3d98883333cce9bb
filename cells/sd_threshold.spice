* ------------------------------------------------------------------------------
* sd_threshold.spice   threshold resistors, midpoint and hysteresis steering
* ------------------------------------------------------------------------------
.subckt sd_threshold VDD VSS VCM THP THN MID IHYS SD SDB

* threshold resistors RT
XRTP VCM THP VSS rppd w=0.5u l=46.5u b=2     ; RT near 73 kOhm, centres the assert level at tt
XRTN VCM THN VSS rppd w=0.5u l=46.5u b=2     ; matched to XRTP

* midpoint pair, 16 RT in all
XRMP THP MID VSS rppd w=0.5u l=69.8u b=15    ; 8 RT, so the pair is 16 RT across THP and THN
XRMN THN MID VSS rppd w=0.5u l=69.8u b=15
XCMID MID VSS cap_cmim w=12u l=12u            ; 0.2 pF, holds MID against gate kickback

* hysteresis steering
XMHT THN SDB IHYS VDD sg13_lv_pmos w=0.6u l=0.3u   ; on while SD is high, lowers the threshold by 2.5 dB
XMHV VCM SD  IHYS VDD sg13_lv_pmos w=0.6u l=0.3u   ; dumps IHYS into VCM while SD is low

* The SDB edge injects the switch's channel and overlap charge into THN, which
* has no capacitor of its own. A half-size dummy on the opposite phase takes it back.
XMHD THN SD  THN  VDD sg13_lv_pmos w=0.3u l=0.3u   ; half of XMHT, source and drain on THN
.ends
