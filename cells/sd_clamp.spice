* ------------------------------------------------------------------------------
* sd_clamp.spice   excursion clamp of YS against YR, hysteresis kick
* ------------------------------------------------------------------------------
.subckt sd_clamp VDD VSS YS YR NB IREF SDB BLANK

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* level-shift current
XMLI   LSD   IREF  VDD   VDD   sg13_lv_pmos w=0.4u l=10u         ; divider unit, 0.1 uA copy of IREF
XMLD   LSD   LSD   VSS   VSS   sg13_lv_nmos w=0.5u l=10u         ; long, so the sinks copy it closely

* cascode gates
XMVI   VC    IREF  VDD   VDD   sg13_lv_pmos w=0.4u l=10u         ; divider unit, 0.1 uA
XMVD   VC    VC    VSS   VSS   sg13_lv_nmos w=0.2u l=40u         ; strong inversion, puts QA and QG near 0.2 V
XMQ1   P1    P1    VDD   VDD   sg13_lv_pmos w=1u l=2u            ; near the density of XMUA
XMQ2   VCP   VCP   P1    VDD   sg13_lv_pmos w=1u l=0.5u          ; near the density of XMCU
XMLQ   VCP   LSD   VSS   VSS   sg13_lv_nmos w=0.5u l=10u         ; 0.1 uA

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------

* The 0.1 uA sink through XRRT and XRRX holds the amplifier's YR input 12 mV
* below YR, so the clamp trips when YS falls that far below YR. The detector
* takes the tap between them, 10 mV below YR.
XRS    YS    YSX   VSS   rppd w=0.5u l=46.5u b=4                 ; 121 kOhm, no current, matches the YR side
XRRT   YR    YRT   VSS   rppd w=0.5u l=49.5u b=3                 ; 103 kOhm
XRRX   YRT   YRX   VSS   rppd w=0.5u l=35.2u                     ; 18 kOhm, 121 kOhm with XRRT
XCFS   YS    YSX   cap_cmim w=14u l=14u                          ; 0.3 pF, keeps the input pole out of the loop
XCFR   YR    YRX   cap_cmim w=14u l=14u                          ; matches XCFS
XMLR   LRC   LSD   VSS   VSS   sg13_lv_nmos w=0.5u l=10u         ; as XMLD
XMRC   YRX   VC    LRC   VSS   sg13_lv_nmos w=0.5u l=2u          ; cascode, holds XMLR's drain near XMLD's
XMLS   LSC   LSD   VSS   VSS   sg13_lv_nmos w=0.5u l=10u         ; the same 0.1 uA from YS
XMSC   YS    VC    LSC   VSS   sg13_lv_nmos w=0.5u l=2u          ; as XMRC

* ------------------------------------------------------------------------------
* Clamp amplifier
* ------------------------------------------------------------------------------

* input pair
XMT    TAIL  NB    VSS   VSS   sg13_lv_nmos w=2u l=2u            ; about 0.8 uA, an NB unit at twice the length
XMA    DA    YRX   SA    VSS   sg13_lv_nmos w=6u l=2u            ; 12 um2, 1.1 mV threshold sigma
XMB    DB    YSX   SB    VSS   sg13_lv_nmos w=6u l=2u            ; matches XMA
XRSA   SA    TAIL  VSS   rppd w=0.5u l=37u b=2                   ; 58 kOhm, halves gm at the same tail, so G slews faster
XRSB   SB    TAIL  VSS   rppd w=0.5u l=37u b=2                   ; matches XRSA

* loads and pull-up
XMDA   DA    DA    VDD   VDD   sg13_lv_pmos w=2u l=2u            ; weak inversion, leaves the pair 0.15 V at ff_hot
XMDB   DB    DB    VDD   VDD   sg13_lv_pmos w=2u l=2u            ; matches XMDA
XMUB   G     DB    VDD   VDD   sg13_lv_pmos w=2u l=2u            ; pull-up, copy of the YS side
XMUA   PA    DA    VDD   VDD   sg13_lv_pmos w=2u l=2u            ; copy of the YR side
XMCU   NA    VCP   PA    VDD   sg13_lv_pmos w=1.5u l=0.5u        ; holds XMUA's drain one VSG below VDD, near XMUB's

* The pull-down mirror is cascoded because the lv nMOS output current rises
* by up to half over the swing of G. Both mirror devices sit at the same drain
* voltage, which holds the copy within 0.5% from G = 0.35 V to VDD. The small
* mirror keeps NA's pole well above the loop's crossover.
XMCA   NA    VC    QA    VSS   sg13_lv_nmos w=2u l=2u            ; input cascode
XMNA   QA    NA    VSS   VSS   sg13_lv_nmos w=0.3u l=4u          ; strong inversion, saturated at 0.2 V
XMNG   QG    NA    VSS   VSS   sg13_lv_nmos w=0.3u l=4u          ; matches XMNA
XMCG   G     VC    QG    VSS   sg13_lv_nmos w=2u l=2u            ; matches XMCA

* ------------------------------------------------------------------------------
* Detector and keeper
* ------------------------------------------------------------------------------

