ZINSD burst ramp, 1 GHz sine from 8 to 40 mVppd and back
* ------------------------------------------------------------------------------
* burst.sp   whole-circuit detection on the amplitude ramp
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* stimulus: 8 mVppd for 300 ns, up to 40 mVppd over 2 us and back
Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  pwl(0 0 {t_ready} 0 {t_ready+1n} 8m {t_ready+300n} 8m
+                    {t_ready+2300n} 40m {t_ready+4300n} 8m {t_ready+4400n} 8m)

.control
save v(sd) v(env) v(xdut.blank)
tran 3n 17.4u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let blank = v(xdut.blank)
wrdata burst.txt sd env blank
.endc
.end
