* ------------------------------------------------------------------------------
* sd_comparator.spice   input pair with cross-coupled pMOS load
* ------------------------------------------------------------------------------
.subckt sd_comparator VDD VSS YS YR OP ON NB

* tail, 20 uA
XMT1    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT2    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT3    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT4    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT5    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT6    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT7    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT8    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT9    tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT10   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT11   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT12   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT13   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT14   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT15   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT16   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT17   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT18   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT19   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA
XMT20   tail NB VSS VSS            sg13_lv_nmos  w=2u l=1u              ; bias unit, 1 uA

* input pair
XM1S    OP YS tail VSS             sg13_lv_nmos  w=4u l=2u              ; VGS near 0.33 V at ff_hot keeps the pair saturated
XM1R    ON YR tail VSS             sg13_lv_nmos  w=4u l=2u              ; matches XM1S

* diode loads
XMDP1   OP OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDP2   OP OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDP3   OP OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDP4   OP OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDP5   OP OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDN1   ON ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDN2   ON ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDN3   ON ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDN4   ON ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG
XMDN5   ON ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; short and wide for a low VSG

* cross-coupled loads
* Four cross units against five diode units hold the loop gain at 0.8, which
* gains five times over a plain diode load and stays clear of latching.
XMXP1   OP ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXP2   OP ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXP3   OP ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXP4   OP ON VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXN1   ON OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXN2   ON OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXN3   ON OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
XMXN4   ON OP VDD VDD              sg13_lv_pmos  w=1.5u l=0.3u          ; same unit as the diodes
.ends
