ZINSD supply ripple, 10 mVppd input and 60 mVpp at 100 MHz on the supply
* ------------------------------------------------------------------------------
* ripple.sp   no assertion under supply ripple
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* The ripple starts at 6.3 us, before the power-on window at every corner, and
* runs through it. The offset source holds the sum at zero until then, so the
* first edge runs from zero to +30 mV.
Vsq    SQ     0  pulse(-30m 30m 6.3u 200p 200p 4.8n 10n)
Vrip   RIPPLE SQ pwl(0 30m 6.3u 30m 6.3002u 0)
Vcal   CALIN  0  0
Venv   ENV    0  pwl(0 0 {t_ready} 0 {t_ready+1n} 10m)

.control
save v(sd) v(vdd) v(env) v(xdut.blank)
tran 3n 14u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let vddpin = v(vdd)
let env = v(env)
let blank = v(xdut.blank)
wrdata ripple.txt sd vddpin env blank
.endc
.end
