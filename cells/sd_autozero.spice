* ------------------------------------------------------------------------------
* sd_autozero.spice   threshold auto-zero loop and hold pairs
* ------------------------------------------------------------------------------
.subckt sd_autozero VDD VSS NB IREF LOADP LOADN DEC MID THP THN BIASP BIASN
+ REF HAP HAN HDP HDN MGP MGN MGP2 MGN2 BIAS_POS BIAS_NEG SEL_D RESET COARSE FINE SPARE

* ------------------------------------------------------------------------------
* input buffers
* ------------------------------------------------------------------------------

* control bits
XBPN1  BPB   BIAS_POS VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum inverters, the bits change only between phases
XBPP1  BPB   BIAS_POS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBPN2  BP    BPB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XBPP2  BP    BPB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XBNN1  BNB   BIAS_NEG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBNP1  BNB   BIAS_NEG VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBNN2  BN    BNB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XBNP2  BN    BNB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSLN1  SLB   SEL_D VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XSLP1  SLB   SEL_D VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSLN2  SL    SLB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XSLP2  SL    SLB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XRSN1  RSB   RESET VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XRSP1  RSB   RESET VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XCRN1  CRB   COARSE VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XCRP1  CRB   COARSE VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XCRN2  CR    CRB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XCRP2  CR    CRB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFNN1  FNB   FINE  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XFNP1  FNB   FINE  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFNN2  FN    FNB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XFNP2  FN    FNB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSPN1  SPB   SPARE VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XSPP1  SPB   SPARE VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSPN2  SP    SPB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XSPP2  SP    SPB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* decision
XDCN1  DCB   DEC   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; light load on the decision
XDCP1  DCB   DEC   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XDCN2  DC    DCB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XDCP2  DC    DCB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* window decoding
* ------------------------------------------------------------------------------

* window, any of reset, coarse, fine and spare
XWN1   WIN   RSB   WX1   VSS sg13_lv_nmos w=1.2u l=0.13u     ; four in series
XWN2   WX1   CRB   WX2   VSS sg13_lv_nmos w=1.2u l=0.13u
XWN3   WX2   FNB   WX3   VSS sg13_lv_nmos w=1.2u l=0.13u
XWN4   WX3   SPB   VSS   VSS sg13_lv_nmos w=1.2u l=0.13u
XWP1   WIN   RSB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XWP2   WIN   CRB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XWP3   WIN   FNB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XWP4   WIN   SPB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XWIN   WINB  WIN   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XWIP   WINB  WIN   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* bias from MID while neither orientation is asked for
XMON1  MON   BP    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of BP and BN
XMON2  MON   BN    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMOP1  MON   BP    MOX   VDD sg13_lv_pmos w=1.2u l=0.13u
XMOP2  MOX   BN    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XMBN   MONB  MON   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMBP   MONB  MON   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* spare joined during a coarse phase
XC2N1  C2B   CR    C2X   VSS sg13_lv_nmos w=0.6u l=0.13u     ; NAND of CR and SP
XC2N2  C2X   SP    VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XC2P1  C2B   CR    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XC2P2  C2B   SP    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* pump ramp released by fine, held while the window runs
XRRN1  RNR   WINB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of WINB and FN
XRRN2  RNR   FN    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XRRP1  RNR   WINB  RRX   VDD sg13_lv_pmos w=1.2u l=0.13u
XRRP2  RRX   FN    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XRRIN  RNRB  RNR   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XRRIP  RNRB  RNR   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* break-before-make for the hold and park switches
* ------------------------------------------------------------------------------

* Each request closes its switch only after a slow copy of itself has
* followed, about 3 ns later, while a falling request opens it at once.
* A hold pair then never meets the other pair or the reference when sel_d,
* reset and the window end change on the same clock edge, and the spare
* pair joins for the average only after the pump has left the bus.

