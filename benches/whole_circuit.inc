* ------------------------------------------------------------------------------
* whole_circuit.inc   supply, reference, input and load of zinsd
* ------------------------------------------------------------------------------

* The including deck drives three nodes: RIPPLE (volts added to the supply),
* ENV (input envelope in volts peak-to-peak differential) and CALIN (CAL, 0
* or 1). Stimulus starts at t_ready, after the power-on window has released
* at every corner.
*
* The power-on reset released at 6.5 us at ss_cold and up to about 6.9 us in
* mismatch samples at tt, and the window lasts 54 clocks, about 5.2 us at
* ss_cold, so 12 us left little room; with 1 fF on every node (below) the
* autozero deck's window released at 12.02 us at ss_cold.
.param t_ready = 13u

* ngspice cuts trtol to 1 once XSPICE devices are present, which halves the
* time step on a 1 GHz input. xtrtol gives part of it back, and the looser
* reltol saves Newton iterations.
*
* A slow crossing of the trip point stopped runs with "Timestep too small"
* at ss_cold and ff_hot. 1e15 Ohm from every node to ground lets them run
* through. It adds 1 fA per volt, a few uV of hold difference in 10 ms.
*
* With the 8 uA trim tails the autozero deck stopped the same way at tt,
* once on the first test ramp's trip and once where the bench removes its
* 2 uA offset in 1 ns. 0.1 fF from every node to ground lets it run through.
* One mismatch sample of assert_mc at tt still stopped inside its window
* with 0.1 and 0.3 fF, and ran through with 1 fF, with rshunt=1e12 and with
* reltol=1e-4 (0.71, 0.68 and 0.75 dB of assert level). 1 fF is not taken:
* it slowed the window clock by 6%, and in CI (commit b4a903d) start_up at
* ff_hot read 5.03 us against 4.61 us with 0.1 fF, over its 5 us limit.
* That CI run also took 261 processor-minutes against 171 before, which was
* not split between the 1 fF and the new cells. reltol=1e-4 took 24% more
* time points.
*
* KLU takes about 12% less processor time than the default solver on these
* decks and gave the same power-up figures to four digits.
.options reltol=2e-4 xtrtol=3 rshunt=1e15 cshunt=1e-16 klu

* ------------------------------------------------------------------------------
* Supply from zero through 1 Ohm, 10 pF at the pin
* ------------------------------------------------------------------------------
Vramp  SUPR 0    pwl(0 0 1u {vdd})
Erip   SUP  SUPR RIPPLE 0 1
Rsup   SUP  VDD  1
Cpin   VDD  0    10p
Vss    VSS  0    0

* ------------------------------------------------------------------------------
* Host reference, 10 uA once the supply is up
* ------------------------------------------------------------------------------
Bref   IREF 0    i = 10u*v(SUPR)/{vdd}
Rref   IREF 0    10meg
Cref   IREF 0    0.2p

* ------------------------------------------------------------------------------
* 1 GHz differential sine from two 50 Ohm sources
* ------------------------------------------------------------------------------
Bsp    SP   0    v = 0.6 + v(ENV)/4*sin(2*pi*1e9*time)
Bsn    SN   0    v = 0.6 - v(ENV)/4*sin(2*pi*1e9*time)
Rsp    SP   INP  50
Rsn    SN   INN  50

* ------------------------------------------------------------------------------
* CAL from a CMOS gate, device under test and SD load
* ------------------------------------------------------------------------------
Bcal   CALD 0    v = v(CALIN)*v(SUPR)
Rcal   CALD CAL  1k
Ccal   CAL  0    10f
.include $ROOT/cells/zinsd.spice
XDUT   VDD VSS INP INN IREF CAL SD zinsd
Cload  SD   0    50f

* ------------------------------------------------------------------------------
* Compiled sequencer for d_cosim, copied into the run folder
* ------------------------------------------------------------------------------
.control
shell cp $ROOT/build/rtl/sd_sequencer sd_sequencer.vvp
.endc
