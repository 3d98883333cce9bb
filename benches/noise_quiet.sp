ZINSD 10 mVppd for 3 us with the noise of YS-YR injected into YS
* ------------------------------------------------------------------------------
* noise_quiet.sp   false assertions under seeded noise
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/noise_source.inc

Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  pwl(0 0 {t_ready} 0 {t_ready+1n} 10m)

.control
save v(sd) v(env) v(xdut.blank)
tran 3n 16.0u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let blank = v(xdut.blank)
wrdata noise_quiet.txt sd env blank
.endc
.end
