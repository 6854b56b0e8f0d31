Behavioural model of the chain
==============================

The Verilog-A model in ``model/proberail.va`` stands for the sensing chain
from TAP and REF to the two pads, trim DAC and output mode included, so
that long records and the calibration logic can run without the
transistors. OpenVAF compiles it into ``build/model/proberail.osdi`` as part
of ``make``. It holds two modules: ``proberail_chain`` and
``proberail_comparator``.

Equations
---------

The chain takes the input difference with its offset and trim,

    x = V(TAP, REF) + input_offset + (code - 32) * step,

adds white and flicker noise referred to the input, whose density is
noise_white^2 * (1 + noise_corner / f), and shapes it with a tanh that
carries a second-order term:

    y = Vs * cosh(b)^2 * (tanh(x / Vs + b) - tanh(b)).

The factor cosh(b)^2 keeps the small-signal slope at one, so the gain stays
the fitted gain for any b. Its series is x - tanh(b) x^2 / Vs + ..., which
gives the even-order products and the rectified DC shift that the square
law of the output followers makes when only TAP moves (finding 10 of the
review of the first chain).

The sense pair's pole on S1 and S2 (sense_pole) follows, then the output
buffers' pole. Each pad is driven by a Thevenin source of resistance rout
around the output level, with half the differential output of each sign.
Level and gain are those taken into the mode's load, so the open-circuit
source is raised by (rout + rload) / rload. The load current is drawn from
VDD, and the rest of the chain draws supply_current.

The output stage has one set of values for each mode, selected by the MUX
input:

.. list-table:: Output stage by mode
   :header-rows: 1

   * - Mode
     - MUX
     - Load (rload)
     - Parameters
   * - pad
     - low
     - 50 ohm probe
     - gain, level, rout, output_pole, supply_current
   * - mux
     - high
     - 1 Mohm, the pad open
     - gain_mux, level_mux, rout_mux, output_pole_mux, supply_current_mux

In mux mode the IP's own termination sits inside rout_mux and
supply_current_mux. The gain of each mode is the product of the sense
pair's gain and that mode's buffer gain. The parameter names gain and step
are also read by the logic bench.

Each code input and MUX counts as a bit through a tanh 20 mV wide around
half the supply, so a change is continuous in time.

The comparator model drives DEC to V(VDD) * (1 + tanh(sharpness * (V(INP,
INN) - offset))) / 2, with no clock. It is meant for records with the
calibration logic, where the logic samples DEC on its own clock.

.. list-table:: Ports of proberail_chain
   :header-rows: 1

   * - Port
     - Use
   * - TAP, REF
     - inputs, no load
   * - OUTT, OUTR
     - outputs, each into its own pad load
   * - VDD, VSS
     - supply, logic threshold of the code and mode inputs
   * - MUX
     - mode, logic level: low for pad mode, high for mux mode
   * - D5 to D0
     - trim code, logic levels

What the model leaves out:

- the calibration switches and the input capacitance of G1 and G2;
- common-mode response (the outputs move in opposite directions);
- the change of the trim step with code (finding 6 of the review of the
  plan) and the DAC's half-step shift during the swapped search, which a
  testbench must add itself (the records add it at REF);
- noise in a transient, as ngspice's noise sources act in .noise only;
- in mux mode, the termination's own noise and any change of compression,
  since noise and compression are fitted in pad mode.

Parameters
----------

The model bench (``[[bench]] model`` of ``signoff/proberail.toml``, a
command bench running ``benches/model/model.tcl``) takes every parameter
from runs of the blocks that set it, at the corner it is given, and then
holds the composed model to the whole chain in both modes. The drawn blocks
(sense pair, self-bias, start-up circuit and trim DAC) come from their own
extracted layouts, and the input switches, output followers, swap crossbar
and comparator from their schematics, as in the other benches.

There are two block runs:

- The sense pair run (``benches/model/sense_block.spice``) holds the
  self-bias and start-up circuit, the input switches with TAP driven
  through 25 ohm and REF held, the sense pair, the trim DAC at code 32 with
  its centre unit on VSS, and both output buffers into their pad loads, so
  S1 and S2 carry one buffer input each at its working gain. It runs in
  each mode.
- The buffer run (``benches/model/buffer_block.spice``) holds one output
  buffer driven at its input by a source at the sense pair's output level
  from the run above, into the pad load of the mode, with the comparator's
  crossbar switched off on the pad as in the chain. It runs in each mode.
  Without the crossbar the model read 2.13% more bandwidth than the
  transistors at ff_hot once the crossbar was drawn and extracted (CI run
  of commit d7ac579), and 1.71% with it (CI run of commit cbb7c28).

