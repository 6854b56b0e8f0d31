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
     - Level centred at 150 mV at tt. The first crossing runs confirmed
       the case: 76.5 mV at code 0 at sf, 1.08 V, -20 C, and 40.2 mV under
       a 120 mV peak. The differential DAC and longer current sources of
       the review of the first chain (f) lift it to 90.5 mV and 47.2 mV;
       with mismatch it stays open.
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
       the residual budget. The DAC is now differential (review of the
       first chain, d), so both branches move with the code.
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

Review of the first chain
-------------------------

The first complete chain, on schematic netlists, was reviewed before the
core was drawn. Each repair below names the run that shows it. "Extracted"
means the run simulated the drawn sense pair, self-bias, start-up circuit
and trim DAC from their extraction, with every other block on its
schematic; ``signoff run signoff/proberail.toml`` is the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair, or the reason for none
     - Run and result
   * - a
     - Noise. At tt M1 and M2 gave about 116 uV input-referred each and M3
       and M4 about 111 uV, of 253 uV; the current sources were as noisy as
       the followers, and the DAC's fixed half and MSB added about 50 uV
       each.
     - More follower gm from width and current: M1 and M2 40 um by 0.13 um
       (were 24 um), M3 and M4 250 um by 0.4 um at about 1.3 mA a side
       (were 96 um by 0.3 um at 0.7 mA). The supply at tt rose from 7.4 to
       8.8 mA. The differential DAC (repair d) has no fixed half.
     - Bench noise, extracted: 201, 203 and 208 uV at tt, ss_cold and
       ff_hot, under the 240 uV aim. Schematic: 199 uV at tt (configuration
       noise_schematic). The share listing is the bench noise_shares of that
       configuration (``signoff sim signoff/noise_schematic.toml
       noise_shares --corner tt``, outside CI): at tt M1 88.4, M2 88.5, M3 89.5, M4 89.6, the two
       buffers 51.2, the input switches 46.9, the DAC units 36.2, the DAC
       switches 8.8 and the bias 0.2 uV, and 41.5 uV from the rest (pad
       loads and logic), all rms.
   * - b
     - Bandwidth margin. ss_cold read 2.24 GHz on the schematic with
       balanced drive at code 32 only; with TAP alone 2.17 to 2.22 GHz.
     - The ac bench drives TAP alone at codes 0, 32 and 63 and the row
       takes the worst. The pole at S1 sets the bandwidth (the follower's
       gm against the S1 load): the wider followers at 1.3 mA raised the
       schematic figure at ss_cold to 2.82 GHz, and the drawn S1 wiring
       (48 fF in the sense pair, 18 fF in the DAC) took it back to 2.29 GHz.
     - Bench ac, extracted, worst of the three codes (all at code 32):
       2.77, 2.29 and 3.31 GHz at tt, ss_cold and ff_hot. The 2.4 GHz aim
       is not met at ss_cold and stands in signoff/pending (bandwidth_aim);
       the limit of 2 GHz is met.
   * - c
     - Loads that extraction drops: the n-wells of M1 and M2 on S1 and S2,
       and the S1 and S2 wiring between blocks, sat in the leaf schematics
       that extraction replaces.
     - Both moved into the hand-written top level. The wells are the kit's
       n-well junction sized to the drawn wells (two a side, 19.35 um2 and
       18.09 um of edge each), 24 fF a side at 0.7 V; the wires between
       blocks stay 10 fF estimates. Each is labelled as an estimate.
     - Read in the netlists that the sign-off run simulates: the sense
       pair's and the DAC's schematics hold no capacitor, and their
       extractions hold wiring capacitance but no n-well junction, so the
       top level's are the only well and inter-block loads on S1 and S2
       (doc/layout.rst, Extraction).
   * - d
     - One-sided offset residual: the rounded mean of two floor searches
       lands up to a step below the null, so the calibrated offsets
       averaged -0.2 to -0.27 mV.
     - Taken, with the DAC made differential: every unit steers into S1 or
       S2, and one more unit joins S2 only while the swapped search runs
       (SH, from SWAP_B through an inverter), so that search's null moves
       half a step and the rounded mean centres.
     - Scratch runs of the offset bench, tt, 10 mismatch samples, no noise,
       schematic: with the centre unit on during the straight search (the
       wrong sign) the mean was -0.30 mV; as built, -0.15 mV (from -0.69
       to +0.22 mV). With noise and extracted, see the offset row of the
       sign-off run (README).
   * - e
     - Noise in the calibration: no noise acted in the transient.
     - The offset bench sizes one gaussian current into OUTT from .noise
       and the output impedance at its own operating point (about 5.6 uA
       rms at tt for 100 uV at the pads) and draws a new value each clock
       period, 4.5 ns before the comparator evaluates, until DONE rises;
       the run's seed draws it. The comparator's own noise is not added:
       its only static operating point is the metastable one, where .noise
       reads 1.3 mV rms with the input pair in triode, which stands for no
       phase of a decision.
     - Offset row of the sign-off run, with noise at every corner.
       comparator_noise stays in signoff/pending.
   * - f
     - The sf, 1.08 V, -20 C level read 76.5 mV at code 0.
     - Three recorded attempts (doc/failures/level_sf_cold.rst); the third,
       the differential DAC with M3 and M4 at 0.4 um, is the design.
     - ``make crossings``, extracted, with dc, trim, p1db, ac, comparator
       and startup: every row met at all seven corners, the level at
       sf_cold 90.5 mV at worst (doc/crossings.rst). With the kit's
       mismatch (10 samples, dc bench at sf_cold) 4 of 10 samples fall
       under 90 mV, down to 85.1 mV; that stays in signoff/pending.
   * - g
     - The comparator bench measured inline; the start-up deck saved a
       node that does not exist.
     - The trip measurement is benches/measure/comparator_trips.ctl with a
       known-answer case, a chattering case and a garbled input
       (tests/cases/comparator_trips*.sp); the start-up deck saves
       v(xdut.vbp).
     - ``make test``
   * - h
     - Drift of the trimmed offset over temperature: the step grows from
       0.75 to 1.0 mV from -20 to 100 C while the raw offset barely moves.
     - A flat step was not taken, and not simulated. A unit current set by
       a fixed voltage across an rppd matched to R1 would track gm1, but it
       needs its own voltage reference and mirror beside the DAC, and the
       current sources above S1 had only 0.37 V of headroom at ss_cold in
       the first chain (repair a), which a resistor-set unit would share.
       The drift is measured instead and bounded by the re-calibration
       request of cal_ctrl (recal), with the rule in the datasheet.
     - ``make drift`` (sweeps/drift.toml, tt, 24 mismatch samples, op
       runs, drawn blocks extracted): a code found at -20 C reads at 100 C
       a mean of -0.01 mV, sigma 1.49 mV, from -2.17 to +3.04 mV (6 of 24
       outside +-1.5 mV); one found at 25 C reads a mean of 0.12 mV, sigma
       0.94 mV, from -1.22 to +2.22 mV (2 of 24 outside). An earlier run on
       the schematic netlists, whose mismatch draws differ, read sigma 1.27
       and 0.86 mV. The same run reads the drift alone, from 25 C with the
       code held: sigma 0.112 mV per 10 K, linear to 75 K (0.858 mV), and
       0.495 mV down to -20 C. ``make recal`` shows the request on the
       transistors (doc/cal_ctrl.md); the logic bench has a re-calibration
       case.
   * - i
     - Even-order distortion: only TAP moves, so the square law of the
       output follower into 50 ohm is not cancelled, and a tanh model shows
       neither the second-order products nor the rectified DC shift.
     - The model's compression carries a second-order term,
       Vs cosh(b)^2 (tanh(x/Vs + b) - tanh(b)), with b fitted from a
       DC transfer with TAP alone (doc/model.rst).
     - Model bench at each corner (two 20 mV tones at 100 and 120 MHz):
       second-order product -42.8, -40.9 and -44.6 dBc on the transistors
       against -42.0, -40.1 and -43.9 dBc on the model. DC shift against
       amplitude in the datasheet, from ``make model-records``.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed IP with four blocks drawn was reviewed again, and the plan's
