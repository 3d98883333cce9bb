* ------------------------------------------------------------------------------
* zinsd.spice   ZINSD signal detect, top level
* ------------------------------------------------------------------------------
.subckt zinsd VDD VSS INP INN IREF CAL SD

* threshold current and bias
XDIV   VDD IREF THP IHYS IBIAS                 sd_divider
XBIAS  VDD VSS IBIAS VCM TSA TSB TRA TRB NB    sd_bias
XTH    VDD VSS VCM THP THN MID IHYS SDB HCAL   sd_threshold

* signal and replica squarers
* The replica's coupling capacitors bridge its own bias resistors, so THP and THN
* see only gate loads and the hysteresis step reaches the gates within a few ns.
XSQS   VDD VSS INP INN BIASP BIASN TSA TSB YS  sd_squarer
XSQR   VDD VSS THP THN THP THN TRA TRB YR      sd_squarer

* comparator and output
XCMP   VDD VSS YS YR OP ON NB                  sd_comparator
XOUT   VDD VSS OP ON NB BLANK SD SDB DEC LOADP LOADN sd_output

* auto-zero at the threshold and its trim transconductors
XAZ    VDD VSS NB IREF LOADP LOADN DEC MID THP THN BIASP BIASN
+      REF HAP HAN HDP HDN MGP MGN MGP2 MGN2
+      BIAS_POS BIAS_NEG SEL_D RESET COARSE FINE SPARE sd_autozero
XTRIM  VDD VSS NB IREF YS YR SDB SEL_D HAP HAN HDP HDN REF sd_trim

* excursion clamp and hysteresis kick
XCLP   VDD VSS YS YR NB IREF SDB BLANK         sd_clamp

* window clock and power-on reset
XOSC   VDD VSS IREF RUN CLK                    sd_oscillator
XPOR   VDD VSS IREF POR                        sd_por

* ------------------------------------------------------------------------------
* auto-zero sequencer in d_cosim
* ------------------------------------------------------------------------------

* Each bridge has one threshold. An input between in_low and in_high reaches
* the Verilog as x, and 0 to x to 1 counts as two rising edges there.
ASEQIN [CLK POR CAL] [DCLK DPOR DCAL]          sequencer_in
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* Ports in the order of rtl/sd_sequencer.sv. The model is not stepped while an
* operating point is found, so its outputs stay at the shim's zeros (idle)
* there, and POR must rise after time zero to reset it. ngspice lowercases
* the model's path, so the simulation copies the compiled sequencer into its
* own folder under this name.
ASEQ   [DCLK DPOR DCAL]
+      [DRUN DBLANK DBIAS_POS DBIAS_NEG DHCAL DSEL_D DRESET DCOARSE DFINE DSPARE]
+      null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sd_sequencer.vvp"]

ASEQOUT [DRUN DBLANK DBIAS_POS DBIAS_NEG DHCAL DSEL_D DRESET DCOARSE DFINE DSPARE]
+       [RUN BLANK BIAS_POS BIAS_NEG HCAL SEL_D RESET COARSE FINE SPARE]
+       sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* estimated wire loads (plain capacitors, not kit devices)
* ------------------------------------------------------------------------------
CWCLK  CLK  VSS  5f
CWPOR  POR  VSS  5f
CWCAL  CAL  VSS  10f
CWRUN  RUN  VSS  5f
CWINP  INP  VSS  20f
CWINN  INN  VSS  20f
CWTHP  THP  VSS  5f
CWTHN  THN  VSS  5f
CWMID  MID  VSS  5f
CWTSA  TSA  VSS  5f
CWTSB  TSB  VSS  5f
CWTRA  TRA  VSS  5f
CWTRB  TRB  VSS  5f
CWYS   YS   VSS  10f
CWYR   YR   VSS  10f
CWVCM  VCM  VSS  10f
CWIHY  IHYS VSS  5f
CWOP   OP   VSS  3f
CWON   ON   VSS  3f
CWSDB  SDB  VSS  5f
CWSD   SD   VSS  10f
.ends
