Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked cases by hand and simulated nothing.
A second reading of the plan and the specification added two cases. The
tables keep each failing case, its severity, what we changed and the run that
covers it now. Runs are ``signoff run signoff/proberail.toml`` unless a table
says otherwise, and all figures there come from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Trim LSB at ff_hot. The step is (Iu/I1)(I1/gm1), and I1/gm1 of M1 grows
       about 1.45 times from tt to ff_hot under the constant-gm bias, so a
       1.15 mV step at tt would reach 1.6 mV.
     - blocks trim_lsb
     - The unit current is sized at ff_hot (0.85 um by 0.5 um). The step is
       0.86 mV at tt, 1.06 mV at ff_hot and 0.68 mV at ss_cold. The span is
       reported, not held to 40 mV.
     - bench trim at every corner (row trim_lsb); ``make crossings`` at the
       sf, fs and crossed passive corners, 1.02 mV at worst
   * - 2
     - Rounded mean of two floor searches lies between one LSB below and half
       an LSB above the null, which with DNL can exceed 1.5 mV.
     - blocks offset_calibrated
     - The residual budget carries a whole LSB plus DNL, search asymmetry
       and a noise term (second review, case 2). The code stays the rounded
       mean of six-bit searches.
     - bench offset, 10 samples at each corner (row offset_calibrated). The
       logic bench cases with both thresholds just under a code are part of
       the logic bench, which is not built yet.
   * - 3
     - A NAND latch after a PMOS-input StrongARM reads 1 through the whole
       reset phase, when the logic samples DEC, so every search ends at 0 or
       63 on silicon.
     - blocks offset_calibrated on silicon
     - NOR latch, which holds while both comparator outputs are low. The
       comparator rests in reset once CMP_EN falls.
     - bench comparator (project row comparator_hold, figure dec_stable)
   * - 4
     - Output level at sf and -20 C falls near 88 mV at code 32 and the low
       point under a 120 mV peak near 28 mV.
     - blocks level_low and compression_headroom at a skewed crossing
     - Level centred at 150 mV at tt (149 mV measured). The crossing runs
       confirm the case: 76.5 mV at code 0 at sf, 1.08 V, -20 C, and 40.2 mV
       under a 120 mV peak. It stays open.
     - benches dc and p1db at every corner; ``make crossings`` outside CI;
       pending row crossing_level_sf_cold
   * - 5
     - Search range at ss_cold. A 2 mV comparator offset sigma plus the raw
       offset saturates a search inside the +-18 mV span.
     - blocks offset_calibrated
     - Comparator offset sigma under 1 mV at its inputs, buffers at 21 um2.
       cal_ctrl raises RANGE when a search ends at 0 or 63.
     - bench offset prints code_a, code_b and range for each sample; bench
       comparator prints the comparator's own offset (project row
       comparator_offset)
   * - 6
     - Search asymmetry. Only S1 is trimmed, so the step changes with the
       code and a large comparator offset biases the mean.
     - costs margin
     - Held small by the comparator offset target of case 5 and carried in
       the residual budget.
     - bench offset
   * - 7
     - Comparator and chain noise are absent from the transient, so decisions
       near the null never flip in simulation.
     - costs margin, hidden in CI
     - Every bit is now decided by a majority of three (second review,
       case 2). The seeded noise source at one pad load is not built yet.
     - pending, with the corner work
   * - 8
     - G1 capacitance is 50 to 80 fF, not 40 fF, because a 25 ohm S_T needs a
       wide channel.
     - minor
     - G1 budget restated at 80 fF with one tap. S_T is 20 um wide.
     - benches ac and noise

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The ac, noise, dc, p1db and model benches include only the hand-written
       top level with estimated wire loads, so a drawn block that loads S1
       more than estimated could pass its own row while the chain misses
       2 GHz.
     - blocks bandwidth once the blocks are drawn
     - Not built yet. Once the sense pair, self-bias, start-up and trim DAC
       are drawn, the chain benches instantiate their extracted netlists, a
       schematic run of noise stays alongside, and every figure names its
       source.
     - pending (layout and model items)
   * - 2
     - Noise can flip any trial near the null, not only the last two bits.
       The null usually lies near code 32, where the MSB is decided by one
       compare, so a 4% flip of that compare moves the mean by a whole LSB.
     - blocks offset_calibrated
     - Every bit of both searches is decided by a majority of three compares
       after one settling cycle: 4 cycles a bit, 24 a search, 118 cycles or
       1.18 us from reset release. The residual budget gains a noise term.
       With 0.6 mV rms at the input, a trial 1.05 mV from the null is wrong
       4% of the time on one compare and 0.5% on a majority of three.
     - bench startup (row calibration_time, 1.23 us at tt); bench offset

Cases that held
---------------

These were worked through the plan and found sound:

- bias start-up branch headroom at -20 C and 1.08 V
- current-source and DAC headroom with TAP at +120 mV, thin at ss_cold
- off-switch leakage with TAP at -120 mV during calibration
- comparator regeneration within 5 ns
- the self-bias stack at 0.97 V
- swap-switch resistance at 150 mV
- the bit order of the d_cosim wrapper
- CPU time of about 105 CPU minutes for a whole run, as long as no planted
  fault reruns the offset row
