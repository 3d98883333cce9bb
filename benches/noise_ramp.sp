ZINSD burst ramp with the noise of YS-YR injected into YS
* ------------------------------------------------------------------------------
* noise_ramp.sp   burst ramp under seeded noise, SD edges
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/noise_source.inc

* stimulus as in the burst ramp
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
wrdata noise_ramp.txt sd env blank
.endc
.end