* assert pair request, window and not sel_d
XARN1  AREQ  WINB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XARN2  AREQ  SL    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XARP1  AREQ  WINB  ARX   VDD sg13_lv_pmos w=1.2u l=0.13u
XARP2  ARX   SL    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XADN1  ADS   AREQ  VSS   VSS sg13_lv_nmos w=0.3u l=2u        ; slow, about 3 ns into XCAD
XADP1  ADS   AREQ  VDD   VDD sg13_lv_pmos w=0.3u l=2u
XCAD   ADS   VSS   cap_cmim w=5u l=5u
XADN2  ADL   ADS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XADP2  ADL   ADS   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XAON1  AONB  AREQ  AOX   VSS sg13_lv_nmos w=1.2u l=0.13u     ; NAND, drives the switch gates
XAON2  AOX   ADL   VSS   VSS sg13_lv_nmos w=1.2u l=0.13u
XAOP1  AONB  AREQ  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XAOP2  AONB  ADL   VDD   VDD sg13_lv_pmos w=1.2u l=0.13u

* deassert pair request, window and sel_d
XDRN1  DREQ  WINB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XDRN2  DREQ  SLB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XDRP1  DREQ  WINB  DRX   VDD sg13_lv_pmos w=1.2u l=0.13u
XDRP2  DRX   SLB   VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XDDN1  DDS   DREQ  VSS   VSS sg13_lv_nmos w=0.3u l=2u
XDDP1  DDS   DREQ  VDD   VDD sg13_lv_pmos w=0.3u l=2u
XCDD   DDS   VSS   cap_cmim w=5u l=5u
XDDN2  DDL   DDS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XDDP2  DDL   DDS   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XDON1  DONB  DREQ  DOX   VSS sg13_lv_nmos w=1.2u l=0.13u
XDON2  DOX   DDL   VSS   VSS sg13_lv_nmos w=1.2u l=0.13u
XDOP1  DONB  DREQ  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XDOP2  DONB  DDL   VDD   VDD sg13_lv_pmos w=1.2u l=0.13u

* park at REF request, the reset
XPRN1  PREQ  RSB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; inverter of RSB
XPRP1  PREQ  RSB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XPDN1  PDS   PREQ  VSS   VSS sg13_lv_nmos w=0.3u l=2u
XPDP1  PDS   PREQ  VDD   VDD sg13_lv_pmos w=0.3u l=2u
XCPD   PDS   VSS   cap_cmim w=5u l=5u
XPDN2  PDL   PDS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XPDP2  PDL   PDS   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XPON1  PONB  PREQ  POX   VSS sg13_lv_nmos w=0.6u l=0.13u
XPON2  POX   PDL   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XPOP1  PONB  PREQ  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XPOP2  PONB  PDL   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* park at the keepers request, outside the window
XQDN1  QDS   WINB  VSS   VSS sg13_lv_nmos w=0.3u l=2u        ; as XPDN1
XQDP1  QDS   WINB  VDD   VDD sg13_lv_pmos w=0.3u l=2u
XCQD   QDS   VSS   cap_cmim w=5u l=5u
XQDN2  QDL   QDS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XQDP2  QDL   QDS   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XQON1  QONB  WINB  QOX   VSS sg13_lv_nmos w=0.6u l=0.13u
XQON2  QOX   QDL   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XQOP1  QONB  WINB  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XQOP2  QONB  QDL   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* spare join, so the fine switch opens before the average starts
XSDN1  SDS   SP    VSS   VSS sg13_lv_nmos w=0.3u l=2u
XSDP1  SDS   SP    VDD   VDD sg13_lv_pmos w=0.3u l=2u
XCSD   SDS   VSS   cap_cmim w=5u l=5u
XSDN2  SDL   SDS   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XSDP2  SDL   SDS   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSON1  SONB  SP    SOX   VSS sg13_lv_nmos w=0.6u l=0.13u
XSON2  SOX   SDL   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XSOP1  SONB  SP    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSOP2  SONB  SDL   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* signal squarer bias orientation
* ------------------------------------------------------------------------------

XMMPN  MID   MON   BIASP VSS sg13_lv_nmos w=0.5u l=0.13u     ; small, MID carries only gate leakage
XMMPP  MID   MONB  BIASP VDD sg13_lv_pmos w=1u   l=0.13u
XMMNN  MID   MON   BIASN VSS sg13_lv_nmos w=0.5u l=0.13u
XMMNP  MID   MONB  BIASN VDD sg13_lv_pmos w=1u   l=0.13u
XPPPN  THP   BP    BIASP VSS sg13_lv_nmos w=0.5u l=0.13u     ; positive, THP on the GP side
XPPPP  THP   BPB   BIASP VDD sg13_lv_pmos w=1u   l=0.13u
XPNNN  THN   BP    BIASN VSS sg13_lv_nmos w=0.5u l=0.13u
XPNNP  THN   BPB   BIASN VDD sg13_lv_pmos w=1u   l=0.13u
XNPPN  THN   BN    BIASP VSS sg13_lv_nmos w=0.5u l=0.13u     ; negative, THN on the GP side
XNPPP  THN   BNB   BIASP VDD sg13_lv_pmos w=1u   l=0.13u
XNNNN  THP   BN    BIASN VSS sg13_lv_nmos w=0.5u l=0.13u
XNNNP  THP   BNB   BIASN VDD sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* hold pairs and their switches
* ------------------------------------------------------------------------------

