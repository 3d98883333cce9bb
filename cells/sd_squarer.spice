* ------------------------------------------------------------------------------
* sd_squarer.spice   unbalanced-pair squarer with RC filter
* ------------------------------------------------------------------------------
.subckt sd_squarer VDD VSS INP INN BIASP BIASN TAILA TAILB Y

* input coupling and gate bias
XCCP  INP   GP    cap_cmim w=27.5u l=27.5u                  ; 1.13 pF, at least 28 gate loads at ff_hot
XCCN  INN   GN    cap_cmim w=27.5u l=27.5u
XRBP  BIASP GP    VSS rhigh w=0.5u l=3u                     ; 8 kOhm, high-pass corner near 17 MHz
XRBN  BIASN GN    VSS rhigh w=0.5u l=3u

* pair A, big device on GP
XMA1  VDD   GP    TAILA VSS sg13_lv_nmos w=32u l=0.13u ng=8  ; K = 4, same current density as the small one
XMA2  Y     GN    TAILA VSS sg13_lv_nmos w=8u  l=0.13u ng=2  ; wide enough for moderate inversion at 10 uA

* pair B, big device on GN
XMB1  Y     GP    TAILB VSS sg13_lv_nmos w=8u  l=0.13u ng=2
XMB2  VDD   GN    TAILB VSS sg13_lv_nmos w=32u l=0.13u ng=8

* load and filter on Y
XRL   VDD   Y     VSS rhigh w=1u l=8u                       ; about 11 kOhm, 20 uA gives 0.2 V of drop
XCF   Y     VDD   cap_cmim w=36u l=36u                      ; 1.9 pF, tau near 22 ns with RL
.ends
