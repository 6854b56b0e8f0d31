Drawn comparator over its offset budget
=======================================

The drawn comparator (merged extraction, four input units a side kept
apart) reads an offset sigma of 1.045 mV over the 20 samples of its row at
tt (seeds 1 to 20), against the plan's 1 mV, so signoff/comparator.toml
does not pass. Over seeds 1 to 40 it reads 0.913 mV with a mean of
-0.36 mV. The schematic reads 0.717 mV on seeds 1 to 20 and 0.676 mV on
seeds 1 to 40 with the same bench. The first drawing also read a
systematic offset of 0.79 mV at tt without mismatch, where the schematic
reads 0.004 mV.

Cause: the drawing loads the latch far more than the wire estimates that
the schematic carried. Each output has about 24 fF of wiring (4 fF
estimated), of which 10 fF lies between OUTP and OUTN, and XP and XN have
47 fF each (10 fF estimated), 8.5 fF of it between them, mostly in the
side-by-side bars of the pair rows and the lines through the latch gap.
The differential part of that load lowers the gain ahead of the latch, so
the latch's own mismatch counts for more at the inputs. The systematic
offset came from the clock: the EVAL_N_BUF line under the latch coupled
0.56 fF into the lower of the two output lines and 0.28 fF into the upper
one, and the outputs are sensitive to it (0.31 fF more on OUTP alone moved
the schematic's offset by 1.2 mV in a scratch run).

What was done: the lower pair row swaps its XP and XN bars and its INP and
INN lines, the output lines cross on the centre line so that each column
sees its own gate net below and its drain net above, the output lines
climb clear of the reset gates before they run to the logic, and the
tail's clock line runs over both capacitors. XP and XN now carry 47.12 and
47.15 fF, OUTP and OUTN 24.03 and 23.73 fF, and the systematic offset is
-0.32 mV.

Still open: the output lines still see 0.36 and 0.47 fF of the clock, and
the differential wiring on XP/XN and OUTP/OUTN is what the sigma needs
taken down, for example by shorter output lines with a shield between
them and the clock line, and by spacing the XP and XN bars or putting TAIL
between them.
