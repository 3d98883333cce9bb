ZINSD auto-zero power-on window of one mismatch sample, residual at both thresholds
* ------------------------------------------------------------------------------
* autozero_mc.sp   residual of the power-on window under mismatch
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/autozero_probe.inc

* As autozero.sp, with the power-on window alone and no offset of the
* bench's own, so the sample's mismatch is all the window meets. The
* reference squarers carry their own mismatch, about 2% of S.
.param t1 = {t_ready}
Vrip   RIPPLE 0  0
Venv   ENV    0  0
Voff   OFFSET 0  0
Vcal   CALIN  0  0
Vtest  TEST   0  pwl(0 0
+      {t1} 0 {t1+0.3u} {0.6*ks} {t1+3.8u} {1.3*ks} {t1+4.1u} {1.3*ks} {t1+4.3u} {0.8*ks} {t1+6.3u} {0.4*ks} {t1+6.5u} 0)

.control
save v(sd) v(xdut.blank) v(cal) v(xdut.por) v(xdut.ys) v(xdut.yr) v(yp) v(yn) v(ym) v(test)
tran 3n 19.6u 0 uic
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
wrdata autozero.txt sd blank cal por ys yr yp yn ym test
.endc
.end