* Until the detector trips, the keeper holds G at VDD, so XMP leaks exactly as
* its dummy and XCC loads YS as a plain capacitor. A free G would follow YS
* through the amplifier's gain in the off state and multiply XCC several times
* over, which slowed YS on the burst ramp. The detector lets go of G again only
* about 5 mV lower, below any dip of the clamp's approach. XCKG drops G most of
* the way to XMP's threshold as the keeper lets go, because slewing the whole
* way from VDD took longer than a 300 ns burst at ss_cold.
XMTD   TAILD NB    VSS   VSS   sg13_lv_nmos w=2u l=2u            ; as XMT
XMAD   XD    YRT   TAILD VSS   sg13_lv_nmos w=4u l=2u            ; 8 um2, 1.4 mV sigma is enough below the clamp level
XMBD   DD    YSX   TAILD VSS   sg13_lv_nmos w=4u l=2u            ; matches XMAD
XMDD   DD    DD    VDD   VDD   sg13_lv_pmos w=3u l=1u            ; weak inversion
XMXD   XD    DD    VDD   VDD   sg13_lv_pmos w=3u l=1u            ; matches XMDD
XMSD   K     XD    VDD   VDD   sg13_lv_pmos w=6u l=1u            ; twice XMDD, trips with XD near DD
XMKD   K     NB    VSS   VSS   sg13_lv_nmos w=2u l=2u            ; as XMTD
XMHI   XH    LSD   VSS   VSS   sg13_lv_nmos w=0.3u l=10u         ; about 60 nA of hysteresis current
XMHS   XD    KK    XHS   VSS   sg13_lv_nmos w=0.3u l=1u          ; on while the clamp is engaged
XMHB   XHS   BLB   XH    VSS   sg13_lv_nmos w=0.3u l=0.13u       ; off through a window, so a window ends with the detector at its trip level
XMI1N  KB    K     VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u       ; restores K to full swing
XMI1P  KB    K     VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u       ; twice the nMOS
XMI2N  KK    KB    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u       ; as XMI1N
XMI2P  KK    KB    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u       ; as XMI1P
XMK    G     KK    VDD   VDD   sg13_lv_pmos w=2u l=0.5u          ; keeper, about 10 kOhm on, under 1 nA off at ff_hot

* off through a window
* A window can start with YS well below YR. When the loop then pulls YS up,
* the detector lets go and the keeper's step on G reached YS through XCC as
* 35 mV, which threw the coarse phase off, so the clamp stays off while BLANK
* is high.
*
* The comparator's offset, 3.44 mV sigma at tt before its loads were doubled
* and 2.29 mV after (sd_comparator), sets where YS-YR sits
* at the trip, so a part can idle with YS 3 to 5 mV below YR, inside the
* detector's hysteresis. A sample whose window started 14 mV below YR ended
* it with the detector still engaged, and the keeper's release at the end of
* BLANK kicked YS down by 2.5 mV, which set SD with no input. The hysteresis
* current therefore runs only outside a window.
XMBN   BLB   BLANK VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u       ; minimum, static through a window
XMBP   BLB   BLANK VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XMKW   G     BLB   VDD   VDD   sg13_lv_pmos w=2u l=0.5u          ; as XMK
XCKG   KB    G     cap_cmim w=11.5u l=11.5u                      ; 0.2 pF, drops G by about 0.3 V when the keeper lets go

* ------------------------------------------------------------------------------
* Clamp device
* ------------------------------------------------------------------------------

XMP    YS    G     VDD   VDD   sg13_lv_pmos w=8u l=0.5u ng=2     ; 30 uA with G at 0.44 V at ss_cold
XMPR   YR    VDD   VDD   VDD   sg13_lv_pmos w=8u l=0.5u ng=2     ; dummy of XMP
XCC    G     YS    cap_cmim w=18u l=18u                          ; 0.49 pF Miller
XCCR   VDD   YR    cap_cmim w=18u l=18u                          ; dummy of XCC

* ------------------------------------------------------------------------------
* Hysteresis kick
* ------------------------------------------------------------------------------

* KICK rises with SD and lifts YR by half as much again as the hysteresis step
* at ss_cold, so kick and step together hold the full step from 15 ns after
* the edge on, while the step itself arrives through RT, CT and the filter.
* The kick reaches YR through XRK and XCKL in about 10 ns. A sharp kick on YR
* coupled into the comparator's output the wrong way through its input pair
* and toggled SD at the assert point at ff_hot.
XMKN   KICK  SDB   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u       ; few fF of load
XMKP   KICK  SDB   VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u       ; twice the nMOS
XRK    KICK  KR    VSS   rhigh w=0.5u l=73u                      ; 200 kOhm
XCKL   KR    VSS   cap_cmim w=5.8u l=5.8u                        ; 50 fF, 10 ns with XRK
XCK    KR    YR    cap_cmim w=1.8u l=1.8u                        ; 5.2 fF
XCKS   VSS   YS    cap_cmim w=1.8u l=1.8u                        ; dummy of XCK on YS
.ends
