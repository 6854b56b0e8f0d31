Swapped searches that did not cancel the comparator offset
==========================================================

With the first crossbar (four 2 um NMOS switches) the calibrated offset
missed 1.5 mV in 11 of 30 samples of the offset bench (worst 4.8 mV at
ff_hot), although the comparator alone showed 0.57 mV offset sigma on its
own bench. A rerun of tt sample 6 with the pad waveforms written out showed
that the pad difference followed the trim code to within 0.5 mV, but search
A flipped at +1.4 mV and search B at +2.2 mV of pad difference. A fixed
comparator offset would put the two thresholds on opposite sides of the
null, so the swap was not cancelling it.

Cause: the input pair of the comparator is large (80 um2 a side, for its
matching), and each clock edge kicks charge back into its inputs through the
crossbar. Straight and crossed paths are different transistors, each with
its own threshold and length mismatch, so the kickback left a different
differential error at the decision instant in each search.

Fix: the crossbar switches are 20 um wide. With the same mismatch library
and seeds, the 10 tt samples of the offset bench now end within -0.49 and
+0.30 mV, and the two search results lie within 6 codes of each other.
The crossbar opens once calibration is done, so the wider switches add only
their junctions to the pads.
