Behavioural model of the chain
==============================

The Verilog-A model in ``model/proberail.va`` stands for the sensing chain
from TAP and REF to the two pads, trim DAC included, so that long records
and the calibration logic can run without the transistors. OpenVAF compiles
it into ``build/model/proberail.osdi`` as part of ``make``. It holds two
modules: ``proberail_chain`` and ``proberail_comparator``.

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
law of the output followers makes when only TAP moves (row i of the
review of the first chain). Two real poles (fp1, fp2) follow, and each pad
is driven by a Thevenin source of resistance rout around the output level,
with half the differential output of each sign. Level and gain are those
taken into the 50 ohm pad load, so the open-circuit source is raised by
(rout + 50) / 50. The pad current is drawn from VDD, and the rest of the
chain draws supply_current.

Each code input counts as a bit through a tanh 20 mV wide around half the
supply, so a code change is continuous in time.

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
     - supply, logic threshold of the code inputs
   * - D5 to D0
     - trim code, logic levels

What the model leaves out:

- the calibration switches and the input capacitance of G1 and G2;
- common-mode response (the outputs move in opposite directions);
- the change of the trim step with code (finding 6 of the review of the
  plan) and the DAC's half-step shift during the swapped search, which a
  testbench must add itself (the records add it at REF);
- noise in a transient, as ngspice's noise sources act in .noise only.

Parameters
----------

The model bench (``[[bench]] model`` of ``signoff/proberail.toml``, a
command bench running ``benches/model/model.tcl``) simulates the chain's
blocks at the corner it is given, fits every parameter from those runs,
and then runs the model with them beside the transistors. The drawn blocks
(sense pair, self-bias, start-up circuit and trim DAC) come from their
extracted layouts, and the input switches, output followers, swap crossbar
and comparator from their schematics, as in the other benches. The top
level is ``spice/proberail.spice`` at code 32 with the pad loads
(``benches/chain_static.spice``), with TAP driven through 25 ohm and REF
held.

.. list-table:: How each parameter is taken
   :header-rows: 1

   * - Parameter
     - Run on the transistors
     - Fit
   * - gain, fp1, fp2
     - ac, 1 MHz to 50 GHz
     - gain at 1 MHz; poles through the -3 dB and -20 dB frequencies
   * - noise_white, noise_corner
     - .noise, 1 kHz to 2 GHz, pad resistors silent
     - least squares of density^2 = w^2 (1 + fc / f), 1 kHz to 100 MHz
   * - input_offset, step
     - op at codes 32, 0 and 63
     - differential output over the DC gain
   * - compression_scale (Vs)
     - transient, 100 MHz tone of 10 to 800 mV
     - input 1 dB point, interpolated in dB
   * - even_order (b)
     - DC transfer, TAP alone, +-100 mV
     - a2 / a1 of a quartic fit gives tanh(b) = -Vs a2 / a1
   * - level, rout, supply_current
     - op; ac current into OUTT at 10 MHz
     - rout from the pad impedance less the 50 ohm load

The two poles are placed through the -3 dB and -20 dB points, not by least
squares, because the chain droops by 0.4 dB before 1 GHz: a least-squares
fit traded that droop against the bandwidth and put the -3 dB point 10%
high. The 1 dB point of the shaped tanh is 0.7127 Vs at b = 0 and moves
with b, so Vs and b are solved in turn until both settle. The pad
resistors are silent in the noise run for the fit, because the model's own
pad loads make that noise again.

The fitting and measuring procedures are in ``benches/model/fit.tcl`` with
their tests in ``tests/cases/model_*.tcl``, and
``tests/cases/model_equations.sp`` checks the compiled model against the
equations above. The defaults in ``model/proberail.va`` are the tt fit.
The comparator's offset default is 0 mV, read by the comparator bench at
tt with matched devices (``--samples 0``) on its 0.2 mV staircase.

The bench prints each parameter, then the model's gain at 10 MHz against
the transistors' (row model_gain, 0.5 dB at most), the input noise from
1 MHz to 2 GHz, the 1 dB point of the model from the same sweep, and the
second-order product at 20 MHz of two 20 mV tones at 100 and 120 MHz, from
one transient of each.

Results at the three corners
----------------------------

