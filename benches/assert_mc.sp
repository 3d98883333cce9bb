ZINSD assert and deassert levels of one mismatch sample, ramp at 16 mV/us
* ------------------------------------------------------------------------------
* assert_mc.sp   assert level, deassert level, hysteresis under mismatch
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* stimulus: after the window, 12 mVppd rising at 16 mV/us until SD first
* rises, then falling at the same rate until SD falls. LAT latches the first
* rise, and SLEW integrates the ramp. START puts a breakpoint at the onset,
* because a smooth onset let the 3 ns steps fall on one phase of the 1 GHz
* sine, and the run went on at 3 ns with the carrier unseen.
Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Blat   0      LAT   i = (time > {t_ready} && v(sd) > 0.5*v(supr) && v(lat) < 1) ? 1m : 0
Clat   LAT    0     1p
Rlat   LAT    0     1e12
Bslew  0      SLEW  i = time > {t_ready} ? (v(lat) < 0.5 ? 16n : -16n) : 0
Cslew  SLEW   0     1p
Rslew  SLEW   0     1e12
Vstart START  0     pwl(0 0 {t_ready} 0 {t_ready+1n} 1)
Benv   ENV    0     v = v(start)*max(0, 12m + v(slew))

* stop conditions: SD up after t_ready or the ramp top (40 mVppd) reached,
* then SD down
Brise  RISE   0  v = (time > {t_ready} && v(sd) > 0.5*v(supr)) || time > {t_ready+1751n} ? 1 : 0
Bfall  FALL   0  v = v(sd) < 0.5*v(supr) ? 1 : 0

.control
save v(sd) v(env) v(xdut.blank) v(supr) v(rise) v(fall)
stop when v(rise) > 0.5
tran 3n 17.401u 0 uic

* SD high: run on until it falls or the record ends; SD low at the top: deaf
let last = length(time) - 1
if v(sd)[last] > 0.5*v(supr)[last]
  delete all
  stop when v(fall) > 0.5
  resume
end

set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let blank = v(xdut.blank)
wrdata assert_mc.txt sd env blank
.endc
.end