* The hold capacitors return to REF. A floating hold node then starts at REF
* after power-up with no charge to remove, a reset only has to short each
* capacitor, and REF noise and ripple reach both sides alike.
*
* The hold, spare and bus switches are hv pMOS with the n-well on the bus
* side. Outside a window the bus follows the hold nodes (bus keepers below),
* so a hold node sees a junction within a few mV of zero bias and a channel
* whose gate is about VDD-REF past its source. No body effect is left either, which keeps the
* switch on down to 0.46 V at ff_hot and 0.72 V at ss_cold, the low end of
* the trim range, where an hv nMOS or a VDD-well pMOS is off.
*
* The switches are small and carry no dummies. Their channel charge is
* common mode, which the trim pair rejects, while the junction to the bus
* well passes a fixed share of every later bus swing to the hold node, and
* a dummy's channel would triple it.

* assert pair
XCHAP  HAP   REF   cap_cmim w=52u l=52u                      ; 4 pF, 45 uV rms of kT/C in the difference, about 0.05 S at tt
XCHAN  HAN   REF   cap_cmim w=52u l=52u
XSAP   HAP   AONB  BUSP  BUSP sg13_hv_pmos w=8u l=0.4u       ; 0.06% of a bus swing reaches the hold node, 35 ns of averaging at tt
XSAN   HAN   AONB  BUSN  BUSN sg13_hv_pmos w=8u l=0.4u

* deassert pair
XCHDP  HDP   REF   cap_cmim w=52u l=52u                       ; as XCHAP
XCHDN  HDN   REF   cap_cmim w=52u l=52u
XSDP   HDP   DONB  BUSP  BUSP sg13_hv_pmos w=8u l=0.4u        ; as XSAP
XSDN   HDN   DONB  BUSN  BUSN sg13_hv_pmos w=8u l=0.4u

* spare pair
XCSPP  SPP   REF   cap_cmim w=52u l=52u                       ; as XCHAP
XCSPN  SPN   REF   cap_cmim w=52u l=52u
XSSP   SPP   SONB  BUSP  BUSP sg13_hv_pmos w=8u l=0.4u        ; as XSAP
XSSN   SPN   SONB  BUSN  BUSN sg13_hv_pmos w=8u l=0.4u

* spare load
* In the second half the selected pair carries the bus and its trim pair's
* gates while the spare pair holds the first half, so the average leaned
* toward the second. A copy of the trim pair, biased only during a window,
* gives the spare pair the same gate load at every corner.
*
* The average itself is charge shared through two switches. With 4u
* switches and one clock it ended 11% of the way short at 2 pF and 27% at
* 4 pF, so the spare phase lasts three clocks and the switches are 8u,
* which leaves well under 0.1% (mismatch samples at tt, read node by node).
XGSP   VDD   SPP   GSP   VSS sg13_hv_nmos w=104u l=0.5u ng=4 ; as the trim devices
XGSN   VDD   SPN   GSN   VSS sg13_hv_nmos w=104u l=0.5u ng=4
XRGP1  GSP   GT    VSS rhigh w=2u l=6u                        ; RD, as the trim legs
XRGN1  GSN   GT    VSS rhigh w=2u l=6u
XGT    GT    NB    GTE   VSS sg13_lv_nmos w=16u l=1u ng=8    ; eight NB units, as the trim tail
XGTE   GTE   WIN   VSS   VSS sg13_lv_nmos w=5u l=0.13u        ; wide, a few mV at 8 uA

* bus park at REF for the reset
XPKP   BUSP  PONB  REF   REF  sg13_hv_pmos w=4u  l=0.4u      ; small, every bus junction weighs the average
XPKN   BUSN  PONB  REF   REF  sg13_hv_pmos w=4u  l=0.4u       ; as XPKP