changes after it were read before work (findings 16 to 28 of that review).
Each repair names the run that shows it. "Extracted" has the meaning above;
the sign-off run is the whole ``signoff run`` of each configuration in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair, or the reason for none
     - Run and result
   * - 16, 26
     - The model took its gain and poles from the whole chain's ac run and
       was compared with that same run, so model_gain agreed with any
       circuit (0.0009 dB with the buffer ten times too wide). It was fitted
       in pad mode only.
     - The model bench fits each parameter from block runs at the corner of
       the run: the sense pair with the input switches, DAC and both buffer
       inputs, for the follower gain, the S1 pole and the trim step; one
       buffer into the mode's load, for its gain, pole and output
       resistance; noise and the transfers from the same blocks. The top
       level's estimates are copied onto the nets each block run holds, and
       the termination control in the block runs comes from the bench's own
       kit cell. The model has a MUX input and is held to the whole
       extracted chain in both modes, on the midband gain (model_gain) and
       on the -3 dB bandwidth (project row model_bandwidth, 2% at most).
       The planted fault term_inverted (an inverter in place of the buffer
       that drives TERM) moves the chain's gain and not the block runs.
     - Model bench of the sign-off run: gain error 0.0017 to 0.0018 dB over the three corners and both modes, worst 0.0018 dB at ff_hot in pad mode; bandwidth
       error 0.16 to 1.00%, worst at ff_hot in mux mode. The gain error stays small because every element
       that sets the midband gain is in a block run; what is left is the
       split at S1. With term_inverted, ``signoff sim`` of the model bench
       read 1.43, 1.48 and 1.44 dB in pad mode and 0.92, 0.82 and 1.14 dB
       in mux mode at tt, ss_cold and ff_hot, and bandwidth errors of 2.7 to
       2.8% in pad mode. The fault check of the sign-off run fails
       model_gain with it (doc/model.rst).
   * - 17, 28
     - With DEC tied low the start-up run printed every judged figure as
       before, because both searches end at the rails and their rounded
       mean is code 32 again; range and the two codes were neither saved
       nor judged, and a bound on the codes from the comparator alone would
       fail good samples.
     - The start-up deck saves and prints range, code_a, code_b and their
       difference, and the project row cal_range_startup holds range at 0
       at every corner. The offset run holds range at 0 (cal_range) and
       code_a - code_b within a bound at each corner (cal_spread_tt,
       cal_spread_ss_cold, cal_spread_ff_hot): the mean and five sigma of a
       30-sample fitting run on other seeds, widened by two codes for noise
       (doc/mismatch.rst). The planted fault comparator_polarity reads the
       comparator's output from the wrong side of its latch.
     - With comparator_polarity at tt (``signoff sim``, extracted) the
       start-up run read code_a 63, code_b 0, range 1 and the final code
       32, with the step gain unchanged at -5.78 dB. The fault check of the
       sign-off run reruns the mux-mode start-up row (cal_range_startup_mux,
       tt) with it and sees it fail. Sign-off run: range 0 in every run, A - B
       from -4 to +3 codes at tt, -2 to +4 at ss_cold and -7 to +5 at ff_hot (10 samples each).
   * - 18, 24, 25
     - The 50 ohm probe set the output followers' current, so with the pad
       open the outputs sat near 0.5 V and the calibrated offset was
       +2.16 mV; an always-on sink or load breaks pad mode; the output
       path's resistance was in no run.
     - A mode input. MUX switches in a termination in each out_buffer
       (rppd 12 by 1.8 um in series with a 120 um NMOS, about 50 ohm at tt,
       sized for 5 mA at fs_hot), off in pad mode. cal_ctrl takes mux_mode,
       and either edge starts a calibration over (logic bench cases
       mode_change, mode_change_in_search_a, mode_change_in_search_b,
       mode_high_at_reset). A 2 ohm Rparasitic between each buffer and its
       pin stands for the follower source straps, vias and wire, with the
       termination on the buffer side. Project rows in mux mode carry the
       specification's limits: level, gain, bandwidth, start-up step gain,
       supply current, range, and offset over 3 samples at each corner.
     - Sign-off run, mux mode: level 118.5 to 202.7 mV, gain -5.83 dB and bandwidth 2.23 GHz at worst (ss_cold), step gain -5.51 dB and supply current 8.80 mA at tt, offset after calibration -0.27 to +0.31 mV over 3 samples at each corner, range 0. Pad mode with the 2 ohm: level
       112.5 to 201.1 mV (was 114.8 to 207.9 mV), supply current 8.62 mA at tt. ``make crossings`` corners rerun for the level
       (doc/crossings.rst): sf, 1.08 V, -20 C reads 88.8 mV in pad mode
       and 90.8 mV in mux mode, in signoff/pending.
   * - 19
     - With CAL high the tap switch's gate sat at VSS, so a tap below about
       -0.1 V leaked into G1: -7.6 mV of G1 - G2 at -0.3 V at ff_hot.
     - S_T is a T-switch: two 40 um halves in series and an 8 um shunt from
       their midpoint to REF while CAL is high. The reference side copies
       the two halves, always on, and an off shunt, so both gates see the
       same path. The planted fault tap_shunt_gate ties the shunt's gate to
       VSS.
     - Project rows recal_offset_tap_low and recal_offset_tap_tone (recal
       bench, ff_hot, offset after a re-calibration with TAP at -0.3 V, or
       with 250 mV at 1 GHz, read with TAP at 0 V): +0.51 mV in both, code 32. The single
       switch read +7.68 mV (code 39) with TAP at -0.3 V, and the fault
       18.9 mV (code 50), both ``signoff sim`` at ff_hot (doc/cal_ctrl.md).
       Bandwidth at ss_cold fell from 2.28 to 2.22 GHz.
   * - 20, 27
     - The sense pair held no p+ outside its wells, every run tied the
       substrate to VSS, and a substrate node beside VSS would merge with it
       in LVS.
     - A p+ ring on VSS round the sense pair, with a strip between the
       follower row and the current sources. The coupling is judged on the
       schematic netlists (configuration substrate): every NMOS body, rppd
       body, n-well estimate and wire estimate of the IP, the kit cells'
       bodies among them, moves to one substrate node, driven through a
       stated estimate (doc/substrate.rst). The planted fault
       substrate_well drops one n-well estimate of S2.
     - Sign-off run of signoff/substrate.toml: the differential output
       referred to the input per volt of local substrate is 0.4999% at worst (ss_cold, code 0, 1 GHz). Before the T-switch the same bench read 0.342%; the T-switch and its copy on the reference side put more junction on the gate nodes, and the substrate common mode there turns differential at the end codes, where the branch currents differ. Narrower halves (30 um, 0.509%), the reference shunt on TAP (0.568%) and no reference shunt (0.576%) were worse; putting the node nearer each gate on the inner diffusion gave 0.4999%, so the row holds with no margin (doc/substrate.rst), against
       the project row's 0.5%; about 5.6% of the swing reaches the pads as
       common mode. The ring left the bandwidth at ss_cold within 0.1%.
   * - 7
     - The comparator's noise was in no run (signoff/pending).
     - An estimate from .noise of a second comparator held in its
       integration phase (CLK low, XP and XN held at their mid-integration
       level), over 1 MHz to 1/(2 T_int) with T_int from a transient of a
       free copy. The offset and recal benches size their noise current
       from the chain's and the comparator's noise in quadrature.
     - Comparator bench: 87.9, 69.1 and 117.6 uV at tt, ss_cold and ff_hot (project row comparator_noise, 300 uV
       at most). The noise current at one pad rose from 5.15 to 6.84 uA at
       tt and from 5.71 to 8.45 uA at ff_hot.
   * - 21
     - Figures that picked the better value: the schematic noise and the
       trim span.
     - The README and the datasheet quote each run's worst with its corner,
       and the span at each corner beside the specification's +-40 mV. The
       planted faults were written again against the current sources, so
       each applies without fuzz.
     - Read against the sign-off run.
   * - 22
     - The trim bench's operating point failed at ss_cold at 14 of 66
       points and fell back to a transient op.
     - Node guesses for the idle comparator's latch and inputs and for the
       bias, which only start Newton (doc/failures/trim_operating_point.rst).
     - Every point converges at every corner; lsb_mv, span_mv and
       step_max_mv are the same to five digits at ss_cold.

