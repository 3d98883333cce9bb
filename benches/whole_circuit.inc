* ------------------------------------------------------------------------------
* whole_circuit.inc   supply, reference, input and load of zinsd
* ------------------------------------------------------------------------------

* The including deck drives three nodes: RIPPLE (volts added to the supply),
* ENV (input envelope in volts peak-to-peak differential) and CALIN (CAL, 0
* or 1). Stimulus starts at t_ready, after the power-on window has released
* at every corner.
.param t_ready = 12u

* ngspice cuts trtol to 1 once XSPICE devices are present, which halves the
* time step on a 1 GHz input. xtrtol gives part of it back, and the looser
* reltol saves Newton iterations.
*
* A slow crossing of the trip point stopped runs with "Timestep too small"
* at ss_cold and ff_hot. 1e15 Ohm from every node to ground lets them run
* through. It adds 1 fA per volt, a few uV of hold difference in 10 ms.
*
* KLU takes about 12% less processor time than the default solver on these
* decks and gave the same power-up figures to four digits.
.options reltol=2e-4 xtrtol=3 rshunt=1e15 klu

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