* bus keepers outside a window
* An off hold switch leaks through its junction to the bus well, 2 to 4.5 pA
* per volt at 100 C, toward whatever the bus holds. With the bus parked at
* REF the held difference itself drove the leak, and the trims moved by more
* than 0.37 S in 10 ms at ff_hot. Outside a window each bus now follows the
* mean of its side's two hold nodes, so only half the difference between
* the assert and deassert trims and the keepers' offsets, about 2 mV sigma
* by their area (not run under mismatch), drive the leak. Each keeper is a follower of 1 uA with thick-oxide inputs.
XKPP   BUSP  QONB  KP    KP   sg13_hv_pmos w=4u  l=0.4u       ; as XPKP
XKPN   BUSN  QONB  KN    KN   sg13_hv_pmos w=4u  l=0.4u
XKTP   KTP   NB    VSS   VSS sg13_lv_nmos w=2u l=1u          ; NB unit, 1 uA
XKAP   KXP   HAP   KTP   VSS sg13_hv_nmos w=10u l=2u         ; 20 um2, 1.6 mV sigma
XKDP   KXP   HDP   KTP   VSS sg13_hv_nmos w=10u l=2u         ; as XKAP, so KP follows the mean
XKFP   KP    KP    KTP   VSS sg13_hv_nmos w=20u l=2u         ; feedback, both inputs' width
XKLP   KXP   KXP   VDD   VDD sg13_lv_pmos w=4u l=4u          ; mirror, 16 um2
XKMP   KP    KXP   VDD   VDD sg13_lv_pmos w=4u l=4u
XKTN   KTN   NB    VSS   VSS sg13_lv_nmos w=2u l=1u          ; as the P side
XKAN   KXN   HAN   KTN   VSS sg13_hv_nmos w=10u l=2u
XKDN   KXN   HDN   KTN   VSS sg13_hv_nmos w=10u l=2u
XKFN   KN    KN    KTN   VSS sg13_hv_nmos w=20u l=2u
XKLN   KXN   KXN   VDD   VDD sg13_lv_pmos w=4u l=4u
XKMN   KN    KXN   VDD   VDD sg13_lv_pmos w=4u l=4u

* coarse and fine outputs onto the bus
XCSP   BUSP  CRB   OUTP  BUSP sg13_hv_pmos w=4u  l=0.4u      ; 1 uA at under 25 mV over the trim range
XCSN   BUSN  CRB   OUTN  BUSN sg13_hv_pmos w=4u  l=0.4u       ; as XCSP
XC2SP  BUSP  C2B   OUT2P BUSP sg13_hv_pmos w=4u l=0.4u        ; as XCSP
XC2SN  BUSN  C2B   OUT2N BUSN sg13_hv_pmos w=4u l=0.4u
XFSP   BUSP  FNB   PUP   PUP  sg13_hv_pmos w=2u  l=0.4u       ; at most 0.5 uA, small bus junction
XFSN   BUSN  FNB   PUN   PUN  sg13_hv_pmos w=2u  l=0.4u

* source parks at REF while their switches are open and no memory learns
XOPN1  OPK   CR    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of CR and LR
XOPN2  OPK   LR    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XOPP1  OPK   CR    OPX   VDD sg13_lv_pmos w=1.2u l=0.13u
XOPP2  OPX   LR    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XOPIN  OPKB  OPK   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XOPIP  OPKB  OPK   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XOKPN  OUTP  OPK   REF   VSS sg13_lv_nmos w=0.5u l=0.13u      ; parks carry only copy errors
XOKPP  OUTP  OPKB  REF   VDD sg13_lv_pmos w=1u   l=0.13u
XOKNN  OUTN  OPK   REF   VSS sg13_lv_nmos w=0.5u l=0.13u
XOKNP  OUTN  OPKB  REF   VDD sg13_lv_pmos w=1u   l=0.13u
XO2PN  OUT2P K2B   REF   VSS sg13_lv_nmos w=0.5u l=0.13u
XO2PP  OUT2P K2    REF   VDD sg13_lv_pmos w=1u   l=0.13u
XO2NN  OUT2N K2B   REF   VSS sg13_lv_nmos w=0.5u l=0.13u
XO2NP  OUT2N K2    REF   VDD sg13_lv_pmos w=1u   l=0.13u
XK2IN  K2B   K2    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XK2IP  K2B   K2    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XUKPN  PUP   FNB   REF   VSS sg13_lv_nmos w=0.5u l=0.13u
XUKPP  PUP   FN    REF   VDD sg13_lv_pmos w=1u   l=0.13u
XUKNN  PUN   FNB   REF   VSS sg13_lv_nmos w=0.5u l=0.13u
XUKNP  PUN   FN    REF   VDD sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* coarse integrator
* ------------------------------------------------------------------------------