Review of the mux mode, the T-switch and the substrate
------------------------------------------------------

The IP with four blocks drawn and the mux mode built was reviewed a third
time (findings 29 to 42 of that review). This table holds the findings that
the core's margins answer; 36, 38, 39 and 42 concern the drawing of the
remaining blocks and the macro and are answered with it. "Extracted" has the
meaning above; the sign-off run is the whole ``signoff run`` of each
configuration in the CI run named in doc/ci_budget.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair, or the reason for none
     - Run and result
   * - 29
     - The reference copy of the T-switch had its gates on the rails while
       the tap side's came from kit cells, so G1 - G2 carried 2.8% of a VDD
       ripple at 1 GHz and the substrate reached G1 alone.
     - The copy's gates are driven by a kit inverter and buffer of their
       own (xiref, xbref in spice/proberail.spice) on the same supply, with
       the same 15 fF wire estimates as the tap side's. A supply-rejection
       bench (benches/psrr.sp) and three rows: psrr and psrr_mux (40 dB at
       100 MHz and 1 GHz, codes 0, 32 and 63, 10 samples a corner) and
       psrr_gates (G1 - G2 at most 0.5% of the ripple, the input switches'
       half of what 40 dB allows). The planted fault ref_gates_rails puts
       the copy's gates back on the rails.
     - ``signoff run``: psrr 25.98 dB at worst (ss_cold, sample 5, code 0,
       1 GHz), psrr_mux 26.00 dB, not met and listed in signoff/pending with
       the cause (doc/failures/supply_rejection.rst, first attempt): the
       ripple reaches S1 and S2 as common mode through the current sources,
       and the end codes turn part of it differential. psrr_gates 0.195% at
       worst (ff_hot), against 2.8% before at tt; ref_gates_rails read
       2.83% at tt and the fault check of the sign-off run fails the row
       with it.
   * - 30
     - The substrate bench's mux mode was silently pad mode.
     - The bench takes mux from signoff's header alone; rows
       substrate_input and substrate_input_mux; ``make
       substrate-crossings`` runs both modes at sf, 1.08 V, -20 C and fs,
       1.32 V, 100 C with the passives at bcs.
     - Sign-off run of signoff/substrate.toml: 0.292% in pad mode and 0.263%
       in mux mode at worst (ff_hot, code 63, 1 GHz); ``make
       substrate-crossings``: 0.306% at sf, 1.08 V, -20 C and 0.287% at
       fs_hot in pad mode, 0.261% and 0.263% in mux mode. The row read
       0.4999% before, and mux mode was never run (doc/substrate.rst).
   * - 31
     - The followers' length draw set most of the raw offset, and the trim
       span covered it by 3 to 4 sigma.
     - Followers 49.2 by 0.16 um, current sources 233.75 by 0.35 um, output
       follower 145 um, sense pair redrawn (doc/mismatch.rst, with the
       table of the sizes tried).
     - ``make mismatch`` (seeds 20001 to 20030, 30 samples a corner, both
       modes): raw sigma 5.01, 4.54 and 5.86 mV at tt, ss_cold and ff_hot
       (7.86, 5.25 and 10.87 before); coverage 5.04, 4.22 and 5.30, short
       of 4.5 at ss_cold, where the span is narrowest; the choices that
       would reach it cost the bandwidth or the offset row, and the
       shortfall is listed (signoff/pending, trim_coverage). Every sample
       within +-1.5 mV after calibration, the worst +1.45 mV (ff_hot, mux
       mode).
   * - 32
     - Mux mode with the probe left on put about 7.3 mA through each
       follower and its termination, sized for 5 mA, and read 2 dB low
       with no flag.
     - The termination switch MT in 24 fingers (0.3 mA a drain strip), RT
       12 um wide for twice 7.3 mA, and the output path estimate stated
       for twice 7.3 mA (49 contacts, 37 Via1, TopMetal1 4 um wide);
       ``make probe-on`` gives the state's figures in the datasheet.
     - ``make probe-on``: level 62.8 to 192.1 mV over tt, ss_cold, ff_hot,
       sf_cold and fs_hot_rbcs, gain -8.76 to -6.76 dB (about 2 dB low),
       supply current 19.54 mA at fs_hot_rbcs and 11.93 mA at tt; the
       datasheet's table of output modes. The wider switch moved the
       mux-mode gain at ss_cold from -5.833 to -5.819 dB (ac bench, scratch
       run).
   * - 33
     - The level window at fs, 1.32 V, 100 C with the passives at bcs was
       in no crossing run.
     - sweeps/crossings.toml holds the corner (fs_hot_rbcs) in both modes;
       ``make level-window`` runs 30 samples at it and at sf, 1.08 V,
       -20 C; both stand in signoff/pending. The sizes of finding 31 place
       the window's centre between the two crossings.
     - ``make level-window``: at sf_cold 21 of 30 pad-mode samples under
       90 mV (worst 78.4 mV) and 14 in mux mode (80.5 mV); at fs_hot_rbcs
       17 pad-mode samples over 250 mV (263.2 mV) and 22 in mux mode
       (266.7 mV); nominal 88.2 and 252.2 mV, 1.8 and 2.2 mV outside the
       window (doc/crossings.rst). Both listed.
   * - 34
     - The re-calibration rows passed a weak shunt, since the judged offset
       moves only when a code does.
     - A gate-shift bench (benches/gate_shift.sp): CAL held high at code 32
       and no logic, G1 - G2 averaged over 100 to 400 ns with TAP at
       -0.3 V, with a 250 mV 1 GHz tone, and with both. The row gate_shift
       bounds it at +-0.15 mV at every corner, the part of the offset
       row's 1.5 mV that one step, the DNL and the asymmetry of the
       searches (1.35 mV) leave. tap_shunt_gate is aimed at it; the
       re-calibration rows' reasons were written again.
     - Sign-off run: -0.036 mV at worst (ff_hot, TAP low and tone together),
       a quarter of the bound. A shunt of a tenth of the width (0.8 um)
       read -0.164 mV at tt and -13.8 mV at ff_hot and fails; the shunt's
       gate on VSS (tap_shunt_gate) reads -9.97 mV at tt, and the fault
       check fails gate_shift_tt with it (doc/cal_ctrl.md).
   * - 35
     - Rows out of date: the cal_spread bounds, the mux start-up rows at tt
       only, and pending without the parts not yet built.
     - cal_spread bounds refitted on this netlist from seeds that the
       sign-off run does not use, with the commit and seeds beside the
       rows; function_mux and cal_range_startup_mux at every corner;
       signoff/pending lists out_buffer, the comparator, the input
       switches and the swap switches as not drawn, the macro, its LEF and
       proberail_top.
     - ``make mismatch`` gives bounds -17 to +15, -20 to +18 and -17 to +15
       codes (were -22 to +17, -24 to +19, -22 to +17), recorded with commit
       ebbf347 and seeds 20001 to 20030 beside the rows; the sign-off run on
       seeds 1 to 10 reads -4 to +2, -2 to +4 and -7 to +4. function_mux and
       cal_range_startup_mux: -5.49, -5.77 and -5.35 dB, RANGE 0, at tt,
       ss_cold and ff_hot.
   * - 37, 41
     - CI spent 164 CPU-min, three quarters in the offset runs, with no
       room for the drawn blocks and the macro.
     - A tolerance per transient bench where a run at every corner moves
       no judged figure by a tenth of its margin, each fault aimed at a
       short bench, and a CPU table per bench (doc/ci_budget.rst).
     - CI run of commit 622a6d9: 77.8 CPU-min and 13.0 min on 8 cores; later
       runs of nearly the same work read up to 103.6 CPU-min and 17.7 min
       (e306b97) as the machine slowed, over the budget, which
       signoff/pending lists (ci_room) (164
       CPU-min before, and 32 min on the clock with two review runs beside
       it). Offset, start-up, re-calibration and
       comparator decks at reltol 1e-3, p1db and gate-shift steps, and the
       noise fixtures out of the long runs, each compared at every corner
       with no judged figure moved by a thousandth of its margin;
       comparator_polarity aimed at comparator_decisions and tap_shunt_gate
       at gate_shift_tt (doc/ci_budget.rst, with the table per bench).
   * - 40
     - No bandwidth reserve on S1 for the drawing still to come.
     - The sizes of finding 31 win back the bandwidth on S1's own loads,
       not on follower current.
     - Sign-off run: 2.178 GHz in pad mode and 2.192 GHz in mux mode at
       ss_cold (worst of codes 0, 32 and 63). S1 carries about 4.4 fF per
       1% of bandwidth (10 fF added to the S1 estimate took 2.176 to
       2.127 GHz), so the reserve over the specification's 2 GHz is about
       37 fF, more than the 25 fF that out_buffer's gate wiring and the
       macro's route need, and the margin over 2.15 GHz about 5 fF
       (doc/mismatch.rst, with the table of the sizes tried).

