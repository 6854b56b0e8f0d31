CI budget
=========

CI builds the project, runs ``make test`` and then ``signoff run`` on every
configuration in ``signoff/`` with as many workers as the machine has
cores. Every ngspice run is single-threaded, so the CPU time of CI is the
sum of its runs, and its wall time on N cores is that sum over N as long as
no single run is longer. CI must stay under 100 CPU minutes (user and
system) and under 20 minutes on 8 cores, with room left for the drawn
blocks and the macro.

Most of that time is spent in transient runs of the chain with the logic
acting. The configuration gives every deck ``method=gear reltol=1e-4``,
which the kit's MOS models need for the start-up and calibration runs at
ss_cold. We keep Gear integration everywhere and loosen the relative
tolerance to 1e-3 in a deck only where that moves no judged figure by a
tenth of its margin at any corner and the run still converges at ss_cold.

Tolerance per deck
------------------

signoff writes the corner's models, its temperature and parameters and one
``.option seed=N method=gear reltol=1e-4`` line ahead of the deck's body. An
``.options reltol=1e-3`` line in the body comes later and wins for that deck
alone; it also holds through the ``reset`` commands of the control block,
since those reload the same deck.

We proved it on the comparator bench at tt (checkout of commit b15f9a1, a
scratch copy with ``rusage all`` and ``option`` after the transient, ``signoff
sim signoff/proberail.toml comparator --corner tt --samples 0 -j 1``). The
run's log lists the options in force:

.. list-table::
   :header-rows: 1

   * - Deck
     - reltol in the log
     - Integration method
     - Accepted points
     - Rejected points
     - Analysis time (s)
   * - as committed
     - 0.0001
     - GEAR
     - 20504
     - 3454
     - 68.7
   * - with ``.options reltol=1e-3``
     - 0.001
     - GEAR
     - 16657
     - 391
     - 46.7

The figures of that pair are in the comparison below.

Comparison of tolerances
------------------------

Each transient bench was run at tt, ss_cold and ff_hot, once at the
configuration's reltol of 1e-4 and once with ``.options reltol=1e-3`` before
its control block, on two scratch copies of commit ebbf347 that differed in
that line alone. The command was ``signoff sim signoff/proberail.toml BENCH
--corner CORNER --samples 0 -j 1``, which runs the nominal sample: for the
start-up bench both modes in one command, for the re-calibration bench its
two settings (TAP at -0.3 V and the 250 mV tone) in one command, and for the
offset bench a second command with ``--at mux=1``. The comparator bench was
also run over its 10 mismatch samples at tt (``--samples 10``), since its
offset row is judged there. The margin is the distance of the 1e-4 figure
to its limit. A figure whose limit it meets exactly (RANGE, wrong
decisions, a held decision) must not change at all. CPU seconds are user
and system time of the command from ``/usr/bin/time``, taken with seven to
ten other runs on the eight cores.

.. list-table::
   :header-rows: 1
   :widths: 12 34 24 18 12

   * - Bench
     - Judged figures, reltol 1e-4 and 1e-3
     - Largest change over the margin
     - CPU s, 1e-4 / 1e-3, at tt, ss_cold, ff_hot
     - Tolerance
   * - offset, pad mode
     - offset -0.41658, -0.32092, -0.53416 mV with both; codes A and B
       31 and 31, RANGE 0 with both; raw offset within 0.00001 mV
     - none: every judged figure the same to five digits
     - 171 / 87, 170 / 88, 166 / 88
     - 1e-3
   * - offset, mux mode
     - offset -0.41655, -0.32096, -0.53407 mV with both; codes 31 and 31,
       RANGE 0
     - none
     - 145 / 75, 161 / 88, 147 / 79
     - 1e-3
   * - startup, both modes
     - step gain -5.7717, -6.1705, -5.5958 dB in pad mode and -5.4926,
       -5.7684, -5.3505 dB in mux mode with both; calibration done at
       1.2252 us, bias settled at 0 us, RANGE 0; supply current at tt
       8.6916 and 8.8455 mA with both
     - none
     - 325 / 204, 318 / 202, 329 / 208
     - 1e-3
   * - recal, both settings
     - code 32 after the re-calibration in every run; offset 0.3209 (ss_cold)
       to 0.5345 mV (ff_hot), changed by at most 0.000003 mV
     - 0.000003 mV of 0.97 mV
     - 629 / 332, 663 / 376, 635 / 340
     - 1e-3
   * - comparator
     - no wrong decision and DEC held in every run; noise 87.853 / 87.842,
       69.063 / 69.062, 117.64 / 117.64 uV; offset over 10 samples at tt
       -0.8 to +0.8 mV (sigma 0.52 mV) with both
     - 0.011 uV of 212 uV
     - 45 / 30, 47 / 31, 41 / 31; 10 samples at tt 483 / 326
     - 1e-3
   * - gate_shift
     - worst of the three cases -2.01 / -1.17, -1.22 / -0.87, -35.83 /
       -34.64 uV
     - 1.19 uV of 114 uV (1%)
     - 74 / 69, 65 / 66, 78 / 73
     - 1e-4 kept
   * - p1db
     - compression 475 / 475, 353.06 / 353.07, 554.37 / 554.37 mV; output
       minimum the same to five digits
     - 0.01 mV of 233 mV
     - 86 / 82, 87 / 85, 85 / 84
     - 1e-4 kept