Both runs drive their block inputs (trim code, calibration, centre unit,
termination) through kit cells of the same kinds as the top level. A
scratch run at ff_hot showed why: with the switch gates held by ideal
sources the sense pair run read 3.39 GHz at the pads, against 3.32 GHz
with the calibration drivers and 3.36 GHz with the DAC drivers. The
termination of each run is driven by its own sg13g2_buf_2 from the
bench's MUX level, not by the top level's.

The top level's own elements enter the block runs as they stand in
``spice/proberail.spice``. The bench copies every kit estimate
(cparasitic, Rparasitic, ddnwpsub) of the subcircuit proberail whose nodes
all lie on nets of the run. The sense pair run thus gets the S1 and S2
wires and n-well estimates, the VBP wire, the wires of the calibration and
termination controls and both 2 ohm output paths; the buffer run gets the
2 ohm output path and the termination wire. The swap crossbar and the
comparator, at rest on the pads, are left out of the block runs; adding
them to the sense pair run at ff_hot moved its bandwidth by 0.2%.

.. list-table:: How each parameter is taken
   :header-rows: 1

   * - Parameter
     - Run
     - Fit
   * - gain, gain_mux
     - ac of both runs, 1 MHz to 100 GHz
     - gain of S1 - S2 over the input at 1 MHz (pad mode) times the buffer's gain at 1 MHz in each mode
   * - sense_pole
     - sense pair run, ac, pad mode
     - the -3 dB point of S1 - S2
   * - output_pole, output_pole_mux
     - buffer run, ac, each mode
     - the -3 dB point of the buffer's output
   * - input_offset, step
     - sense pair run, op at codes 32, 0 and 63, pad mode
     - S1 - S2 over the DC slope of the sense pair's transfer; step is the span over 63
   * - noise_white, noise_corner
     - .noise of both runs, 1 kHz to 2 GHz, pad resistors silent, pad mode
     - sense pair density at the input, plus both buffers' densities at their inputs over the sense pair's gain; least squares of density^2 = w^2 (1 + fc / f), 1 kHz to 100 MHz
   * - compression_scale (Vs), even_order (b)
     - DC transfers: sense pair run with TAP over +-800 mV, buffer run over the range of S1 and S2, pad mode
     - the two composed into buffer(S1) - buffer(S2); its 1 dB point for a sine and a2 / a1 of a quartic fit to +-100 mV give Vs and b
   * - level, level_mux, rout, rout_mux
     - buffer run, op and an ac current into the output at 10 MHz, each mode
     - rout from the output impedance less the mode's load
   * - supply_current, supply_current_mux
     - sense pair run, op, each mode
     - supply current less the current into the loads outside the IP

The poles are taken at the -3 dB point of each run. A two-pole fit
through the -3 dB and -20 dB points of the sense pair's response put the
second pole at 735 GHz at tt and found no second real pole at ss_cold,
where the response falls more slowly than one pole, so one pole is fitted.
The buffer's response, driven at its gate, flattens again above about
50 GHz through its gate-source capacitance, which the model leaves out. The 1 dB
point of the shaped tanh is 0.7127 Vs at b = 0 and moves with b, so Vs and
b are solved in turn until both settle. The pad resistors are silent in the
noise runs, because the model's own pad loads make that noise again.

The fitting and measuring procedures are in ``benches/model/fit.tcl`` and
the deck helpers in ``benches/model/decks.tcl``, with their tests in
``tests/cases/model_*.tcl``, and ``tests/cases/model_equations.sp`` checks
the compiled model against the equations above in both modes. The
defaults in ``model/proberail.va`` are the tt fit. The comparator's offset
default is 0 mV, read by the comparator bench at tt with matched devices
(``--samples 0``) on its 0.2 mV staircase.

Checks against the whole chain
------------------------------

The bench then runs the whole chain (``benches/chain_static.spice``, code
32, TAP driven alone through 25 ohm as in the ac bench) and the model with
the same sources and pad loads, in each mode. It prints, pad mode first and
mux mode second:

- gain_error_db, the magnitude of the difference of the two gains at
  10 MHz (row model_gain, 0.5 dB at most);
- bandwidth_error_pct, the magnitude of the difference of the two -3 dB
  bandwidths, each read from a 1 MHz to 50 GHz sweep as the last point
  3 dB under its own gain at 10 MHz, in percent of the chain's.

In pad mode it also prints the input noise from 1 MHz to 2 GHz, the 1 dB
point at 100 MHz from one transient of each tone amplitude, and the
second-order product at 20 MHz of two 20 mV tones at 100 and 120 MHz, each
for the chain and for the model.

Results at the three corners
----------------------------

