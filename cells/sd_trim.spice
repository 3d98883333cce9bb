* ------------------------------------------------------------------------------
* sd_trim.spice   trim transconductors and hold reference
* ------------------------------------------------------------------------------
.subckt sd_trim VDD VSS NB IREF YS YR SDB SEL_D HAP HAN HDP HDN REF

* ------------------------------------------------------------------------------
* steering logic
* ------------------------------------------------------------------------------

* The deassert pair drives the filter nodes while SD is high, and during a
* window while sel_d is high (SD is blanked low there).
XSEN   SELB  SEL_D VSS   VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum inverters, static between edges
XSEP   SELB  SEL_D VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSTN1  STD   SELB  STX   VSS sg13_lv_nmos w=0.6u l=0.13u    ; NAND of SELB and SDB
XSTN2  STX   SDB   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u
XSTP1  STD   SELB  VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSTP2  STD   SDB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XSBN   STDB  STD   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u      ; a few fF of switch gates
XSBP   STDB  STD   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* assert pair transconductor
* ------------------------------------------------------------------------------

* A tail pair, so the trim is the hold difference over 2 RD plus 2/gm and
* the common mode of the hold pair does not reach the filter nodes. The
* tail sets 4 uA a side into YS and YR whatever the hold voltages are.
*
* The tail is the trim's range. The signal and replica squarers' minimum
* length pairs leave YS-YR from -54 to +41 mV at idle in the mismatch
* samples at tt, a sigma of about 2.4 uA into RL, and a 3 uA tail left
* every sample beyond about 1.3 sigma stuck high or deaf. 8 uA reaches
* +-7 uA, about 2.9 sigma, within 0.13 V of hold difference at tt. At
* ss_cold the hold range ends nearer 0.1 V, where the integrator's upper
* output nears the supply: one sample of 20 there, 73 mV off at idle, was
* left stuck high with the hold difference at -106 mV (make mismatch).
XTAP   DAP   HAP   SAP   VSS sg13_hv_nmos w=104u l=0.5u ng=4 ; thick oxide on the hold node, 4 uA at the VGS of the REF leg
XRAP1  SAP   TA    VSS rhigh w=2u l=6u                      ; RD, 4 kOhm, 16 mV at 4 uA as one RL at 1.5 uA
XTAN   DAN   HAN   SAN   VSS sg13_hv_nmos w=104u l=0.5u ng=4
XRAN1  SAN   TA    VSS rhigh w=2u l=6u
XTTA   TA    NB    VSS   VSS sg13_lv_nmos w=16u l=1u ng=8   ; eight NB units, 8 uA, drain near NB

* into the filter nodes while STD is low, into the dump otherwise
XKAPY  DAP   STD   YS    VDD sg13_lv_pmos w=1.2u l=0.13u    ; small, 4 uA at a few mV
XKAPV  DAP   STDB  YX    VDD sg13_lv_pmos w=1.2u l=0.13u
XKANY  DAN   STD   YR    VDD sg13_lv_pmos w=1.2u l=0.13u
XKANV  DAN   STDB  YX    VDD sg13_lv_pmos w=1.2u l=0.13u

* ------------------------------------------------------------------------------
* deassert pair transconductor
* ------------------------------------------------------------------------------

XTDP   DDP   HDP   SDP   VSS sg13_hv_nmos w=104u l=0.5u ng=4  ; as XTAP
XRDP1  SDP   TD    VSS rhigh w=2u l=6u                        ; RD, as XRAP1
XTDN   DDN   HDN   SDN   VSS sg13_hv_nmos w=104u l=0.5u ng=4
XRDN1  SDN   TD    VSS rhigh w=2u l=6u
XTTD   TD    NB    VSS   VSS sg13_lv_nmos w=16u l=1u ng=8     ; as XTTA

XKDPY  DDP   STDB  YS    VDD sg13_lv_pmos w=1.2u l=0.13u      ; as XKAPY
XKDPV  DDP   STD   YX    VDD sg13_lv_pmos w=1.2u l=0.13u
XKDNY  DDN   STDB  YR    VDD sg13_lv_pmos w=1.2u l=0.13u
XKDNV  DDN   STD   YX    VDD sg13_lv_pmos w=1.2u l=0.13u

* ------------------------------------------------------------------------------
* dump
* ------------------------------------------------------------------------------

* The idle pair's 8 uA drop across three RL units, the drop of 24 uA in RL
* that YS and YR carry. A drain that is steered into YS or YR then moves by
* millivolts only, and the SD edge puts no common-mode kick on the filter
* nodes.
XRX1   VDD   YX1   VSS rhigh w=1u l=8u                        ; RL units, three in series
XRX2   YX1   YX2   VSS rhigh w=1u l=8u
XRX3   YX2   YX    VSS rhigh w=1u l=8u

* ------------------------------------------------------------------------------
* hold reference
* ------------------------------------------------------------------------------

* One side of a pair at its nominal 1.5 uA, standing on 80 kOhm of rppd in
* place of the tail. REF then leaves the tail 0.12 V at every corner. The
* leg runs at the trim devices' current density: 1.5 uA in 39u, as 4 uA
* in 104u, so its VGS and its 16 mV of degeneration are theirs.
XREFP  REF   IREF  VDD   VDD sg13_lv_pmos w=6u l=10u ng=15   ; fifteen IREF units, 1.5 uA
XTR    REF   REF   SR    VSS sg13_hv_nmos w=39u l=0.5u       ; 3/8 of a trim device
XRR1   SR    TR    VSS rhigh w=1u l=8u                        ; RL unit, 16 mV at 1.5 uA as RD at 4 uA
XRT    TR    VSS   VSS rppd w=0.5u l=40u b=3                 ; 80 kOhm, flat over temperature
XCREF  REF   VSS   cap_cmim w=26u l=26u                      ; 1 pF
.ends
