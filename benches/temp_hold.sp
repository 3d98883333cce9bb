ZINSD hold values after the power-on window, for the temperature cases
* ------------------------------------------------------------------------------
* temp_hold.sp   held trims relative to REF after one window
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  0

.control
save v(xdut.hap) v(xdut.han) v(xdut.hdp) v(xdut.hdn) v(xdut.ref) v(xdut.blank)
tran 3n 13.2u 0 uic
let last = length(time) - 1
let hap_rel = v(xdut.hap)[last] - v(xdut.ref)[last]
let han_rel = v(xdut.han)[last] - v(xdut.ref)[last]
let hdp_rel = v(xdut.hdp)[last] - v(xdut.ref)[last]
let hdn_rel = v(xdut.hdn)[last] - v(xdut.ref)[last]
let blank_end = v(xdut.blank)[last]
print hap_rel han_rel hdp_rel hdn_rel blank_end
.endc
.end
