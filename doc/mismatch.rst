Longer mismatch run
===================

``make mismatch`` runs the offset bench over 30 mismatch samples at each of
tt, ss_cold and ff_hot, in pad mode and in mux mode, drawn with another seed
than CI's (``signoff sim signoff/proberail.toml offset --samples 30 --seed
2``, which gives seeds 20001 to 20030; CI's offset rows use seeds 1 to 10
in pad mode and 1 to 3 in mux mode). The bench's mux-mode rows run at the
same samples, so the one run holds both modes. The sense pair, self-bias,
start-up circuit and trim DAC are simulated from their extraction, every
other block from its schematic, with the logic in Verilator through d_cosim
and the seeded noise current at one pad acting until DONE rises.
``scripts/mismatch_summary.tcl`` reads each sample's log and writes the
table below (``build/mismatch/summary.md``).

Run of commit ebbf347 (followers 49.2 by 0.16 um, current sources 233.75
by 0.35 um, output follower 145 um, the reference copy of the T-switch on
its own kit drivers), 180 runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Raw offset sigma (mV)
     - Raw offset worst (mV)
     - code_a
     - code_b
     - RANGE flags
     - Calibrated mean (mV)
     - Calibrated sigma (mV)
     - Calibrated worst (mV)
   * - tt
     - pad
     - 5.01
     - +14.46
     - 14 to 40
     - 16 to 43
     - 0
     - -0.05
     - 0.35
     - +0.72
   * - tt
     - mux
     - 4.95
     - +14.41
     - 14 to 40
     - 16 to 43
     - 0
     - -0.08
     - 0.31
     - -0.89
   * - ss_cold
     - pad
     - 4.54
     - +13.49
     - 10 to 42
     - 13 to 46
     - 0
     - -0.01
     - 0.26
     - -0.55
   * - ss_cold
     - mux
     - 4.52
     - +13.44
     - 11 to 42
     - 12 to 46
     - 0
     - +0.08
     - 0.26
     - +0.60
   * - ff_hot
     - pad
     - 5.86
     - +14.48
     - 18 to 39
     - 19 to 42
     - 0
     - +0.05
     - 0.49
     - +1.08
   * - ff_hot
     - mux
     - 5.73
     - +14.38
     - 18 to 38
     - 20 to 42
     - 0
     - +0.12
     - 0.45
     - +1.45

Every one of the 180 samples lies within the offset limit of +-1.5 mV, and
no search ends at code 0 or 63. The widest codes (10 and 46) leave 10 codes
of span on either side. The thin one is sample 20012 at ff_hot in mux mode,
+1.45 mV after calibration: at ff_hot a step is 1.07 mV, and the noise
moves each search by about a code, so the calibrated offset there reaches
past half a step. The raw offset sigma stays above the plan's 2.5 mV budget
at every corner (signoff/pending, raw_offset_budget), and the calibration
takes it out. The raw worst of about +14 mV at every corner and mode is one sample,
20007, 2.9 sigma out at tt.

Spread of the two search codes
------------------------------

Search A settles where the chain's offset and the comparator's cancel, and
search B where the chain's offset and the inverted comparator's cancel, so
A - B is about twice the comparator's offset over the step, plus the noise
in each search. A dead or inverted comparator drives the two searches to
opposite rails (A - B of 63 or -63) while the rounded mean is again code 32,
so the offset rows hold A - B at each corner (cal_spread_tt, cal_spread_ss_cold
and cal_spread_ff_hot) beside RANGE. Their bounds come from the chain's own
spread in a fitting run whose seeds the sign-off run does not use: the run
above (seeds 20001 to 20030, commit ebbf347), pad mode, read by
``scripts/mismatch_summary.tcl``:

.. list-table::
   :header-rows: 1

   * - Corner
     - A - B
     - Mean
     - Sigma
     - Bound, mean +- (5 sigma + 2)
   * - tt
     - -6 to +6
     - -0.83
     - 2.67
     - -17 to +15
   * - ss_cold
     - -6 to +6
     - -0.73
     - 3.33
     - -20 to +18
   * - ff_hot
     - -7 to +5
     - -0.73
     - 2.74
     - -17 to +15

The mux-mode samples spread alike (sigma 2.32, 3.26 and 2.67 codes). The
two codes allow for noise, which moves each search by about one code.

