* ------------------------------------------------------------------------------
* autozero_probe.inc   offset, test current and reference squarers
* ------------------------------------------------------------------------------

* The including deck drives OFFSET (the offset into YS, 1 V per uA) and TEST
* (the test current drawn from YS, 1 V per 100 nA).
Boff   0    xdut.ys  i = 1u*v(OFFSET)
Btest  xdut.ys 0     i = 100n*v(TEST)

* TEST ramps follow S over RL, which is about 2.3 times as large at ss_cold
* as at ff_hot, so the decks scale their levels by ks (0.75 at 1.32 V, 1.35
* at 1.08 V) to keep both trips inside the slow part.
.param ks = {vdd < 1.1 ? 1.35 : (vdd > 1.3 ? 0.75 : 1)}

* ------------------------------------------------------------------------------
* Reference squarers
* ------------------------------------------------------------------------------

* Three squarers as the signal squarer, their bias resistors on the DUT's
* THP and THN in both orientations and on MID, measure the signal squarer's
* own response to the threshold: S = YM - (YP + YN)/2, which the trips must
* match. Their tails come from two bias blocks of their own.
Bbr1   VDD  IBR1  i = 2u*v(SUPR)/{vdd}
Bbr2   VDD  IBR2  i = 2u*v(SUPR)/{vdd}
XRB1   VDD  VSS   IBR1 VCMR1 TPA TPB TNA TNB NBR1 sd_bias
XRB2   VDD  VSS   IBR2 VCMR2 TMA TMB TXA TXB NBR2 sd_bias
XRFP   VDD  VSS   xdut.thp xdut.thn xdut.thp xdut.thn TPA TPB YP sd_squarer
XRFN   VDD  VSS   xdut.thn xdut.thp xdut.thn xdut.thp TNA TNB YN sd_squarer
XRFM   VDD  VSS   xdut.mid xdut.mid xdut.mid xdut.mid TMA TMB YM sd_squarer
Rtxa   VDD  TXA   100k
Rtxb   VDD  TXB   100k

* comparator gate loads
CYP    YP   VDD   0.2p
CYN    YN   VDD   0.2p
CYM    YM   VDD   0.2p
