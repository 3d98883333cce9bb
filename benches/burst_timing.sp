ZINSD burst timing, two 40 mVppd bursts and a 1 Vppd burst of 300 ns
* ------------------------------------------------------------------------------
* burst_timing.sp   assert and deassert times, supply current
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* stimulus: 40 mVppd twice, 200 ns apart, then 1 Vppd; 1 ns edges
Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  pwl(0 0 {t_ready+100n} 0 {t_ready+101n} 40m {t_ready+400n} 40m {t_ready+401n} 0
+                    {t_ready+600n} 0 {t_ready+601n} 40m {t_ready+900n} 40m {t_ready+901n} 0
+                    {t_ready+1500n} 0 {t_ready+1501n} 1 {t_ready+1800n} 1 {t_ready+1801n} 0
+                    {t_ready+2300n} 0)

.control
save v(sd) v(env) i(vramp) v(xdut.blank)
tran 3n 15.3u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let idd = -i(vramp)
let blank = v(xdut.blank)
wrdata burst_timing.txt sd env idd blank
.endc
.end
