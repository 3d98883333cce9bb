ZINSD hold of the auto-zero trims for 10 ms after a window, +2 uA into YS
* ------------------------------------------------------------------------------
* hold.sp   droop of both trims over 10 ms with no input
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/autozero_probe.inc

* The power-on window nulls +2 uA, the top of the trim range, where a leak
* that follows the held difference weighs most. The test ramp of autozero.sp
* reads both trips right after the window and again 10 ms later.
.param t1 = {t_ready}
.param t2 = {t_ready + 10m}
Vrip   RIPPLE 0  0
Venv   ENV    0  0
Voff   OFFSET 0  2
Vcal   CALIN  0  0
Vtest  TEST   0  pwl(0 0
+      {t1} 0 {t1+0.3u} {0.6*ks} {t1+3.8u} {1.3*ks} {t1+4.1u} {1.3*ks} {t1+4.3u} {0.8*ks} {t1+6.3u} {0.4*ks} {t1+6.5u} 0
+      {t2} 0 {t2+0.3u} {0.6*ks} {t2+3.8u} {1.3*ks} {t2+4.1u} {1.3*ks} {t2+4.3u} {0.8*ks} {t2+6.3u} {0.4*ks} {t2+6.5u} 0)

* The quiet 10 ms needs steps far longer than the 3 ns of the other decks.
* A maximum step of 0.5 us stopped at ss_cold at the first window edge until
* the charge tolerance was tightened.
.option chgtol=1e-15

.control
save v(sd) v(xdut.blank) v(cal) v(xdut.por) v(xdut.ys) v(xdut.yr) v(yp) v(yn) v(ym) v(test)
tran 3n 10.0196m 0 0.5u uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let blank = v(xdut.blank)
let cal = v(cal)
let por = v(xdut.por)
let ys = v(xdut.ys)
let yr = v(xdut.yr)
let yp = v(yp)
let yn = v(yn)
let ym = v(ym)
let test = v(test)
wrdata hold.txt sd blank cal por ys yr yp yn ym test
.endc
.end