* Twenty-six RL units between the sources keep the coarse loop's phase
* margin above 60 degrees at ss_cold (autozero_loop bench), the tightest
* corner: the comparator gains most and the trim pair least there. The 8 uA
* trim tails with 4 pF hold pairs raised the loop gain by a third, which
* took 17 units to 57 degrees, and 23 units gave 62.3 degrees at 1.2 MHz,
* then 60.7 degrees once the comparator's loads were doubled.
XENT   TEN   WIN   VSS   VSS sg13_lv_nmos w=2u l=0.13u       ; off outside a window
XTA    SA    NB    TEN   VSS sg13_lv_nmos w=1u l=1u          ; half an NB unit, about 0.5 uA
XTB    SB    NB    TEN   VSS sg13_lv_nmos w=1u l=1u           ; as XTA
XM1    D1    GI    SA    VSS sg13_lv_nmos w=4u l=1u          ; weak inversion, light load on LOADP
XM2    D2    LOADN SB    VSS sg13_lv_nmos w=4u l=1u           ; as XM1
XRD1   SA    RD1   VSS rhigh w=1u l=8u                       ; RL units
XRD2   RD1   RD2   VSS rhigh w=1u l=8u
XRD3   RD2   RD3   VSS rhigh w=1u l=8u
XRD4   RD3   RD4   VSS rhigh w=1u l=8u
XRD5   RD4   RD5   VSS rhigh w=1u l=8u
XRD6   RD5   RD6   VSS rhigh w=1u l=8u
XRD7   RD6   RD7   VSS rhigh w=1u l=8u
XRD8   RD7   RD8   VSS rhigh w=1u l=8u
XRD9   RD8   RD9   VSS rhigh w=1u l=8u
XRD10  RD9   RD10  VSS rhigh w=1u l=8u
XRD11  RD10  RD11  VSS rhigh w=1u l=8u
XRD12  RD11  RD12  VSS rhigh w=1u l=8u
XRD13  RD12  RD13  VSS rhigh w=1u l=8u
XRD14  RD13  RD14  VSS rhigh w=1u l=8u
XRD15  RD14  RD15  VSS rhigh w=1u l=8u
XRD16  RD15  RD16  VSS rhigh w=1u l=8u
XRD17  RD16  RD17  VSS rhigh w=1u l=8u
XRD18  RD17  RD18  VSS rhigh w=1u l=8u
XRD19  RD18  RD19  VSS rhigh w=1u l=8u
XRD20  RD19  RD20  VSS rhigh w=1u l=8u
XRD21  RD20  RD21  VSS rhigh w=1u l=8u
XRD22  RD21  RD22  VSS rhigh w=1u l=8u
XRD23  RD22  RD23  VSS rhigh w=1u l=8u
XRD24  RD23  RD24  VSS rhigh w=1u l=8u
XRD25  RD24  RD25  VSS rhigh w=1u l=8u
XRD26  RD25  SB    VSS rhigh w=1u l=8u

* input, LOADP or LOADN while clearing
XZ0N1  AZ0   RSB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of RSB and SL, the assert reset
XZ0N2  AZ0   SL    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XZ0P1  AZ0   RSB   ZX    VDD sg13_lv_pmos w=1.2u l=0.13u
XZ0P2  ZX    SL    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XZ0IN  AZ0B  AZ0   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XZ0IP  AZ0B  AZ0   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XGIN   LOADP AZ0B  GI    VSS sg13_lv_nmos w=0.5u l=0.13u      ; gate load only
XGIP   LOADP AZ0   GI    VDD sg13_lv_pmos w=1u   l=0.13u
XGZN   LOADN AZ0   GI    VSS sg13_lv_nmos w=0.5u l=0.13u
XGZP   LOADN AZ0B  GI    VDD sg13_lv_pmos w=1u   l=0.13u