From ``signoff sim signoff/proberail.toml model --corner CORNER`` at tt,
ss_cold and ff_hot, drawn blocks extracted, the other blocks from their
schematics. The bench took 50, 50 and 46 CPU seconds (user time of the
command, with a second run of the bench sharing the machine), most of it
in the tone transients of the chain.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - sense pair gain (dB)
     - -0.78
     - -0.81
     - -0.79
   * - buffer gain, pad / mux (dB)
     - -5.14 / -4.87
     - -5.36 / -4.97
     - -5.02 / -4.78
   * - gain, pad / mux (dB)
     - -5.91 / -5.64
     - -6.16 / -5.78
     - -5.81 / -5.58
   * - sense_pole (GHz)
     - 2.81
     - 2.32
     - 3.37
   * - output_pole, pad / mux (GHz)
     - 29.6 / 39.9
     - 27.9 / 35.5
     - 30.9 / 42.9
   * - input_offset (mV)
     - 0.41
     - 0.31
     - 0.51
   * - step (mV)
     - 0.811
     - 0.624
     - 1.028
   * - noise_white (nV/sqrt(Hz))
     - 4.24
     - 4.27
     - 4.39
   * - noise_corner (MHz)
     - 22.3
     - 17.1
     - 29.2
   * - 1 dB point of the composed transfer (mV)
     - 447
     - 338
     - 542
   * - compression_scale (mV)
     - 581
     - 442
     - 708
   * - even_order
     - -0.231
     - -0.220
     - -0.224
   * - level, pad / mux (mV)
     - 151.9 / 155.6
     - 117.4 / 123.7
     - 192.9 / 194.4
   * - rout, pad / mux (ohm)
     - 29.6 / 19.5
     - 32.1 / 21.5
     - 28.3 / 18.5
   * - supply_current, pad / mux (mA)
     - 2.55 / 8.80
     - 1.62 / 6.16
     - 3.86 / 12.23

The input offset at code 32 is half a step, because code 32 puts 32 units
on S1 and 31 on S2. It carries no mismatch, as the bench runs without
samples.

.. list-table:: Model against the whole chain
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at 10 MHz, pad: chain / model (dB)
     - -5.912 / -5.910
     - -6.161 / -6.159
     - -5.810 / -5.808
   * - gain at 10 MHz, mux: chain / model (dB)
     - -5.641 / -5.640
     - -5.776 / -5.774
     - -5.578 / -5.576
   * - gain_error_db, pad / mux
     - 0.0017 / 0.0017
     - 0.0017 / 0.0017
     - 0.0018 / 0.0017
   * - -3 dB bandwidth, pad: chain / model (GHz)
     - 2.750 / 2.770
     - 2.276 / 2.287
     - 3.279 / 3.307
   * - -3 dB bandwidth, mux: chain / model (GHz)
     - 2.762 / 2.780
     - 2.290 / 2.292
     - 3.293 / 3.325
   * - bandwidth_error_pct, pad / mux
     - 0.74 / 0.64
     - 0.49 / 0.06
     - 0.86 / 0.97
   * - input noise, chain / model (uV)
     - 206.8 / 207.3
     - 207.9 / 206.9
     - 215.5 / 217.3
   * - input 1 dB point at 100 MHz, chain / model (mV)
     - 483 / 443
     - 368 / 335
     - 572 / 539
   * - second-order product, chain / model (dBc)
     - -43.0 / -42.2
     - -41.1 / -40.2
     - -44.8 / -44.1

The worst gain error is 0.0018 dB at ff_hot in pad mode, and the worst
bandwidth error 0.97% at ff_hot in mux mode. The gain error is small
because the block runs hold every element that sets the midband gain; what
remains is the split at S1 into two runs. The model reads 0.1 to 1% wide.
The crossbar and comparator left out of the block runs account for about
0.2% of it at ff_hot (the scratch run above); the rest was not traced
further.

The model compresses 6 to 9% before the chain at 100 MHz, because its 1 dB
point is taken from the DC transfers: the composed DC transfer matches the
chain's own DC transfer (447 against 448 mV at tt, scratch run), while
the chain compresses later at 100 MHz, the sense pair by 1.2% and the pads
by 3.3% in gain at 500 mV in a scratch run at tt. The second-order product
agrees within 0.9 dB, and the model reads high, as before.

Records
-------

``make model-records`` runs ``sweeps/model_records.toml`` at tt, outside
CI, and writes column files into ``build/records``, each with a header line
of column names. The model keeps its tt defaults (pad mode). The run of
the present model took 122 s on the clock. The figures below are from
that run.