From ``signoff sim signoff/proberail.toml model --corner CORNER -j 1`` at
tt, ss_cold and ff_hot, drawn blocks extracted. It took 113, 131 and 110
CPU seconds, most of it in the tone transients of the transistors.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - gain (dB)
     - -5.64
     - -5.94
     - -5.46
   * - fp1 (GHz)
     - 2.79
     - 2.30
     - 3.34
   * - fp2 (GHz)
     - 38.9
     - 36.6
     - 36.8
   * - input_offset (mV)
     - 0.41
     - 0.31
     - 0.51
   * - step (mV)
     - 0.811
     - 0.624
     - 1.028
   * - noise_white (nV/sqrt(Hz))
     - 4.23
     - 4.26
     - 4.36
   * - noise_corner (MHz)
     - 22.5
     - 17.2
     - 29.5
   * - input 1 dB point (mV)
     - 481
     - 368
     - 571
   * - compression_scale (mV)
     - 617
     - 475
     - 737
   * - even_order
     - -0.251
     - -0.240
     - -0.240
   * - level (mV)
     - 155.8
     - 119.9
     - 199.4
   * - rout (ohm)
     - 27.1
     - 30.0
     - 25.2
   * - supply_current (mA)
     - 2.55
     - 1.62
     - 3.99

The input offset at code 32 is half a step, because code 32 puts 32 units
on S1 and 31 on S2. It carries no mismatch, as the bench runs without
samples.

.. list-table:: Model against the transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain error at 10 MHz (dB)
     - 0.003
     - 0.003
     - 0.003
   * - input noise, transistors / model (uV)
     - 205.2 / 205.9
     - 206.7 / 205.8
     - 213.3 / 215.3
   * - input 1 dB point, transistors / model (mV)
     - 481 / 479
     - 368 / 366
     - 571 / 567
   * - second-order product, transistors / model (dBc)
     - -42.8 / -42.0
     - -40.9 / -40.1
     - -44.6 / -43.9

The second-order product agrees within 0.8 dB. A model without b would
show none, so the records made with it no longer understate the largest
product. The product is about 2 dB below the review's estimate of -40 dBc.

Records
-------

``make model-records`` runs ``sweeps/model_records.toml`` at tt, outside
CI, and writes column files into ``build/records``, each with a header line
of column names. The model keeps its tt defaults. The run took 288 s.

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

Transfer. The model follows the transistors within 0.14 mV to +-100 mV and
within 1.3% to +-200 mV. At +-300 mV it reads 163.8 and -130.8 mV against
168.3 and -128.6 mV, so it compresses the positive side 2.7% too much.

DC shift. The output shifts by 1.37 mV at 120 mV peak on the transistors
(2.6 mV referred to the input, near the review's 2.7 mV) and by 1.47 mV on
the model. The model reads 9% high at small amplitudes and 5.5% high at
150 mV (2.27 against 2.15 mV). The second-order term is fitted at DC, and
the transistors' even-order term is about 9% smaller at 100 MHz, which is
also the 0.8 dB by which the model's second-order product reads high.

Spectrum. Each tone reads -39.6 dBV at the pads, the products at 20 and
220 MHz -81.6 dBV (-42.0 dBc), the second harmonics -87.7 dBV, and the
third-order products at 80 and 140 MHz -113.0 dBV (-73.3 dBc).

Calibration. The calibration logic is ``spice/cal_ctrl_cosim.spice``
through d_cosim, as in the offset bench, and is instantiated once, in
``benches/model/model_calibration.spice``. The crossbar is ideal, the
comparator model has its 0 mV default, and REF is raised by half a step
during the swapped search for the DAC's centre unit. Every input offset
from -24.5 to +25.0 mV was trimmed to within +-0.43 mV, and RANGE stayed
low. From 25.5 mV and from -25.0 mV on a search ends at code 0 or 63 and
RANGE rises; the residual then grows by the offset beyond the span (2.04
mV at +28 mV). Every search was done 1.23 us after the start, as on the
transistors. The rows of ``sweeps/model_records.toml`` hold the residual to
the specification's +-1.5 mV within 30 steps of code 32 and the RANGE flag
outside 33 steps; both passed.

Planted fault
-------------

``tests/faults/buffer_wide.patch`` makes the output follower ten times too
wide (1600 um). On the schematic of the follower, with the drawn blocks
extracted, the ac bench then reads a bandwidth of 1.06, 0.86 and 1.28 GHz
at tt, ss_cold and ff_hot, so the bandwidth row fails at every corner, and
the model bench at tt moves fp1 from 2.79 to 1.06 GHz (the gain also rises
to -3.0 dB and the level to 304 mV). The fault was checked by these runs on
a patched copy, not by ``signoff run --only faults``, which first runs the
whole specification on a clean copy.

The series input switch S_T ten times too narrow (2 um) was tried first and
does not fail the bandwidth: the ac bench read 2.83 GHz at tt and 2.31 GHz
at ss_cold, up from 2.77 and 2.29 GHz, because its channel load on G1 falls
more than its resistance rises. Ten times too long (1.3 um) gave 2.02 GHz at
ss_cold, inside the 2 GHz limit.