* loads and copies
XL1    D1    D1    VDD   VDD sg13_lv_pmos w=4u l=2u          ; weak inversion, saturated to 0.15 V of drop at ss_cold
XL2    D2    D2    VDD   VDD sg13_lv_pmos w=4u l=2u           ; as XL1
XP1A   OUTP  D1    VDD   VDD sg13_lv_pmos w=4u l=2u           ; one copy of the load
XP2A   OUTN  D2    VDD   VDD sg13_lv_pmos w=4u l=2u
XP1C   OUT2P D1    P2E   VDD sg13_lv_pmos w=4u l=2u          ; second output, only with the spare pair
XP2C   OUT2N D2    P2E   VDD sg13_lv_pmos w=4u l=2u
XP2E   P2E   K2B   VDD   VDD sg13_lv_pmos w=2u l=0.13u        ; wide, a few mV at 1 uA

* off outside a window
* Mirror gates are pulled to their rails, so no copy decays into REF for
* microseconds after the tails open. Coming back from VDD takes D1 and D2
* about 180 ns, and the memories learn in the reset only after that, so the
* reset lasts three clocks. With one clock the memories kept about half
* their current, and the 1.2 uA left over lifted the bus, REF and the hold
* pairs by up to 0.2 V during the first coarse phase.
XOF1   D1    WIN   VDD   VDD sg13_lv_pmos w=0.3u l=0.13u      ; minimum, off in a window
XOF2   D2    WIN   VDD   VDD sg13_lv_pmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* output current memories
* ------------------------------------------------------------------------------

* Every output sinks into a degenerated hv nMOS. While the assert reset
* clears the input, and during every fine phase, each sink is
* diode-connected and takes exactly its copy's current. Its gate then keeps
* that current, so the next coarse phase nulls where the last fine phase
* left the path: at the decision's trip point. This cancels the offset of
* the single-ended conversion and drivers (0.4 S sigma at tt, too far for
* any fine phase to travel in a few clocks), the copies' own mismatch and
* the common-mode error of the outputs, and no common-mode loop is needed.

