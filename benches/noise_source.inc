* ------------------------------------------------------------------------------
* noise_source.inc   seeded noise current into YS
* ------------------------------------------------------------------------------

* Gaussian samples of unit sigma, each held for 2 ns. Every run draws the
* same sequence, because signoff gives a run without mismatch seed 1, so the
* parameter noise_sequence (1, 2, 3, set with --at) starts the draws 5 us
* earlier for each step. The ramp lasts 4.4 us, so the three sequences share
* no sample, and the current stays off until t_ready.
Vnoise NOISE  0  dc 0 trrandom(2 2n {t_ready - (noise_sequence - 1)*5u} 1 0)

* Held samples have a one-sided density of 2*sigma^2*t_sample at low
* frequency, which the filter turns into sigma*sqrt(t_sample*RL/(2*C)) on YS.
* Each current gives the noise bench's rms of YS-YR (121.9, 146.0 and
* 117.7 uV) with RL of 11.0, 15.8 and 6.9 kOhm and C of 1.9, 2.1 and 1.7 pF
* at tt, ss_cold and ff_hot.
Bnoise xdut.ys 0 i = (time >= {t_ready} ? v(NOISE) : 0)*(temper > 50 ? 58.8n : temper < 0 ? 53.1n : 50.7n)
