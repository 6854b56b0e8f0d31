Drawn comparator over its offset budget
=======================================

The drawn comparator (merged extraction, four input units a side kept
apart) reads an offset sigma of 1.045 mV over the 20 samples of its row at
tt (seeds 1 to 20), against the plan's 1 mV, so signoff/comparator.toml
does not pass. The schematic reads 0.717 mV on the same seeds with the same
bench. DRC and LVS pass on every drawing below.

The first drawing also read a systematic offset of 0.79 mV at tt without
mismatch, where the schematic reads 0.004 mV. It came from the clock: the
EVAL_N_BUF line under the latch coupled 0.56 fF into the lower output line
and 0.28 fF into the upper one (0.31 fF more on OUTP alone moved the
schematic's offset by 1.2 mV in a scratch run). The lower pair row then
swapped its XP and XN bars and its INP and INN lines, the output lines were
crossed on the centre line, and the tail's clock line was run over both
capacitors. That drawing read 1.045 mV sigma over seeds 1 to 20 (0.913 mV
over seeds 1 to 40) and -0.32 mV of systematic offset, and it is the
starting point of the attempts below.

Attempts on the wiring
----------------------

Each attempt keeps the common-centroid input units, the dummies and the
mirrored latch halves, and changes only metal. The sigma is from
``signoff run signoff/comparator.toml`` (20 samples at tt, merged
extraction), the systematic offset from ``signoff sim
signoff/comparator.toml comparator_offset --corner tt --samples 0``, and
the capacitances are summed from the merged extraction
(``build/layout/comparator.merged.spice``).

1. TAIL bar moved between the XP and XN bars in both pair rows (XP, TAIL,
   XN in the upper row and XN, TAIL, XP in the lower one). XP to XN fell
   from 8.52 to 2.22 fF and XP to TAIL rose from 15.5 to 18.0 fF.
2. The three pair bars narrowed from 1.2 to 0.8 um, with 0.8 um between
   them, and the OUTP and OUTN lines to the logic spread from 0.3 to
   0.8 um apart past the latch.
3. The latch output bars on metal3 (PMOS and NMOS drains) narrowed from
   1.5 and 1.6 um to 0.8 um, with their via stacks shortened to match.

.. list-table::
   :header-rows: 1

   * - Drawing
     - XP / XN total (fF)
     - XP to XN (fF)
     - OUTP / OUTN total (fF)
     - OUTP to OUTN (fF)
     - Sigma (mV)
     - Systematic (mV)
   * - first drawing
     - 47.12 / 47.15
     - 8.52
     - 24.03 / 23.73
     - 9.95
     - 1.045
     - -0.32
   * - attempt 1
     - 44.31 / 44.04
     - 2.22
     - 24.02 / 23.72
     - 9.95
     - 1.041
     - -0.45
   * - attempt 2
     - 39.06 / 39.05
     - 1.83
     - 23.22 / 22.84
     - 9.04
     - 1.037
     - -0.42
   * - attempt 3
     - 38.80 / 38.78
     - 1.83
     - 21.97 / 21.56
     - 8.33
     - 1.033
     - -0.41

Each attempt lowered the sigma a little, by 1% in all. The device lines of
the merged netlist kept the same order in all four drawings. But attempt 3
moved the systematic offset at ff_hot to -0.6 mV, and the comparator bench
of the chain's sign-off run (``signoff/proberail.toml``, row
comparator_decisions, steps of +-0.5 mV without mismatch) then read two
wrong decisions at ff_hot (CI run of commit e5e86ea). The first drawing
reads every decision right at all three corners (CI run of commit
d7ac579), so it is the drawing kept. Its clock still couples 0.28 and
0.56 fF into the two output lines before they cross.

Why the wiring cannot close the gap
-----------------------------------

We ran the bench in scratch copies of signoff's own sample decks of the
first drawing (same models, seeds and options, ngspice outside signoff)
with parts of the extracted wiring set to zero:

.. list-table::
   :header-rows: 1

   * - Netlist of the first drawing
     - Sigma, seeds 1 to 20 (mV)
   * - as extracted
     - 1.045
   * - XP to XN removed
     - 1.039
   * - OUTP to OUTN removed
     - 1.016
   * - every capacitor on XP and XN removed
     - 0.971
   * - every wiring capacitor removed
     - 0.991
   * - as extracted, device lines in three other orders
     - 0.699, 0.651, 0.881
   * - schematic, device lines in two other orders
     - 0.713, 0.639

With no wiring at all the samples keep their pattern and move together by
about 0.35 mV, so the sigma stays at 0.99 mV. The wiring is worth about 5%
of the sigma, and no drawing of it can bring these 20 samples under 1 mV.

The rest of the gap to the schematic is in the draws, not in the drawing.
The kit's mismatch model draws each device's deviations in the order of the
device lines, so one seed gives different devices different values in the
schematic and in the extracted netlist. Reordering the same extracted
netlist moves its 20-sample sigma between 0.65 and 0.88 mV, and a sigma
from 20 samples has a standard error of about 16%. The extraction with the
source and drain areas left to the model also draws differently, for the
same reason, and read 0.78 mV.

We did not reorder the devices in the drawing to pick a better set of
draws, because that would change which samples the row judges and not the
comparator. The device order was also held fixed through the attempts above
so that their figures compare the wiring alone.

Still open
----------

- The row needs either more samples, so that the estimate of the sigma is
  tight enough to judge 1 mV against a true value near 0.8 mV, or a lower
  latch contribution in the schematic (sizes or the XP/XN capacitors).
  Neither is part of the drawing.
- The clock's coupling into the two output lines is still unequal. It
  moves the systematic offset and not the sigma, and the +-0.5 mV decisions
  of the comparator bench leave it little room at ff_hot.