The bounds before were fitted on seeds 30001 to 30030 before the T-switch,
the comparator's noise term and the present follower sizes, and sat 2 to 3
codes off the centre of today's spread (means -2.57 to -2.83 codes then,
-0.73 to -0.83 now). The first bounds of all were four sigma from a
10-sample fit, -17 to +15 at ff_hot; a sign-off run on its own seeds then
read A - B of +13 at ff_hot, 4.6 sigma of that fit from its mean. The
comparator's offset alone has a sigma of 1.23 mV at ff_hot over 60 seeds
(signoff/pending, comparator_offset_ff_hot), which gives about 4.5 codes of
A - B sigma, more than the 2.7 of this fit, so the tail is longer than a
30-sample fit shows and the bounds take five sigma. A comparator offset
of more than about 3.5 mV at tt or 4.5 mV at ff_hot at its inputs (the
bound's distance from the mean, times half a step at the comparator: the
input step times the chain's gain of about 0.52), a stuck or inverted
comparator, or a search that stops early falls outside them.

Follower length and S1 capacitance
----------------------------------

The raw offset is set mostly by the length draw of the followers M1 and M2,
which at 0.13 um left the trim span only 3 to 4 sigma of it. The followers
are now 49.2 um by 0.16 um (ten fingers of 4.92 um), the width/length ratio
of the 0.13 um design, so their gm is kept. The longer gate and the wider
wells add capacitance on S1 and S2, and the follower's gm falls a little,
so the ss_cold bandwidth drops from 2.22 to 2.08 GHz. We won it back on the
other loads of S1 and S2, without follower current:

- M3 and M4 are 233.75 um by 0.35 um (25 fingers of 9.35 um) in place of
  250 um by 0.4 um, with 6% less drain and gate overlap on S1. The shorter
  length draws about 3% more current from the same VBP (supply current
  8.69 mA at tt in pad mode, start-up bench), and it is still long enough
  that the level moves little with VDD.
- The output follower MB is 145 um wide in place of 160 um, which takes gate
  capacitance off S1 and lowers the level by about as much as the longer
  follower raises it.

The well estimates in the top level follow the drawn wells (two a side, each
23.51 um2 with 20.23 um of edge).

We sized on two cheap runs. The raw offset is the differential pad output at
code 32 over the gain from a 5 mV step on TAP, both from operating points of
the whole chain, over 30 mismatch samples (seeds 1 to 30) at each corner.
The S1 capacitance is the imaginary part of the admittance seen by a test
current into S1 at 100 MHz, at code 63 (every DAC unit steered onto S1), at
ss_cold. It holds the follower's gate-source capacitance, which the signal
bootstraps in use, so it ranks the loads but does not set the pole alone.
Both runs and the ac bench used the extracted sense pair and DAC. For the
candidates before the redraw, the merged extraction of the sense pair was
edited to the new sizes, with its junction areas scaled from the drawn
fingers and its wiring kept, and the well estimates were scaled the same
way. The chosen design is the redrawn and extracted one.

.. list-table::
   :header-rows: 1

   * - M1/M2 (um)
     - M3/M4 (um)
     - MB (um)
     - S1 (fF)
     - Raw sigma tt, ss_cold, ff_hot (mV)
     - Bandwidth ss_cold, pad and mux (GHz)
     - LSB ff_hot (mV)
     - Level sf_cold, fs_hot bcs (mV)
   * - 40 / 0.13
     - 250 / 0.4
     - 160
     - 501
     - 6.77, 4.56, 9.23
     - 2.221, 2.235
     - 1.028
     - 88.8, 249.3
   * - 49.2 / 0.16
     - 250 / 0.4
     - 160
     - 508
     - 4.93, 4.02, 5.97
     - 2.075, 2.086
     - 1.094
     - 92.3, 257.2
   * - 61.5 / 0.2
     - 250 / 0.4
     - 160
     - 517
     - 4.27, 3.84, 4.67
     - 2.007, 2.018
     - 1.127
     - 90.2, 257.8
   * - 49.2 / 0.16
     - 250 / 0.4
     - 130
     - 489
     - 
     - 2.159, 2.173
     - 1.094
     - 82.0, 237.6
   * - 49.2 / 0.16
     - 250 / 0.4
     - 150
     - 502
     - 
     - 2.102, 2.114
     - 1.094
     - 89.1, 251.1
   * - 49.2 / 0.16
     - 218.75 / 0.3
     - 150
     - 523
     - 
     - 2.223, 2.238
     - 1.043
     - 91.1, 261.2
   * - 61.5 / 0.2
     - 250 / 0.4
     - 115
     - 488
     - 
     - 2.130, 2.145
     - 1.127
     - 74.2, 226.6
   * - 40 / 0.16
     - 250 / 0.4
     - 130
     - 495
     - 
     - 1.917, 1.926
     - 1.207
     - 94.8, 264.4
   * - 49.2 / 0.16, drawn
     - 233.75 / 0.35, drawn
     - 145
     - 506
     - 4.80, 3.93, 6.31
     - 2.176, 2.190
     - 1.072
     - 88.2, 252.2

The level columns are the worst of codes 0 to 63 and of both modes at the
two crossings that bound the window: sf, 1.08 V, -20 C (pad mode, code 0)
and fs, 1.32 V, 100 C with the passives at bcs (mux mode, code 63), from the
dc bench. Blank raw sigma cells were not run; the buffer width moves the raw
offset only through the buffers' own mismatch.

We chose the last row. Its bandwidth at ss_cold is 2.176 GHz in pad mode
and 2.190 GHz in mux mode (worst of codes 0, 32 and 63, sense pair and DAC
extracted), 1.2% and 1.9% over the 2.15 GHz that the drawing still to come
needs. We measured the bandwidth's sensitivity on this design by adding
10 fF to the S1 wire estimate, which took the pad-mode bandwidth at ss_cold
from 2.176 to 2.127 GHz, so S1 carries about 4.4 fF per 1% of bandwidth.
The margin over 2.15 GHz is then about 5 fF, and the margin over the
specification's 2 GHz about 37 fF.

The longer follower widens the level window that the two skew crossings use
by about 4 mV, and a shorter current source widens it by about 8 mV at
0.3 um, which is why the sources stop at 0.35 um. A narrower output
follower narrows it, because a weaker follower lowers a high level more
than a low one. With MB at 145 um the two margins are about equal: 88.2 mV
at sf, 1.08 V, -20 C (pad mode, code 0) and 252.2 mV at fs, 1.32 V, 100 C
with the passives at bcs (mux mode, code 63), so the window is 1.8 mV short
at the low end and 2.2 mV short at the high end, where the 0.13 um followers
read 88.8 mV and 249.3 mV. The window cannot be met at both crossings by any
buffer width of the rows above. A level that tracks the skew is still the
fix.

The trim span covers the raw offset as follows. The coverage is the span
over the root sum of squares of the raw offset sigma and the comparator's
offset sigma at its inputs (0.75 mV at tt, taken for ss_cold as well, and
1.23 mV at ff_hot) referred to the input through the chain's gain. The
spans come from the trim bench on the chosen design; the raw sigma from the
longer mismatch run at the top of this note (seeds 20001 to 20030, pad
mode; mux mode gives 4.95, 4.52 and 5.73 mV and a coverage 0.02 to 0.10
higher).

.. list-table::
   :header-rows: 1

   * - Corner
     - Span (+- mV)
     - Raw sigma (mV)
     - Comparator sigma, input-referred (mV)
     - Coverage
     - Coverage by the op estimate, 0.16 um and 0.13 um
   * - tt
     - 26.35
     - 5.01
     - 1.5
     - 5.04
     - 5.24, 3.68
   * - ss_cold
     - 20.33
     - 4.54
     - 1.6
     - 4.22
     - 4.79, 4.06
   * - ff_hot
     - 33.77
     - 5.86
     - 2.5
     - 5.30
     - 4.98, 3.39

The op estimate (seeds 1 to 30, operating points at code 32, used for
sizing) and the mismatch run (seeds 20001 to 20030, transient at code 32
with CAL high) differ by -7% to +16% in raw sigma, within the spread of a
sigma taken from 30 samples (about 13% for one standard error). The run is
the recorded figure.

The coverage reaches 4.5 at tt and ff_hot and falls short at ss_cold, 4.22,
where the span is narrowest because the trim step follows the constant-gm
bias. Reaching 4.5 there needs a raw sigma of 4.22 mV (7% less) or a span
of +-21.7 mV (7% more). What each choice of the table above would cost:

- Followers at 61.5 by 0.2 um lower the raw sigma at ss_cold by about 4.5%
  (op estimate, 3.84 against 4.02 mV) and widen the span by about 3%,
  which gives about 4.5, but the bandwidth at ss_cold falls to 2.007 GHz,
  with no reserve for the drawing still to come.
- A DAC unit 7% larger keeps the bandwidth and gives the span, and the LSB
  at ff_hot rises to about 1.15 mV, within the 1.3 mV of the specification;
  but the calibrated offset at ff_hot in mux mode already reaches +1.45 mV
  of the 1.5 mV limit with 1.07 mV steps (sample 20012 above), so the
  offset row would lose what the coverage gains.

We keep the 0.16 um followers, which hold the bandwidth reserve, and list
the coverage at ss_cold in signoff/pending (trim_coverage). No search ended
at a rail in the 180 samples.
