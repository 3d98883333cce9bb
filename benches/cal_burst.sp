ZINSD CAL raised during a 40 mVppd burst, and detection after it
* ------------------------------------------------------------------------------
* cal_burst.sp   window run with a burst present
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* A 40 mVppd burst from t_ready+100n to t_ready+6.5u, CAL high for 100 ns at
* t_ready+600n, so the window calibrates with the burst present. After the
* burst, 1 us of quiet and a second 40 mVppd burst of 300 ns.
Vrip   RIPPLE 0  0
Venv   ENV    0  pwl(0 0 {t_ready+100n} 0 {t_ready+101n} 40m {t_ready+6500n} 40m
+                    {t_ready+6501n} 0 {t_ready+7500n} 0 {t_ready+7501n} 40m
+                    {t_ready+7800n} 40m {t_ready+7801n} 0)
Vcal   CALIN  0  pwl(0 0 {t_ready+600n} 0 {t_ready+601n} 1 {t_ready+700n} 1
+                    {t_ready+701n} 0)

.control
save v(sd) v(env) v(cal) v(xdut.blank)
tran 3n 21.8u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let cal = v(cal)
let blank = v(xdut.blank)
wrdata cal_burst.txt sd env cal blank
.endc
.end
