ZINSD burst ramp with the trims held from a window at 27 C
* ------------------------------------------------------------------------------
* temp_cross.sp   assert level away from the calibration temperature
* ------------------------------------------------------------------------------
.include $ROOT/benches/whole_circuit.inc

* hap_rel, han_rel, hdp_rel and hdn_rel from temp_hold at 27 C
.include $ROOT/build/temp_hold.inc

* After this temperature's own window, bench switches pull every hold node to
* REF plus its 27 C value for 100 ns, then open. The hold capacitors return
* to REF, so the held charge is carried over as a voltage on REF.
Bhap   HAPF   0  v = v(xdut.ref) + {hap_rel}
Bhan   HANF   0  v = v(xdut.ref) + {han_rel}
Bhdp   HDPF   0  v = v(xdut.ref) + {hdp_rel}
Bhdn   HDNF   0  v = v(xdut.ref) + {hdn_rel}
Vforce FORCE  0  pwl(0 0 {t_ready} 0 {t_ready+1n} 1 {t_ready+100n} 1 {t_ready+101n} 0)
Shap   xdut.hap HAPF FORCE 0 force
Shan   xdut.han HANF FORCE 0 force
Shdp   xdut.hdp HDPF FORCE 0 force
Shdn   xdut.hdn HDNF FORCE 0 force
.model force sw(vt=0.5 vh=0.1 ron=100 roff=1e16)

* burst ramp as in the burst bench, 200 ns later
Vrip   RIPPLE 0  0
Vcal   CALIN  0  0
Venv   ENV    0  pwl(0 0 {t_ready+200n} 0 {t_ready+201n} 8m {t_ready+500n} 8m
+                    {t_ready+2500n} 40m {t_ready+4500n} 8m {t_ready+4600n} 8m)

.control
save v(sd) v(env) v(xdut.blank)
tran 3n 17.6u 0 uic
set wr_singlescale
set wr_vecnames
let sd = v(sd)
let env = v(env)
let blank = v(xdut.blank)
wrdata temp_cross.txt sd env blank
.endc
.end