The four remaining blocks drawn
-------------------------------

The output buffer, the input switches, the swap crossbar and the
comparator are drawn by one Magic script each, signed off alone, and the
chain now simulates all eight blocks from their extractions. This table
holds the findings of the third review that the drawing answers, and what
the drawing itself turned up. The sign-off run is the whole ``signoff
run`` of each configuration in the CI run of commit cbb7c28 (doc/ci_budget.rst);
"extracted" there means all eight blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair, or the reason for none
     - Run and result
   * - 38
     - LVS refuses the top level's ideal elements and unknown models, so the
       macro's reference netlist must hold devices only, and deleting the
       estimates would hide the output path's drop.
     - ``spice/proberail.spice`` holds the analog block
       (``proberail_analog``) with devices and kit cells only, S1, S2 and
       each follower's output brought out as pins, and a level above it
       (``proberail``, the benches' pins) with the n-well estimates on S1
       and S2 and the 2 ohm output path from each follower to its pad. The
       crossbar reads the pads (SENSE_T, SENSE_R) as before.
     - Before any block was drawn, at tt on the same netlists: the ac, dc,
       start-up and supply-rejection rows and the substrate and schematic
       noise rows read the figures of the CI run of 2bee68e to the printed
       digits (the dc levels differ in the tenth digit, gate_shift in the
       fourth digit of a 2 uV figure).
   * - 39
     - Drawing a block takes its wire estimates out of the schematic, so the
       substrate and schematic noise runs would lose their paths.
     - One include, ``spice/wire_estimates.spice``: the wires between
       blocks (``block_wires``, every run) and the wiring inside the leaf
       cells (``leaf_wires``), each sized from its net's extraction. The
       substrate and schematic noise configurations attach the leaf wiring
       through ``spice/schematic_side.spice``; the substrate bench stops
       if either set is not carried to the substrate node.
     - ``signoff run`` of the substrate and schematic noise configurations
       on commit b5b540b: substrate 0.296% in pad mode (ff_hot) and 0.271%
       in mux mode (ss_cold), schematic noise 216.0 uV (ff_hot); they were
       0.292%, 0.263% and 215.9 uV before the drawing. Each leaf estimate
       is split as its extraction lies, the part to VSS (over the
       substrate) to VSS and the rest to VDD: with all of it to VSS the
       substrate row read 0.410% at ss_cold, because out_buffer's output
       wiring lies mostly over its own VDD strips (50.2 of 64.9 fF).
   * - 40
     - The drawn blocks may add at most 15 fF to each of S1 and S2.
     - Only out_buffer's gate reaches S1 and S2: 10.1 fF of extracted
       wiring on IN (3.0 fF of it to OUT, which follows IN), a 0.16 um
       Metal1 gate bar. The switches load G1 and G2 and the crossbar and
       comparator load the outputs.
     - Sign-off run: 2.070 GHz at ss_cold in pad mode and 2.118 GHz in mux
       mode (2.178 and 2.192 GHz with four blocks drawn). Scratch ac runs
       at ss_cold with one block at a time on its schematic: out_buffer
       drawn costs 5.3% (2.186 to 2.070 GHz), of which 1.8% is its gate
       wiring, about 2% its output wiring and source junctions, and 1.7%
       the follower as 16 one-finger devices, as Magic extracts it, in
       place of one 16-finger device; the switches and the comparator move
       it by under 0.2%. About 3.5% (some 15 fF on S1) is left over 2 GHz
       for the macro's route.
   * - 42
     - The merge folds the comparator's four input units a side into one
       device, which raises the pair's offset share from 0.5 to 0.8 mV.
     - ``scripts/merged_netlist.tcl`` splits a merged group back into as
       many devices as the schematic holds on the same nets, model and
       length. The units are drawn in common centroid over two rows, with
       dummies, the two halves mirrored.
     - ``tests/cases/merged_netlist_units.tcl`` reads four devices of
       eight fingers a side; the sense pair and DAC merge as before.
   * - 23
     - Control nets named _B for buffered, inverted, gated and pre-buffer
       alike; schematics drawn as grids of labels.
     - One rule in leaf pins, the top level, benches and layout labels: _N
       for active low or complement, _BUF for a buffered copy, STRAIGHT_EN
       and CROSSED_EN for the crossbar, EVAL_N for the comparator's
       evaluation input (README, pins). The comparator, self-bias,
       start-up, sense pair, both switch blocks, the output buffer and the
       DAC are drawn with wires, each with a symbol. The one top, its
       symbol and the LEF come with the macro.
     - ``make netlists``: every leaf netlists to the same devices, sizes
       and connections as before, apart from the renames and the removed
       wire estimates (sorted device lines compared); the four drawn
       blocks' own configurations pass LVS against them.
   * - 32
     - Output metal sized for 5 mA while a follower carries 7.3 mA with the
       probe left on.
     - out_buffer's strips, contacts, vias and output metal are drawn for
       14.6 mA from the kit's current densities. The output path inside
       the block is 0.39 ohm at the kit's high-end values (0.48 ohm at
       100 C), inside the 0.5 ohm share of the 2 ohm estimate. The rppd
       heads allow one row of 35 contacts (Rppd.c), 10.5 mA, 1.44 times
       7.3 mA.
     - Hand calculation from the drawn widths and cut counts
       (doc/layout.rst); the heads' margin is listed in pending
       (termination_head_current).
   * - new
     - The merged extraction lost out_buffer's rppd resistor: Magic's own
       flatten drops it, and the switch's drain then floated.
     - KLayout writes the flat layout, with the generator cells' labels
       dropped, and the merge stops when a device kind of the schematic is
       missing.
     - The sense pair, DAC and both switch blocks merge to the same
       devices and capacitances as before; ``merged_netlist_resistor`` and
       ``merged_netlist_kind`` test the repair.
   * - new
     - Planted slips in the schematics of drawn blocks no longer reach the
       chain, which simulates the extractions.
     - comparator_polarity, buffer_width and tap_shunt_open (was
       tap_shunt_gate; the shunt left off MID) plant the same slip in the
       layout and the schematic, so LVS matches and the extraction carries
       it; ref_gates_rails ties the copy's gates to the rails in the top
       level; buffer_wide stays a schematic edit and is aimed at the
       buffer's LVS.
     - Sign-off run: every fault caught: six in proberail (buffer_width,
       cal_ctrl_rounding, comparator_polarity, ref_gates_rails,
       tap_shunt_open, term_inverted), substrate_well, trim_dac_gate,
       buffer_wide and the new layout slip crossbar_straight_to_inp
       (a straight switch wired to the wrong comparator input, caught by
       LVS of swap_switches).
   * - new
     - The drawn comparator's offset sigma exceeds its 1 mV budget: the
       drawing puts 47 fF on each of XP and XN and 24 fF on each output,
       with 8.5 and 10 fF between the pairs.
     - Systematic offset taken from 0.79 to -0.32 mV by crossing the
       output lines and swapping the lower pair row; the sigma is listed in
       pending (doc/failures/comparator_drawn_offset.rst).
     - Sign-off run: 1.045 mV over 20 samples at tt (schematic 0.717 mV
       on the same seeds); three attempts on the wiring reached 1.033 mV
       but put the systematic offset at ff_hot at -0.6 mV, where the
       chain's comparator bench read two of its +-0.5 mV steps wrong, so
       the first drawing stands. The chain's calibrated offset reads
       -0.69 mV at worst (tt, sample 6).
   * - new
     - The documents gave the first cut's 3.6 ns as the drawn comparator's
       decision time at ss_cold.
     - Withdrawn; 4.0 ns is the logic's DEC budget, and a late vote reads
       the held decision on the same trial code.
     - Documents only; no run.