.. list-table:: Record files
   :header-rows: 1

   * - File
     - Columns
     - Source
   * - transfer.dat
     - input_v, transistor_v, model_v
     - DC transfer with TAP alone, +-300 mV; transistors (drawn blocks extracted) and model
   * - dc_shift.dat
     - amplitude_v, transistor_shift_v, model_shift_v
     - differential DC shift under a 100 MHz tone, 0 to 150 mV peak; transistors and model
   * - two_tone_spectrum.dat
     - frequency_hz, magnitude_dbv
     - 2 us of two 20 mV tones at 100 and 120 MHz, rectangular window, 1 MHz bins; model
   * - calibration.dat
     - input_offset_mv, code_a, code_b, code, range, residual_mv, done_us
     - cal_ctrl through d_cosim with the model chain, an ideal crossbar and the comparator model, input offset -28 to +28 mV in 0.5 mV steps

Transfer. The model follows the transistors within 0.21 mV to +-100 mV and
within 1.8% to +-200 mV. At +-300 mV it reads 156.7 and -126.0 mV against
162.9 and -125.1 mV, so it compresses the positive side 3.8% too much.

DC shift. The output shifts by 1.30 mV at 120 mV peak on the transistors
and by 1.39 mV on the model. The model reads 9% high at small amplitudes
and 5% high at 150 mV (2.15 against 2.05 mV). The second-order term is
fitted at DC, and the transistors' even-order term is smaller at 100 MHz,
which is also why the model's second-order product reads high in the
model bench.

Spectrum. Each tone reads -39.9 dBV at the pads, the products at 20 and
220 MHz -82.1 dBV (-42.2 dBc), the second harmonics -88.1 dBV, and the
third-order products at 80 and 140 MHz -111.9 dBV (-72.0 dBc).

Calibration. The calibration logic is ``spice/cal_ctrl_cosim.spice``
through d_cosim, as in the offset bench, and is instantiated once, in
``benches/model/model_calibration.spice``, with MUX of the model and the
logic's mode input held low. The crossbar is ideal, the comparator model
has its 0 mV default, and REF is raised by half a step during the swapped
search for the DAC's centre unit. Every input offset from -24.5 to
+25.0 mV was trimmed to within -0.37 to +0.43 mV, and RANGE stayed low.
From 25.5 mV and from -25.0 mV on a search ends at code 0 or 63 and RANGE
rises; the residual then grows by the offset beyond the span (2.03 mV at
+28 mV, -2.85 mV at -28 mV). Every search was done 1.23 us after the
start, as on the transistors. The rows of ``sweeps/model_records.toml``
hold the residual to the specification's +-1.5 mV within 30 steps of code
32 and the RANGE flag outside 33 steps; both passed.

Planted faults
--------------

``tests/faults/term_inverted.patch`` puts an inverter (sg13g2_inv_2) in
place of the buffer that drives MUX_BUF, the gates of the terminations, in the top level. The termination of
each output is then on in pad mode, beside the 50 ohm probe, and off in
mux mode, where the pad is open. The block runs drive out_buffer's
termination themselves and do not see it, so the model keeps its fit while
the whole chain moves. The model bench on a patched copy, drawn blocks
extracted:

.. list-table:: Model bench with the termination control inverted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain, pad: chain / model (dB)
     - -7.34 / -5.91
     - -7.64 / -6.16
     - -7.25 / -5.81
   * - gain, mux: chain / model (dB)
     - -6.56 / -5.64
     - -6.59 / -5.77
     - -4.44 / -5.58
   * - gain_error_db, pad / mux
     - 1.43 / 0.92
     - 1.48 / 0.82
     - 1.44 / 1.14
   * - bandwidth_error_pct, pad / mux
     - 2.8 / 15856
     - 2.7 / 13173
     - 2.7 / 16592

Row model_gain fails at every corner in both modes. In mux mode the
followers run at leakage into the open pad, and the chain's response
falls 3 dB by 17 to 20 MHz. The clean worktree gave the figures of the
section above. Both were run with ``signoff sim`` on the bench, not with
``signoff run --only faults``.

``tests/faults/buffer_wide.patch`` makes the output follower ten times too
wide (1600 um). On the schematic of the follower, with the drawn blocks
extracted, the ac bench then reads a bandwidth of 1.06, 0.86 and 1.28 GHz
at tt, ss_cold and ff_hot, so the bandwidth row fails at every corner. A
slip inside a block like this one moves the block runs as well, so row
model_gain is not meant to catch it; this fault was not run on the present
model bench. The fault was checked by these runs on a patched copy, not by ``signoff run
--only faults``, which first runs the whole specification on a clean copy.

The series input switch S_T ten times too narrow (2 um) was tried first and
does not fail the bandwidth: the ac bench read 2.83 GHz at tt and 2.31 GHz
at ss_cold, up from 2.77 and 2.29 GHz, because its channel load on G1 falls
more than its resistance rises. Ten times too long (1.3 um) gave 2.02 GHz at
ss_cold, inside the 2 GHz limit.
