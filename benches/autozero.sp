ZINSD auto-zero windows against +2, 0 and -2 uA into YS, residual at both thresholds
* ------------------------------------------------------------------------------
* autozero.sp   residual, window length and SD after each window
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/autozero_probe.inc

* The power-on window meets +2 uA, a CAL window 0 and a second CAL window
* -2 uA. After each release the test current rises slowly through the
* assert trip (20 nA/us from 60 to 130 nA at tt), rests, and falls slowly through
* the deassert trip (from 80 to 40 nA).
.param t1 = {t_ready}
.param t2 = {t_ready + 12.8u}
.param t3 = {t_ready + 25.6u}
Vrip   RIPPLE 0  0
Venv   ENV    0  0
Voff   OFFSET 0  pwl(0 2 {t2-6.3u} 2 {t2-6.299u} 0 {t3-6.3u} 0 {t3-6.299u} -2)
Vcal   CALIN  0  pwl(0 0 {t2-5.8u} 0 {t2-5.7999u} 1 {t2-5.7u} 1 {t2-5.6999u} 0
+                    {t3-5.8u} 0 {t3-5.7999u} 1 {t3-5.7u} 1 {t3-5.6999u} 0)
Vtest  TEST   0  pwl(0 0
+      {t1} 0 {t1+0.3u} {0.6*ks} {t1+3.8u} {1.3*ks} {t1+4.1u} {1.3*ks} {t1+4.3u} {0.8*ks} {t1+6.3u} {0.4*ks} {t1+6.5u} 0
+      {t2} 0 {t2+0.3u} {0.6*ks} {t2+3.8u} {1.3*ks} {t2+4.1u} {1.3*ks} {t2+4.3u} {0.8*ks} {t2+6.3u} {0.4*ks} {t2+6.5u} 0
+      {t3} 0 {t3+0.3u} {0.6*ks} {t3+3.8u} {1.3*ks} {t3+4.1u} {1.3*ks} {t3+4.3u} {0.8*ks} {t3+6.3u} {0.4*ks} {t3+6.5u} 0)

.control
save v(sd) v(xdut.blank) v(cal) v(xdut.por) v(xdut.ys) v(xdut.yr) v(yp) v(yn) v(ym) v(test) v(offset)
tran 3n 45.2u 0 uic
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
let offset = v(offset)
wrdata autozero.txt sd blank cal por ys yr yp yn ym test offset
.endc
.end
