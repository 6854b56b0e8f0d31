Trim bench operating points falling back to a transient op
==========================================================

The trim bench runs 67 operating points at ss_cold (two for the gain and one
for each code). On the chain before the mux mode (7a1b8a7), 14 of them failed
Newton, dynamic and true gmin stepping and source stepping, and ngspice
finished them with a transient op. On the chain with the mux mode, the same
run needed source stepping at 4 points (codes 6, 10, 14 and 51) and a
transient op at none. Every one of the 67 points needed gmin stepping at
least, because plain Newton failed from the start.

Cause: each op in the bench starts from zero. From there the idle
comparator's NOR latch is symmetric, so Newton starts on its metastable
point, the comparator's inputs CMPP and CMPN float behind the open crossbar
(about 60 mV in the converged op), and the self-bias loop starts in its
zero-current state.
Newton does not find its way out, and the transient op that follows stalls
on the kit's n-well and ESD diodes (ngspice names the n-well estimate
xwell_s1, then the ESD diode of OUTT once the well is removed). None of
these nodes is in the trim figures, but a transient op can leave the latch
and the floating inputs anywhere.

Fix: the bench sets node guesses (.nodeset) for the comparator's latch
(Q low, QB high), its two inputs (60 mV), VBP (0.49 V) and NB (0.48 V).
They only start Newton, so the solution is unchanged. With them, the trim
bench at ss_cold converges at every point, 19 points with dynamic gmin
stepping and 2 of those with true gmin stepping, and at none with source
stepping or a transient op. tt and ff_hot need gmin stepping at 9 and 7
points. On the chain before the mux mode the same guesses cut the transient
ops from 14 to 7 (scratch run, not kept).

The figures do not move. With the drawn blocks extracted, ss_cold:

.. list-table::
   :header-rows: 1

   * - Run
     - lsb_mv
     - span_mv
     - step_max_mv
   * - before the mux mode, 14 transient ops
     - 0.62365
     - 19.645
     - 0.62434
   * - before the mux mode, with the guesses, 7 transient ops
     - 0.62365
     - 19.645
     - 0.62434
   * - mux mode, 4 points by source stepping
     - 0.62365
     - 19.645
     - 0.62435
   * - mux mode, with the guesses, every op converged
     - 0.62365
     - 19.645
     - 0.62435

The 63 steps lie between 0.62329 and 0.62435 mV in every run, so no code
landed on a wrong solution.

The substrate bench, which runs the same chain at three codes with every
body on a free substrate node, later failed its operating point at ss_cold
in the same way once the reference switch became a T. The guesses
therefore moved into benches/chain_static.spice, which every bench of the
chain at a fixed code includes.

After the core was resized (followers 49.2 by 0.16 um, current sources
233.75 by 0.35 um, output follower 145 um), the CI run of commit 622a6d9
again finished one point at ss_cold with a transient op: code 52, after
dynamic and true gmin stepping and source stepping failed. The node guesses
still match the converged op at ss_cold (VBP 0.485 V, NB 0.481 V, the
comparator's inputs 60 mV, its latch low and high; a scratch print of the
first op). That point's output lies on the line of its neighbours: codes
51, 52 and 53 read 12.5820, 13.2275 and 13.8730 mV referred to the input,
steps of 0.6455 mV like every other. A scratch run with ``.options
srcsteps=20`` made it worse (two transient ops, one of them off by
1e5 mV), and was not kept. signoff prints the fallback as a note on the
trim bench; the figures stand, and the point stays open in
signoff/pending (trim_operating_point).
