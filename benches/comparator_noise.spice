* comparator noise fixture: a comparator held in its integration phase for .noise, and a free one for the integration time
* The deck provides VDD, VSS and the input common mode on node NOISE_CM.
.param cmp_noise_vcm=0.15 cmp_noise_hold=0.1
* cmp_noise_fixture = 0 leaves both comparators out, for the rest of a run
* once the noise is sized (noise_size.ctl); each is as large as the chain's
* own comparator, and idle they would still cost a third of each time step.
.param cmp_noise_fixture=1
.if (cmp_noise_fixture == 1)

* HELD COMPARATOR
* EVAL_N low keeps the tail on and the resets off. XP and XN sit on one source
* through 1 ohm each, so v(xnoise_cmp.xp, xnoise_cmp.xn) is the difference of
* the pair's drain currents in ohms. OUTP and OUTN are held at VSS, where
* they rest until XP and XN turn the latch PMOS on. The 25 ohm input
* resistors are silent because the source's noise belongs to the chain.
vnoise_eval NOISE_EVAL_N VSS 0
vnoise_inp NOISE_INP_S VSS dc {cmp_noise_vcm} ac 1
rnoise_inp NOISE_INP_S NOISE_INP 25 noisy=0
vnoise_inn NOISE_INN_S VSS dc {cmp_noise_vcm}
rnoise_inn NOISE_INN_S NOISE_INN 25 noisy=0
xnoise_cmp VDD VSS NOISE_INP NOISE_INN NOISE_EVAL_N NOISE_DEC comparator
vnoise_hold NOISE_HOLD VSS {cmp_noise_hold}
rnoise_xp xnoise_cmp.xp NOISE_HOLD 1 noisy=0
rnoise_xn xnoise_cmp.xn NOISE_HOLD 1 noisy=0
vnoise_outp xnoise_cmp.outp VSS 0
vnoise_outn xnoise_cmp.outn VSS 0

* FREE COMPARATOR
* One evaluation from 2 ns to 9 ns at the common mode on NOISE_CM with 1 mV
* across the inputs, then reset with its tail off for the rest of the run.
vfree_eval FREE_EVAL_N_S VSS pwl(0 {vdd} 2n {vdd} 2.05n 0 9n 0 9.05n {vdd})
rfree_eval FREE_EVAL_N_S FREE_EVAL_N 25
bfree_inp FREE_INP_S VSS v = v(noise_cm) + 0.5m
rfree_inp FREE_INP_S FREE_INP 25
bfree_inn FREE_INN_S VSS v = v(noise_cm) - 0.5m
rfree_inn FREE_INN_S FREE_INN 25
xfree_cmp VDD VSS FREE_INP FREE_INN FREE_EVAL_N FREE_DEC comparator
.endif
