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