Before and after, worst of the three corners (before: CI run of commit
2bee68e with four blocks drawn; after: CI run of commit cbb7c28 with
eight, and the substrate run of commit b5b540b):

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - bandwidth, pad and mux mode
     - 2.178 and 2.192 GHz (ss_cold)
     - 2.070 and 2.118 GHz (ss_cold)
   * - offset after calibration, 10 samples, and mux mode, 3 samples
     - -1.37 mV (ff_hot) and -0.74 mV (ff_hot)
     - -0.69 mV (tt) and +0.59 mV (tt)
   * - offset before trim
     - -11.6 mV (ff_hot)
     - -17.4 mV (ff_hot), a new draw as the devices' order changed
   * - supply rejection, pad and mux mode
     - 25.98 and 26.00 dB (ss_cold)
     - 25.79 and 25.89 dB (ss_cold)
   * - G1 - G2 in percent of a VDD ripple
     - 0.195% (ff_hot)
     - 0.16% (ff_hot)
   * - substrate to input, pad and mux mode
     - 0.292% (ff_hot) and 0.263% (ff_hot)
     - 0.296% (ff_hot) and 0.271% (ss_cold)
   * - model bandwidth against the transistors
     - 0.76% (ff_hot)
     - 1.71% (ff_hot), with the crossbar at rest added to the model's
       buffer block; 2.13% without it
