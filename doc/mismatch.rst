Longer mismatch run
===================

``make mismatch`` runs the offset bench over 30 mismatch samples at each of
tt, ss_cold and ff_hot, drawn with another seed than CI's (``signoff sim
... --samples 30 --seed 2``, which gives seeds 20001 to 20030; CI's offset
row uses seeds 1 to 10). The sense pair, self-bias, start-up circuit and
trim DAC are simulated from their extraction, every other block from its
schematic, with the logic in Verilator through d_cosim and the seeded noise
current at one pad acting until DONE rises. ``scripts/mismatch_summary.tcl``
reads each sample's log and writes the table below
(``build/mismatch/summary.md``).

Run of the sources that carry the re-calibration request, the code override
and the late decision select of cal_ctrl, both new inputs held idle:

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw offset sigma (mV)
     - Raw offset worst (mV)
     - code_a
     - code_b
     - RANGE flags
     - Calibrated mean (mV)
     - Calibrated sigma (mV)
     - Calibrated worst (mV)
   * - tt
     - 5.28
     - +11.45
     - 15 to 44
     - 18 to 40
     - 0
     - +0.04
     - 0.29
     - -0.62
   * - ss_cold
     - 3.50
     - +6.98
     - 17 to 46
     - 18 to 40
     - 0
     - +0.04
     - 0.24
     - +0.48
   * - ff_hot
     - 7.93
     - +19.00
     - 13 to 46
     - 14 to 45
     - 0
     - -0.09
     - 0.48
     - -1.11

Every one of the 90 samples lies within the offset limit of +-1.5 mV, and
no search ends at code 0 or 63. The widest codes (13 and 46) leave 13 codes
of span on either side. The raw offset sigma stays above the plan's 2.5 mV
budget at every corner (signoff/pending, raw_offset_budget), and the
calibration takes it out.

A first run of the same target was discarded: its samples started across
three rebuilds of the verilated logic, and one sample found no library
while it was being rebuilt. The rebuilds were of RTL proven equal with the
new inputs idle, but the recorded run is the one above, on one build.

Spread of the two search codes
------------------------------

Search A settles where the chain's offset and the comparator's cancel, and
search B where the chain's offset and the inverted comparator's cancel, so
A - B is about twice the comparator's offset over the step, plus the noise
in each search. A dead or inverted comparator drives the two searches to
opposite rails (A - B of 63 or -63) while the rounded mean is again code 32,
so the offset rows hold A - B at each corner (cal_spread_tt, cal_spread_ss_cold
and cal_spread_ff_hot) beside RANGE. Their bounds come from the chain's own
spread in a fitting run whose seeds the sign-off run does not use: the
offset bench over 30 samples at each corner with seeds 30001 to 30030
(``signoff sim signoff/proberail.toml offset --samples 30 --seed 3``, pad
mode, drawn blocks extracted, chain noise only, before the T-switch and the
comparator's noise term), read by ``scripts/mismatch_summary.tcl``:

.. list-table::
   :header-rows: 1

   * - Corner
     - A - B
     - Mean
     - Sigma
     - Bound, mean +- (5 sigma + 2)
   * - tt
     - -8 to +6
     - -2.57
     - 3.36
     - -22 to +17
   * - ss_cold
     - -8 to +7
     - -2.83
     - 3.82
     - -24 to +19
   * - ff_hot
     - -9 to +6
     - -2.80
     - 3.44
     - -22 to +17

The two codes allow for noise, which moves each search by about one code.
The first bounds were four sigma from a 10-sample fit (seeds 30001 to
30010), -17 to +15 at ff_hot. A whole sign-off run on its own seeds 1 to 10
then read A - B of +13 at ff_hot (sample 9), +10 at tt and +8 at ss_cold,
4.6 sigma of the 30-sample fit from its mean. The comparator's offset alone
has a sigma of 1.23 mV at ff_hot over 60 seeds (signoff/pending,
comparator_offset_ff_hot), which gives about 4.5 codes of A - B sigma, more
than the 3.4 of the fit, so the tail is longer than the fit shows and the
bounds take five sigma. A comparator offset of 7 mV or more at its inputs, a
stuck or inverted comparator, or a search that stops early still falls
outside them.