Every run converged at both tolerances, ss_cold included, with Gear
integration throughout. The offset, start-up, re-calibration and comparator
decks carry ``.options reltol=1e-3``; they take 35 to 50% less CPU and no
judged figure moves by a thousandth of its margin. The gate-shift and p1db
decks keep 1e-4: their time steps are held by the decks' maximum steps
(50 ps and 10 ps), so the looser tolerance saves under 8%, and the gate
shift, a mean of a difference of microvolts, moves by up to 40% of itself
at tt while staying within a hundredth of its margin.

The supply current is bounded at tt only. At ff_hot it reads 12.20 mA in
pad mode and 12.89 mA in mux mode with either tolerance, above the 12 mA
that the row holds at tt; ``signoff sim --corner ff_hot`` takes the row to
that corner, and its exit status of 1 there has that reason alone.

Time steps of the p1db and gate-shift benches
---------------------------------------------

Where the tolerance does not set the steps, the deck's maximum step does.
The p1db bench took steps of at most 10 ps, 1000 a period of its 100 MHz
tone, and now takes 20 ps; the gate-shift bench held 50 ps steps in all
three of its cases, and now holds them only while the 1 GHz tone is on,
and lets the simulator choose its steps while TAP sits at -0.3 V. The
start-up bench took steps of at most 100 ps over its 2.35 us and now
takes 1 ns, as the offset bench does; the clock and comparator edges set
its steps where they matter. Its comparison ran later, on commit
ff60316, with both modes in one command and eleven other runs on the
machine: step gain, calibration time, bias time, supply current, both
search codes and RANGE were the same to five digits in both modes at all
three corners. Run as
above at the three corners, on the netlists of commit ebbf347 (``signoff sim
... BENCH --corner CORNER --samples 0 -j 1``), every printed figure of both
benches was the same to five digits (compression 475, 353.06 and
554.37 mV, output minimum 98.136, 57.669 and 148.96 mV, gate shift -2.0071,
-1.2242 and -35.828 uV, each case's TAP minimum and gate mean as well):

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s before / after, at tt, ss_cold, ff_hot
   * - p1db
     - 85 / 42, 86 / 41, 84 / 40
   * - gate_shift
     - 74 / 49, 65 / 46, 78 / 50
   * - startup, both modes
     - 235 / 157, 225 / 159, 242 / 159

Noise fixtures out of the long runs
-----------------------------------

The offset and re-calibration benches size their noise current from
``.noise`` of the chain and of a second comparator held in its integration
phase, with the integration time from a third comparator that evaluates
once (benches/comparator_noise.spice, benches/noise_size.ctl). Those two
comparators are as large as the chain's own (48 devices each) and stayed in
the circuit through the whole calibration transient, idle, where every
time step still evaluated them. The fixture now sits under
``.if (cmp_noise_fixture == 1)``, and noise_size.ctl sets the parameter to
0 with the noise current, before the ``reset`` that starts the calibration
run. The comparator bench keeps its fixture throughout, as before.

The mismatch of a sample holds across the reset: at tt, seeds 1 and 2 read
the same codes (27 and 25, 35 and 33), offset (-0.16731 and -0.17034 mV)
and raw offset (4.6466 and -1.7866 mV) as the CI run of the deck with the
fixtures in. At the nominal sample, at all three corners and in both
modes, every judged figure (offset, codes A and B, RANGE, raw offset) and
the noise sizing (chain and comparator noise, integration time, noise
current) were the same to five digits, and the comparator bench's figures
at tt too. An offset run took 54 to 59 CPU s in place of 87 to 88 s.
The re-calibration bench read the same offset after its second
calibration at every corner with either setting (0.416563 and 0.416558 mV
at tt, 0.3209028 and 0.3209045 mV at ss_cold, 0.5344579 and 0.5344875 mV at
ff_hot) and code 32, and took 238 to 242 CPU s for its two runs in place of
332 to 376 s.

CPU of each bench in CI
-----------------------

From the CI run named below. Each run's time is the span from the
creation to the last write of its ``run.log``, which bounds the run's CPU
time from above: while signoff ran eight simulations and the make,
Python and OpenROAD processes of the run beside them, a run sometimes
waited for its core, so the sum of the spans exceeds the CPU time of the
whole CI run.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - s each
     - Total (s)
   * - proberail
     - offset
     - 39 (10 samples a corner in pad mode, 3 in mux mode)
     - 52.9 to 62.7
     - 2243.2
   * - proberail
     - startup
     - 6 (both modes, three corners)
     - 90.7 to 96.7
     - 560.4
   * - proberail
     - comparator
     - 13 (three corners, 10 samples at tt)
     - 29.2 to 32.7
     - 401.6
   * - proberail
     - recal
     - 2 (ff_hot, two settings)
     - 87.2 to 144.3
     - 231.5
   * - proberail
     - model
     - 3 (block runs, fit and model runs a corner)
     - 57.4 to 60.5
     - 176.2
   * - proberail
     - gate_shift
     - 3
     - 45.8 to 50.1
     - 145.9
   * - proberail
     - p1db
     - 3
     - 45.6 to 48.6
     - 140.2
   * - proberail
     - flow
     - 1 (OpenROAD on two threads, time on the clock)
     - 130.9
     - 130.9
   * - proberail
     - psrr
     - 60 (10 samples a corner, both modes)
     - 1.3 to 4.4
     - 127.7
   * - proberail
     - cmrr
     - 30
     - 0.6 to 1.6
     - 35.0
   * - proberail
     - trim
     - 3
     - 5.5 to 16.3
     - 29.1
   * - proberail
     - dc
     - 6
     - 0.8 to 2.1
     - 8.9
   * - proberail
     - ac
     - 6
     - 1.0 to 1.7
     - 7.5
   * - proberail
     - noise
     - 3
     - 0.8 to 1.3
     - 3.0
   * - proberail
     - logic
     - 1
     - 1.2
     - 1.2
   * - substrate
     - substrate
     - 6
     - 2.4 to 4.2
     - 20.5
   * - trim_dac
     - trim_dac
     - 10
     - 0.7 to 1.2
     - 9.0
   * - startup
     - startup_block
     - 3
     - 1.2 to 1.3
     - 3.8
   * - sense_pair
     - sense_pair
     - 3
     - 1.1 to 1.2
     - 3.5
   * - noise_schematic
     - noise
     - 3
     - 1.0
     - 3.1
   * - self_bias
     - self_bias
     - 3
     - 0.8 to 0.9
     - 2.7
   * - all
     - benches
     - 
     - 
     - 4284.9

Planted faults
--------------

A fault reruns its row, on a copy of the project with the patch applied, at
every corner and sample of the row. Each fault is therefore aimed at a
short bench or at a row judged at one corner:

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration
     - Row it fails
     - Runs
     - s each
     - Total (s)
   * - term_inverted
     - proberail
     - model_gain
     - 3
     - 51.8 to 64.5
     - 174.7
   * - comparator_polarity
     - proberail
     - comparator_decisions
     - 3
     - 27.8 to 32.6
     - 90.4
   * - tap_shunt_gate
     - proberail
     - gate_shift_tt
     - 1
     - 67.3
     - 67.3
   * - ref_gates_rails
     - proberail
     - psrr_gates
     - 30
     - 1.2 to 3.0
     - 58.2
   * - substrate_well
     - substrate
     - substrate_input
     - 3
     - 3.1 to 9.0
     - 15.9
   * - buffer_wide
     - proberail
     - bandwidth
     - 3
     - 0.9 to 1.3
     - 3.2
   * - buffer_width
     - proberail
     - level_low
     - 3
     - 0.7 to 1.3
     - 3.0
   * - cal_ctrl_rounding
     - proberail
     - logic_bench
     - 1
     - 1.2
     - 1.2
   * - trim_dac_gate
     - trim_dac
     - LVS of trim_dac
     - 1 (the whole fault)
     - 1.7
     - 1.7
   * - all
     - 
     - 
     - 
     - 
     - 415.6

comparator_polarity was aimed at the start-up run in mux mode at tt, which
now runs at every corner. It fails the comparator bench's own row,
comparator_decisions, whose three runs are the shortest transient of the
chain that a comparator fault reaches. The gate-shift row is written as one
row a corner with the same bound, so that tap_shunt_gate reruns the bench
at tt alone, where the shunt's gate on VSS reads -9.97 mV, 66 times the
bound.

CPU of CI
---------

The CI run of commit 622a6d9: ``.ci/run`` on a fresh clone of this
machine with nothing beside it but the shared folder, an empty HOME and
``CI=true``, under ``/usr/bin/time`` (every configuration SIGNOFF PASS,
and proberail SIGNOFF OPEN on psrr and psrr_mux alone, which
signoff/pending lists):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (user and system)
     - On the clock, 8 cores
   * - CI run of commit 622a6d9
     - 4635.1 + 32.2 s = 77.8 min
     - 782.1 s = 13.0 min
   * - the same work again, commit 0f1e715 (text of the docs and of
       signoff/pending changed)
     - 5516.0 + 40.2 s = 92.6 min
     - 914.3 s = 15.2 min
   * - the same work again, commit ff60316 (text only)
     - 5861.5 + 48.6 s = 98.5 min
     - 1001.8 s = 16.7 min
   * - with the start-up bench's 1 ns steps, commit e306b97
     - 6160.2 + 55.0 s = 103.6 min
     - 1064.9 s = 17.7 min
   * - the same work again, commit 3a24406 (text only)
     - 6094.3 + 54.5 s = 102.5 min
     - 1023.3 s = 17.1 min
   * - the same before the steps and noise fixtures, commit 37843b3
     - 6324.7 + 40.1 s = 106.1 min
     - 1010.9 s = 16.8 min
   * - the same with the tolerances alone, commit b1cf2f6
     - 5617.4 + 32.2 s = 94.2 min
     - 929.5 s = 15.5 min

Of the 77.8 CPU-min of commit 622a6d9, the benches take about 71 min and the planted faults
about 7 min (the tables above, by run spans); the build, the tests, DRC,
LVS and extraction of the four drawn blocks take the rest, about 1 to 2
min. The offset bench is still half of the whole.

The runs differ by more than the changes between them. The same work took
77.8 CPU-min at 622a6d9, 92.6 at 0f1e715 and 98.5 at ff60316, every bench
slower in each later run (offset runs of 53 to 63 s, then 58 to 79 s, then
62 to 80 s), with nothing else of ours on the machine; the runs of b1cf2f6
and 37843b3 moved the wrong way for the same reason. The start-up bench's longer steps
took its six runs from 654 to 521 CPU s, and the run of e306b97 still
read 103.6 CPU-min, its offset runs at 67 to 102 s. One offset run alone on
the machine took 54 CPU s at one time of this session and 72 s at another.
The machine's speed under a full load thus moved by about a third over
the session, and at its slowest CI does not stay under the 100 CPU-min,
though it stays under 20 min on the clock (17.7 min) and, on two cores,
at about 52 min inside CI's 120. signoff/pending lists the budget
(ci_room).

What the drawn blocks and the macro must fit in: four block
configurations like the four drawn today (each under 20 CPU s with its
DRC, LVS and extraction), and the chain's transient benches on eight
extracted blocks in place of four. The extraction adds nodes and
capacitors to the same devices, so a run's time grows by the share of
its nodes that the drawing adds; at 20% more a run the offset, start-up,
comparator and re-calibration benches add about 12 CPU-min at the faster
speed and 14 at the slower. At the slower speeds there is no room for that,
and the macro's own checks come on top, so the room for the drawing is
listed in signoff/pending (ci_room) with the budget itself. The offset
bench is the half of CI where a saving would count.

Reading the CPU from a run
--------------------------

signoff's ``report.json`` holds the verdict, the figures and each check's
items with their status and text, but no time for any item or run. The run
folders give it instead. signoff creates each run's ``run.log`` when the run
takes its core and writes it until ngspice exits, so the creation time
(``stat -c %W``) and the modification time of
``build/signoff/NAME/spec/BENCH/RUN/run.log`` bound one run, which is its CPU
time for a single-threaded run on a core of its own. ``run.log.cmd`` and
``run.sp`` are written when the run is queued, before it waits for a core,
and give no start time.

Eight blocks drawn
------------------

With the output buffer, the input switches, the crossbar and the comparator
drawn, the chain simulates all eight blocks from their extractions, and
four configurations of kind analog join CI. Three choices keep CI inside
its budget:

- Every drawn block but the self-bias and the start-up circuit runs from
  its merged extraction (doc/layout.rst). With the output buffer and the
  switches from signoff's own extraction (41, 74 and 16 devices), one
  offset run without mismatch at tt took 134 CPU s in place of 68 s; with
  their merged netlists it took 68 s, and 74 s with the comparator's
  merged netlist added (``signoff sim ... offset --corner tt --samples 0
  -j 1`` under ``time``, one after another on this machine).
- The comparator's offset over mismatch is judged once, on the drawn block
  alone (signoff/comparator.toml, 20 bisection runs of 3.5 to 5.8 s), in
  place of ten 38 s runs of the chain's comparator bench at tt.
- The planted faults on drawn blocks rebuild the layouts (``make netlists
  layout``) and rerun one short bench, as before.

The CI runs of this work (``.ci/run`` on a fresh clone with ../shared
beside it, an empty HOME and ``CI=true``, under ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (user and system)
     - On the clock, 8 cores
   * - commit d7ac579, with a helper's comparator runs on the same machine
     - 5892.9 + 58.4 s = 99.2 min
     - 1221.5 s = 20.4 min
   * - commit e5e86ea, nothing else running
     - 4931.3 + 44.4 s = 82.9 min
     - 877.7 s = 14.6 min
   * - commit cbb7c28, nothing else running but a few scratch ac runs
     - 5726.7 + 53.9 s = 96.3 min
     - 1023.0 s = 17.1 min

The second and third ran nearly the same work (the comparator's drawing
differs), so the machine's speed again accounts for about 15%. Both are
inside 100 CPU-min and 20 min, with little room at the slower end for the
macro. The benches of the run of commit cbb7c28, by run spans:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - s each
     - Total (s)
   * - proberail
     - offset
     - 39
     - 69.5 to 92.2
     - 3136.8
   * - proberail
     - startup
     - 6
     - 76.5 to 91.8
     - 513.4
   * - proberail
     - recal
     - 2
     - 105.4 to 191.4
     - 296.7
   * - proberail
     - model
     - 3
     - 67.6 to 78.2
     - 213.6
   * - proberail
     - psrr
     - 60
     - 1.9 to 25.0
     - 212.3
   * - proberail
     - gate_shift
     - 3
     - 59.2 to 68.3
     - 189.9
   * - proberail
     - p1db
     - 3
     - 53.0 to 55.2
     - 163.2
   * - proberail
     - flow
     - 1
     - 159.9
     - 159.9
   * - proberail
     - comparator
     - 3
     - 35.2 to 37.5
     - 108.1
   * - comparator
     - comparator_offset
     - 20
     - 3.5 to 5.8
     - 91.5
   * - proberail
     - trim
     - 3
     - 7.2 to 48.0
     - 63.8
   * - proberail
     - cmrr
     - 30
     - 0.8 to 4.0
     - 44.1
   * - substrate
     - substrate
     - 6
     - 3.3 to 8.5
     - 33.0
   * - proberail
     - ac
     - 6
     - 1.4 to 10.7
     - 19.2
   * - proberail
     - dc
     - 6
     - 1.3 to 8.8
     - 16.8
   * - trim_dac
     - trim_dac
     - 10
     - 0.5 to 1.3
     - 9.0
   * - startup
     - startup_block
     - 3
     - 1.7
     - 5.2
   * - proberail
     - noise
     - 3
     - 0.9 to 1.1
     - 2.9
   * - noise_schematic
     - noise
     - 3
     - 0.9 to 1.0
     - 2.7
   * - self_bias
     - self_bias
     - 3
     - 0.9
     - 2.7
   * - sense_pair
     - sense_pair
     - 3
     - 0.8 to 0.9
     - 2.5
   * - swap_switches
     - swap_switches
     - 3
     - 0.8
     - 2.4
   * - out_buffer
     - out_buffer
     - 3
     - 0.7
     - 2.2
   * - input_switches
     - input_switches
     - 3
     - 0.5
     - 1.5
   * - proberail
     - logic
     - 1
     - 0.6
     - 0.6
   * - all
     - benches
     - 
     - 
     - 5294.0

Its planted faults (the span of each fault's own runs, without the
rebuild of the copy):

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration
     - Total (s)
   * - term_inverted
     - proberail
     - 222.2
   * - comparator_polarity
     - proberail
     - 108.2
   * - tap_shunt_open
     - proberail
     - 89.6
   * - ref_gates_rails
     - proberail
     - 74.1
   * - substrate_well
     - substrate
     - 13.2
   * - buffer_width
     - proberail
     - 10.7
   * - cal_ctrl_rounding
     - proberail
     - 2.6
   * - crossbar_straight_to_inp
     - swap_switches
     - 2.1
   * - buffer_wide
     - out_buffer
     - 1.6
   * - trim_dac_gate
     - trim_dac
     - 1.4
   * - all
     - 
     - 525.7
