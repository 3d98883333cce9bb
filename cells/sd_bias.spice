* ------------------------------------------------------------------------------
* sd_bias.spice   tail mirrors and VCM generator
* ------------------------------------------------------------------------------
.subckt sd_bias VDD VSS IBIAS VCM TSA TSB TRA TRB NB

* ------------------------------------------------------------------------------
* Reference and pMOS mirror
* ------------------------------------------------------------------------------

* An L=1u nMOS unit with its drain at 0.6 V carries 18% (ss_cold) to 58%
* (ff_hot) more than at its own VGS, a halo-implant effect. Every copy of NB
* here is therefore cascoded so its drain sits at NB, and NB units in other
* blocks carry 1 uA only with their drain near NB.

* reference diode with cascode
XCD   IBIAS IBIAS NB VSS sg13_lv_nmos w=4u l=0.5u         ; copied by XMC, so MY sits at NB
XNB0  NB NB VSS VSS sg13_lv_nmos w=2u l=1u                ; NB unit, 1 uA each
XNB1  NB NB VSS VSS sg13_lv_nmos w=2u l=1u                ; as XNB0

* copy into the pMOS diode
XMC   PB IBIAS MY VSS sg13_lv_nmos w=4u l=0.5u            ; same as XCD
XMP0  MY NB VSS VSS sg13_lv_nmos w=2u l=1u                ; two NB units, 2 uA
XMP1  MY NB VSS VSS sg13_lv_nmos w=2u l=1u                ; as XMP0

* pMOS units of 1 uA
XPD0  PB PB VDD VDD sg13_lv_pmos w=4u l=2u                ; VSG 0.35 to 0.51 V, clear of VCM
XPD1  PB PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPD0
XPT0  NT PB VDD VDD sg13_lv_pmos w=4u l=2u                ; 5 uA into the tail reference
XPT1  NT PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPT0
XPT2  NT PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPT0
XPT3  NT PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPT0
XPT4  NT PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPT0
XPC0  NC PB VDD VDD sg13_lv_pmos w=4u l=2u                ; 2 uA into the cascode gate
XPC1  NC PB VDD VDD sg13_lv_pmos w=4u l=2u                ; as XPC0
XPV0  VCM PB VDD VDD sg13_lv_pmos w=4u l=2u               ; 5 uA into VCM
XPV1  VCM PB VDD VDD sg13_lv_pmos w=4u l=2u               ; as XPV0
XPV2  VCM PB VDD VDD sg13_lv_pmos w=4u l=2u               ; as XPV0
XPV3  VCM PB VDD VDD sg13_lv_pmos w=4u l=2u               ; as XPV0
XPV4  VCM PB VDD VDD sg13_lv_pmos w=4u l=2u               ; as XPV0

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------

* cascode gate
* The diode runs in strong inversion, where its VGS hardly moves with
* temperature, while the tail tops run near weak inversion. The difference
* puts the bottom drains at 74, 96 and 119 mV (ss_cold, tt, ff_hot), which
* is 3.7 UT at every corner and leaves the tail saturated at 0.15 V.
XNC   NC NC VSS VSS sg13_lv_nmos w=0.35u l=2u             ; strong inversion at 2 uA

* tail reference, one tenth of a tail
XRFT  NT NC NTX VSS sg13_lv_nmos w=1.8u l=0.35u           ; one finger of a tail top
XRFB  NTX NT VSS VSS sg13_lv_nmos w=8u l=1u               ; bottom unit, 5 uA in weak inversion

* tail TSA
XSAT  TSA NC TSAX VSS sg13_lv_nmos w=18u l=0.35u ng=10    ; 18u keeps the drain near 18 fF
XSAB  TSAX NT VSS VSS sg13_lv_nmos w=80u l=1u ng=10     ; ten bottom units as fingers, 50 uA

* tail TSB
XSBT  TSB NC TSBX VSS sg13_lv_nmos w=18u l=0.35u ng=10    ; as XSAT
XSBB  TSBX NT VSS VSS sg13_lv_nmos w=80u l=1u ng=10     ; ten bottom units as fingers, 50 uA

* tail TRA
XRAT  TRA NC TRAX VSS sg13_lv_nmos w=18u l=0.35u ng=10    ; as XSAT
XRAB  TRAX NT VSS VSS sg13_lv_nmos w=80u l=1u ng=10     ; ten bottom units as fingers, 50 uA

* tail TRB
XRBT  TRB NC TRBX VSS sg13_lv_nmos w=18u l=0.35u ng=10    ; as XSAT
XRBB  TRBX NT VSS VSS sg13_lv_nmos w=80u l=1u ng=10     ; ten bottom units as fingers, 50 uA

* ------------------------------------------------------------------------------
* VCM
* ------------------------------------------------------------------------------

* VCM is the VGS of a long nMOS diode in strong inversion standing on XVR.
* The diode has the squarer's threshold, so VCM follows the squarer's VGS
* over process. Between ss_cold and ff_hot it moves about a third as far as
* the squarer's VGS, which keeps VCM within 0.64 to 0.71 V while the
* common-source node runs from about 0.2 V (ss_cold) to 0.32 V (ff_hot).
XVD   VCM VCM VCMS VSS sg13_lv_nmos w=0.5u l=2u           ; strong inversion, flat VGS over temperature
XVR   VCMS VSS VSS rppd w=0.5u l=28.8u                    ; 15 kOhm, 75 mV
XVC   VCM VSS cap_cmim w=36.5u l=36.5u                    ; 2 pF, settles in 0.4 us

.ends sd_bias