* learn while clearing or fine, the second pair also with the spare
XLRN1  LRB   AZ0   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of AZ0 and FN
XLRN2  LRB   FN    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XLRP1  LRB   AZ0   LRX   VDD sg13_lv_pmos w=1.2u l=0.13u
XLRP2  LRX   FN    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XLRIN  LR    LRB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XLRIP  LR    LRB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XL2N1  L2B   LR    L2X   VSS sg13_lv_nmos w=0.6u l=0.13u     ; NAND of LR and SP
XL2N2  L2X   SP    VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XL2P1  L2B   LR    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XL2P2  L2B   SP    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XK2N1  K2    C2B   K2X   VSS sg13_lv_nmos w=0.6u l=0.13u     ; second pair on, coarse or learning with the spare
XK2N2  K2X   L2B   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XK2P1  K2    C2B   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XK2P2  K2    L2B   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* memories
* The memory gates are pins only so that the loop-gain testbench can hold
* them at DC; nothing else connects to them.
* Each memory is the REF replica at a third of its current, so its diode
* voltage is REF, the bus level. An output then hardly moves between
* learning and use, and a diode 0.3 V below the bus had forward-biased the
* bus-side junctions of the coarse switches. A memory holds only for a
* window, so its switch may be thin oxide: a few pA for 5 us is under 1 nA
* of memory error.
XMEP   OUTP  MGP   MSP   VSS sg13_hv_nmos w=13u l=0.5u       ; a third of a trim device, thick oxide on the stored gate
XRMP   MSP   MTP   VSS rhigh w=1u l=24u                      ; 3 RL
XTMP   MTP   MSC   VSS rppd w=0.5u l=116u b=3                ; 240 kOhm, diode voltage at REF
XCMP   MGP   VSS   cap_cmim w=10u l=10u                      ; 0.15 pF, settles in 55 ns when learning
XWMPN  OUTP  MW    MGP   VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum, little charge on 0.15 pF
XWMPP  OUTP  MWB   MGP   VDD sg13_lv_pmos w=0.6u l=0.13u
XMEN   OUTN  MGN   MSN   VSS sg13_hv_nmos w=13u l=0.5u
XRMN   MSN   MTN   VSS rhigh w=1u l=24u
XTMN   MTN   MSC   VSS rppd w=0.5u l=116u b=3
XCMN   MGN   VSS   cap_cmim w=10u l=10u
XWMNN  OUTN  MW    MGN   VSS sg13_lv_nmos w=0.3u l=0.13u
XWMNP  OUTN  MWB   MGN   VDD sg13_lv_pmos w=0.6u l=0.13u
XMEP2  OUT2P MGP2  MSP2  VSS sg13_hv_nmos w=13u l=0.5u
XRMP2  MSP2  MTP2  VSS rhigh w=1u l=24u
XTMP2  MTP2  MSC2  VSS rppd w=0.5u l=116u b=3
XCMP2  MGP2  VSS   cap_cmim w=10u l=10u
XWP2N  OUT2P M2W   MGP2  VSS sg13_lv_nmos w=0.3u l=0.13u
XWP2P  OUT2P M2WB  MGP2  VDD sg13_lv_pmos w=0.6u l=0.13u
XMEN2  OUT2N MGN2  MSN2  VSS sg13_hv_nmos w=13u l=0.5u
XRMN2  MSN2  MTN2  VSS rhigh w=1u l=24u
XTMN2  MTN2  MSC2  VSS rppd w=0.5u l=116u b=3
XCMN2  MGN2  VSS   cap_cmim w=10u l=10u
XWN2N  OUT2N M2W   MGN2  VSS sg13_lv_nmos w=0.3u l=0.13u
XWN2P  OUT2N M2WB  MGN2  VDD sg13_lv_pmos w=0.6u l=0.13u
XL2IN  L2    L2B   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XL2IP  L2    L2B   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* diode-connected outside a window too
* The outputs are then parked at REF and the memories' sources are open, so
* every memory starts a window near its diode voltage without loading REF.
XMSC   MSC   WIN   VSS   VSS sg13_lv_nmos w=2u l=0.13u        ; wide, a few mV at 1 uA
XMSC2  MSC2  K2    VSS   VSS sg13_lv_nmos w=2u l=0.13u       ; second pair's memories only while it runs
XMWN1  MWB   LR    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of LR and WINB
XMWN2  MWB   WINB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMWP1  MWB   LR    MWX   VDD sg13_lv_pmos w=1.2u l=0.13u
XMWP2  MWX   WINB  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XMWIN  MW    MWB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMWIP  MW    MWB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XM2N1  M2WB  L2    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of L2 and WINB
XM2N2  M2WB  WINB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XM2P1  M2WB  L2    M2X   VDD sg13_lv_pmos w=1.2u l=0.13u
XM2P2  M2X   WINB  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u
XM2IN  M2W   M2WB  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XM2IP  M2W   M2WB  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* fine charge pump
* ------------------------------------------------------------------------------

* The pump sinks a current from one side of the bus, down on the YS side
* while the path detects. Its strong set decays by e every 150 ns at tt,
* because its gate ramps down linearly in weak inversion, so large early
* steps travel far and the fixed weak set sets the final dither.
*
* A decaying bang-bang loop stalls short of its null when the decay is
* faster than about 3.6 loop delays, which are 27, 33 and 22 ns (tt, ss_cold,
* ff_hot), mostly RL*CF. The ramp current is therefore 60% VDD-VGS over
* rhigh and 40% a copy of IREF, which keeps the decay between 3.7 and 4.6
* loop delays at every corner.
*
* The pump only sinks, so each decision also moves the common mode by a
* few mV a phase. The trim pair ignores it and the next coarse phase
* restores it.

* bias, 0.4 uA diode
XIB1   VN0   IREF  VDD   VDD sg13_lv_pmos w=1.6u l=10u ng=4  ; four IREF units
XND    VN0   VN0   VSS   VSS sg13_lv_nmos w=2u l=2u           ; the strong set copies it

* ramp current, window only
XRFR   VDD   RFT   VSS rhigh w=0.5u l=84u b=3                ; 1 MOhm, 0.85 uA at tt
XRFD   RFT   RFT   RFE   VSS sg13_lv_nmos w=2u l=1u           ; diode for the ramp copy
XRFE   RFE   WIN   VSS   VSS sg13_lv_nmos w=2u l=0.13u        ; window only

