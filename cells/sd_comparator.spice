* ------------------------------------------------------------------------------
* sd_comparator.spice   input pair with cross-coupled pMOS load
* ------------------------------------------------------------------------------
.subckt sd_comparator VDD VSS YS YR OP ON NB

* tail, 20 uA
XMT    tail NB VSS VSS            sg13_lv_nmos  w=40u l=1u ng=20        ; 20 NB units as fingers, 20 uA

* input pair
XM1S    OP YS tail VSS             sg13_lv_nmos  w=8u l=4u              ; VGS near 0.33 V at ff_hot keeps the pair saturated, 32 um2 for matching
XM1R    ON YR tail VSS             sg13_lv_nmos  w=8u l=4u              ; matches XM1S

* diode loads
XMDP   OP OP VDD VDD              sg13_lv_pmos  w=15u l=0.6u ng=5      ; five diode units, wide for a low VSG, 0.6u for matching
XMDN   ON ON VDD VDD              sg13_lv_pmos  w=15u l=0.6u ng=5      ; five diode units, wide for a low VSG, 0.6u for matching

* The loads set the comparator's offset: at L=0.3u it was 3.44 mV sigma at tt
* (20 seeds of the comparator and output stage, DC sweep outside the
* project), 3.1 mV of it from the loads. Twice the length and width gives
* 2.29 mV for 8 ns more delay at ss_cold; three times gave 1.96 mV, the
* input pair and the output stage being the rest. The offset moves where
* YS-YR sits at the trip, which the auto-zero takes up but the clamp, set
* against YR, does not.
* cross-coupled loads
* Four cross units against five diode units hold the loop gain at 0.8, which
* gains five times over a plain diode load and stays clear of latching.
XMXP   OP ON VDD VDD              sg13_lv_pmos  w=12u l=0.6u ng=4        ; four cross units of the diode unit
XMXN   ON OP VDD VDD              sg13_lv_pmos  w=12u l=0.6u ng=4        ; four cross units of the diode unit
.ends