* ramp node, held at VN0 until fine rises
XCRN   RN    VSS   cap_cmim w=14u l=14u                      ; 0.3 pF
XRNTN  VN0   RNR   RN    VSS sg13_lv_nmos w=0.5u l=0.13u      ; recharges RN within 0.2 us
XRNTP  VN0   RNRB  RN    VDD sg13_lv_pmos w=1u   l=0.13u
XRNOF  RN    WINB  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u     ; pump off outside a window
XNR    RN    RFT   NRE   VSS sg13_lv_nmos w=0.25u l=2.7u     ; 40 nA at tt
XNRC   RN    VN0   NRE   VSS sg13_lv_nmos w=0.35u l=10.7u    ; 26 nA from the IREF diode
XNRE   NRE   FN    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u

* pump devices
* The first fine phase of each threshold travels the conversion offset, so
* it runs a strong set that starts at 240 nA a side and decays. Every fine
* phase also runs a fixed weak set of about 4 nA a side, doubled while the
* spare pair is joined, which is what is left at the end: a dither of a few
* hundredths of S. The memories put every later coarse phase near the trip
* point, but after +-2 uA at ss_cold a second half starts 0.2 to 0.4 S
* away, more than the weak set travels in five clocks. The decision switches
* sit in the sources. A drain switch on PUP or PUN put 0.25 fC on the bus at
* every decision, which kept a limit cycle of 0.03 S going at ff_hot.
XIB2   VNS   IREF  VDD   VDD sg13_lv_pmos w=0.4u l=10u       ; one IREF unit
XNDS   VNS   VNS   VSS   VSS sg13_lv_nmos w=4u l=4u           ; 0.1 uA, the weak set is a 1/27 copy
XNPA   PUP   VNS   SA1   VSS sg13_lv_nmos w=0.15u l=4u       ; weak set, 4 nA
XSA1   SA1   FN    SA2   VSS sg13_lv_nmos w=1u l=0.13u        ; source switches, wide for a few mV
XSA2   SA2   DC    VSS   VSS sg13_lv_nmos w=1u l=0.13u
XNPB   PUN   VNS   SB1   VSS sg13_lv_nmos w=0.15u l=4u
XSB1   SB1   FN    SB2   VSS sg13_lv_nmos w=1u l=0.13u
XSB2   SB2   DCB   VSS   VSS sg13_lv_nmos w=1u l=0.13u
XNPA2  PUP   VNS   SA3   VSS sg13_lv_nmos w=0.15u l=4u
XSA3   SA3   FS    SA4   VSS sg13_lv_nmos w=1u l=0.13u
XSA4   SA4   DC    VSS   VSS sg13_lv_nmos w=1u l=0.13u
XNPB2  PUN   VNS   SB3   VSS sg13_lv_nmos w=0.15u l=4u
XSB3   SB3   FS    SB4   VSS sg13_lv_nmos w=1u l=0.13u
XSB4   SB4   DCB   VSS   VSS sg13_lv_nmos w=1u l=0.13u
XNPAF  PUP   RN    SA5   VSS sg13_lv_nmos w=1.2u l=2u        ; strong set, 240 nA at the start
XSA5   SA5   FF    SA6   VSS sg13_lv_nmos w=1u l=0.13u
XSA6   SA6   DC    VSS   VSS sg13_lv_nmos w=1u l=0.13u
XNPBF  PUN   RN    SB5   VSS sg13_lv_nmos w=1.2u l=2u
XSB5   SB5   FF    SB6   VSS sg13_lv_nmos w=1u l=0.13u
XSB6   SB6   DCB   VSS   VSS sg13_lv_nmos w=1u l=0.13u

* fine with the spare pair joined
XFSN1  FSB   FN    FSX   VSS sg13_lv_nmos w=0.6u l=0.13u     ; NAND of FN and SP
XFSN2  FSX   SP    VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XFSP1  FSB   FN    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFSP2  FSB   SP    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFSIN  FS    FSB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XFSIP  FS    FSB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* first fine phase of each threshold, positive orientation
XFFN1  FFB   FN    FFX   VSS sg13_lv_nmos w=0.6u l=0.13u     ; NAND of FN and BP
XFFN2  FFX   BP    VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XFFP1  FFB   FN    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFFP2  FFB   BP    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XFFIN  FF    FFB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XFFIP  FF    FFB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
