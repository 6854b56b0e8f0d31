# proberail datasheet

proberail is a DC-coupled ground-bounce monitor for IHP SG13G2 at 1.2 V.
It senses a core-ground tap (TAP) against a quiet reference (REF) from DC
to 2 GHz and drives the difference, at about half amplitude, into two
50 ohm test-pad outputs (OUTT, OUTR). At power-up a calibration trims the
offset of the whole chain, buffers and comparator included, through a
6-bit current DAC. The trimmed code is then held, and a re-calibration can
be requested at any time.

```
 TAP --[S_T]--+ G1                    S1                 OUTT -- pad -- 50R
              |        +-----------+      +----------+    |
            [S_C] cal  | sense_pair|------|out_buffer|----+----+
              |        | M1..M4    |      +----------+         |
 REF --[S_R]--+ G2     |           |      +----------+    +----|-[swap]-- comparator -- DEC
                       |           |------|out_buffer|----+    |
                       +-----------+ S2   +----------+    OUTR-+-- pad -- 50R
        self_bias + startup --VBP--> sense_pair, trim_dac
        trim_dac: code x Iu --> S1, (63 - code) x Iu --> S2
        cal_ctrl: CAL, SWAP, CMP_EN, D[5:0] <-- DEC;  clk, rst_n, recal, override
```

The sensing pair is two PMOS source followers with their bodies on their
sources, so the follower gain stays near one, biased by a constant-gm
self-bias with a start-up circuit. NMOS followers drive the pads about
150 mV above ground. A PMOS-input StrongARM comparator reads the two pad
outputs through a swap crossbar, and the calibration logic (cal_ctrl) runs
two successive-approximation searches, the second with the comparator's
inputs swapped, and applies the rounded mean of the two codes, so the
comparator's own offset cancels.

## Pins

| Pin | Dir | Level | Timing and use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Quiet analog supply and ground. |
| TAP | in | within +-120 mV of REF | Sensed ground tap, DC coupled. |
| REF | in | near VSS | Quiet reference. |
| OUTT, OUTR | out | 90 to 250 mV DC | Each into a 50 ohm pad. The signal is OUTT - OUTR, about half of TAP - REF. |
| clk | in | CMOS, VDD | 100 MHz, 50% duty. The comparator evaluates while clk is low. |
| rst_n | in | active low | Held low until VDD is valid, then released. Asserts asynchronously and is released through two synchronizer stages. |
| recal | in | rising edge | Re-calibration request, through two synchronizer stages. Held high for two cycles at least. |
| mux_mode | in | high: mux mode | Output mode, through two synchronizer stages. Low with the 50 ohm probe on the pads, high with the pads open. Either edge starts a new calibration. |
| override_en | in | active high | Code override, through two synchronizer stages. |
| override_code[5:0] | in | binary | Code applied while the override is on. Must be stable before override_en rises. |
| done | out | active high | A calibrated or overriding code is applied and TAP is connected. |
| range | out | active high | A search ended at 0 or 63, so the offset may lie outside the trim span. |
| code_a[5:0], code_b[5:0] | out | binary | Results of the straight and swapped searches, for readout. |

D[5:0], CAL, SWAP, CMP_EN and DEC join the analog block and cal_ctrl inside
the IP through kit buffer cells, and mux_mode drives both cal_ctrl and the
analog block's MUX pin.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 100 C |
| Clock | 100 MHz, 50% duty |
| TAP and REF source | 25 ohm, edges of 50 ps or slower |
| Output load, pad mode | pad model and 50 ohm to ground on each of OUTT and OUTR |
| Output load, mux mode | pad model and the analog mux's 30 fF, no DC load |
| Input range | TAP within +-120 mV of REF for 1 dB compression or less |

## Output modes

The NMOS output followers are biased by their load. In pad mode (mux_mode
low) the 50 ohm probe on each pad sets about 3 mA in each follower. In mux
mode (mux_mode high) the pads are open and each output switches in an
on-chip termination, an rppd resistor in series with an NMOS switch to VSS,
about 50 ohm in all at tt. The termination is sized to the probe, so the
level, gain, bandwidth and supply current of the two modes agree, and the
comparator sees the same input level and source resistance during
calibration. Its resistance follows the rppd corner (about +-10%), so the
mux-mode level moves a little more than the pad-mode level across corners.

| Mode | mux_mode | Probe | Termination | Level at tt, code 32 |
|---|---|---|---|---|
| pad | low | 50 ohm on each pad | off | 152 mV |
| mux | high | none, pads open | on | 156 mV |

The integrator must set mux_mode to match the pads:
- With a probe attached, mux_mode must be low. In mux mode the probe and
  the termination together load each output with about 25 ohm.
- With the pads open, mux_mode must be high. In pad mode the followers then
  run at leakage and the outputs rise to about 0.5 V.
- A code found in one mode is off in the other, so either edge of mux_mode
  starts a new calibration, with the same timing as a recal request. The
  probe must be in its final state when mux_mode changes, or a recal must
  follow once it is.

Mux mode with the probe left on is an integration error that no flag
reports: calibration still ends with RANGE low, but the gain reads about
2 dB low. Its figures, from `make probe-on` (mux_mode high, 50 ohm on each
pad, codes 0, 32 and 63; sense pair, self-bias, start-up circuit and trim
DAC extracted, the other blocks from their schematics):

| Corner | Level (mV) | Gain (dB) | Supply current (mA) | Current into each probe (mA) |
|---|---|---|---|---|
| tt | 108.7 to 120.0 | -7.47 to -7.29 | 11.93 | 2.17 to 2.40 |
| ss, 1.08 V, -20 C | 76.3 to 84.4 | -8.05 to -7.85 | 7.88 | 1.53 to 1.69 |
| ff, 1.32 V, 100 C | 147.1 to 162.0 | -7.22 to -7.06 | 17.28 | 2.94 to 3.24 |
| sf, 1.08 V, -20 C | 62.8 to 71.3 | -8.76 to -8.45 | 7.46 | 1.26 to 1.43 |
| fs, 1.32 V, 100 C, passives at bcs | 176.6 to 192.1 | -6.85 to -6.76 | 19.54 | 3.53 to 3.84 |

Each output then carries its termination and the probe in parallel, about
7.3 mA a follower at fs, 1.32 V, 100 C (the review of the mux mode in
doc/design_review.rst). The termination switch, its
resistor and the output path are sized for that current with margin
(spice/proberail.spice, out_buffer), so the state does no harm; it reads
wrong. At tt the supply current stays under the 12 mA of the
specification by 0.07 mA.

## Operation

At power-up rst_n is held low until VDD is valid. After its release the
logic waits 64 cycles for the self-bias, then runs search A (inputs
straight) and search B (inputs swapped), 24 cycles each with four cycles
between them, and applies (A + B + 1) >> 1 two cycles later. done rises on
the 118th rising edge of clk after the release, 1.18 us at 100 MHz. During
calibration CAL opens the tap switch S_T and shorts both gates to REF, so
the outputs carry no signal until done rises. S_T is a T-switch whose
midpoint is shunted to REF while CAL is high, so a tap that swings below
ground during a re-calibration leaks into REF, which both gates share. Each bit is decided by a
majority of three comparisons after one settling cycle.

A rising edge of recal while done is high starts a new calibration. done
falls on the third rising edge after the request, the tap is disconnected,
and done rises again 58 cycles (0.58 us) later with the new code. A request
while a calibration runs is ignored. A change of mux_mode acts like a
request, except that a change while a calibration runs starts it over,
and one inside the 64-cycle wait after reset is absorbed by that wait.

While override_en is high and no calibration runs, the DAC takes
override_code, for a test engineer who sweeps the trim or sets a known
code; when it falls the calibrated code returns. done stays high, and the
tap stays connected.

range rises when either search ends at code 0 or 63. The chain's offset
then lies outside the trim span (+-20.3 mV referred to the input at
ss_cold, +-26.4 mV at tt and +-33.8 mV at ff_hot), and the offset after
calibration is not bounded.

The cycle-by-cycle sequence is in doc/cal_ctrl.md.

## Results

Each figure names its run and its source. "Extracted" means that the run
simulated all eight analog blocks from their drawn layouts (capacitance
only) and the kit's standard cells of the top level from their schematics; "schematic" means every block from its schematic; "model" is the
Verilog-A model. Unless another run is named, the figures come from the
whole `signoff run` of each configuration in one `.ci/run` on a fresh
clone on this machine (commit cbb7c28), in which every configuration ended
SIGNOFF PASS but proberail, SIGNOFF OPEN on the two supply-rejection rows,
and comparator, SIGNOFF OPEN on its offset sigma, which signoff/pending
lists,
and give the worst value at each of the corners tt (1.2 V, 25 C), ss_cold
(ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 100 C). Figures are in pad mode
unless the row says mux mode.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Midband differential gain, worst code | -10 dB min | -5.97 dB | -6.42 dB | -5.75 dB | extracted |
| Midband differential gain, mux mode | -10 dB min | -5.69 dB | -6.01 dB | -5.51 dB | extracted |
| -3 dB bandwidth, worst of codes 0, 32, 63, TAP alone | 2 GHz min | 2.43 GHz | 2.07 GHz | 2.80 GHz | extracted |
| -3 dB bandwidth, mux mode | 2 GHz min | 2.49 GHz | 2.12 GHz | 2.87 GHz | extracted |
| Input noise, 1 MHz to 2 GHz (.noise estimate) | 300 uV max | 208.4 uV | 211.1 uV | 218.0 uV | extracted |
| Input noise, 1 MHz to 2 GHz (.noise estimate) | 300 uV max | 206.0 uV | 208.3 uV | 216.0 uV | schematic, signoff/noise_schematic.toml (commit b5b540b) |
| Offset after calibration, range of 10 samples, noise acting | +-1.5 mV | -0.69 to +0.66 mV | -0.33 to +0.28 mV | -0.58 to +0.56 mV | extracted |
| Offset after calibration, mux mode, 3 samples | +-1.5 mV | -0.05 to +0.59 mV | -0.18 to +0.13 mV | -0.10 to -0.05 mV | extracted |
| Offset before trim, range of 10 samples | | -12.0 to +3.2 mV | -7.3 to +4.5 mV | -17.4 to +4.2 mV | extracted |
| Output DC level, each pad, codes 0, 32 and 63 | 90 to 250 mV | 145.5 to 158.9 mV | 102.8 to 112.6 mV | 196.4 to 214.0 mV | extracted |
| Output DC level, mux mode | 90 to 250 mV | 149.2 to 163.0 mV | 108.7 to 119.0 mV | 198.0 to 216.0 mV | extracted |
| Input 1 dB compression, 100 MHz | 120 mV min | 475 mV | 353 mV | 554 mV | extracted |
| Lowest output at 120 mV peak, 100 MHz | 40 mV min | 98.1 mV | 57.7 mV | 149.0 mV | extracted |
| Trim step referred to the input | 1.3 mV max | 0.84 mV | 0.65 mV | 1.07 mV | extracted |
| Trim span referred to the input (about +-40 mV in the specification) | | +-26.4 mV | +-20.3 mV | +-33.8 mV | extracted |
| Calibration done after VDD at 90% of a 1 us ramp | 2 us max | 1.23 us | 1.23 us | 1.23 us | extracted, logic in Verilator |
| Self-bias settled within 10% after VDD at 90% | 2 us max | 0 us | 0 us | 0 us | extracted |
| Gain of a 40 mV TAP step after calibration | -10 dB min | -5.77 dB | -6.17 dB | -5.60 dB | extracted, logic in Verilator |
| Gain of a 40 mV TAP step after calibration, mux mode | -10 dB min | -5.50 dB | -5.77 dB | -5.35 dB | extracted, logic in Verilator |
| RANGE after the power-up calibration, both modes | 0 | 0 | 0 | 0 | extracted, logic in Verilator |
| Supply current after calibration | 12 mA max | 8.69 mA | | | extracted |
| Supply current after calibration, mux mode | 12 mA max | 8.85 mA | | | extracted |
| Offset after a re-calibration with TAP at -0.3 V, and with a 250 mV 1 GHz tone | +-1.5 mV | | | -0.53 mV, +0.53 mV | extracted, logic in Verilator |
| Mean G1 - G2 with cal high, TAP at -0.3 V, a 250 mV 1 GHz tone, or both | +-0.15 mV | -0.003 mV | -0.002 mV | -0.035 mV | extracted |
| Supply rejection, 100 MHz and 1 GHz, codes 0, 32, 63, 10 samples | 40 dB min | 26.9 dB | 25.8 dB | 27.6 dB | extracted, not met |
| Supply rejection, mux mode | 40 dB min | 26.9 dB | 25.9 dB | 27.6 dB | extracted, not met |
| G1 - G2 in percent of a VDD ripple, 10 samples | 0.5% max | 0.14% | 0.14% | 0.16% | extracted |
| Comparator noise at its inputs (.noise estimate) | | 90.5 uV | 71.0 uV | 117.6 uV | extracted |
| Substrate to input, per volt of local substrate, worst code and frequency | 0.5% max | 0.292% | 0.285% | 0.296% | schematic, signoff/substrate.toml (commit b5b540b) |
| Substrate to input, mux mode | 0.5% max | 0.266% | 0.271% | 0.268% | schematic, signoff/substrate.toml (commit b5b540b) |
| Common-mode rejection at 100 MHz, worst of 10 samples (stretch) | 30 dB | 46.1 dB | 46.6 dB | 46.1 dB | extracted |
| Model midband gain against the transistors, both modes | 0.5 dB max | 0.0018 dB | 0.0031 dB | 0.0018 dB | model and extracted |
| Model bandwidth against the transistors, both modes | 2% max | 1.62% | 1.42% | 1.71% | model and extracted |
| Logic bench failures | 0 | 0 | | | Icarus, cal_ctrl RTL |
| Unknown outputs after reset | 0 | 0 | | | Icarus, cal_ctrl RTL |
| Routed cal_ctrl: violations | 0 | 0 | | | OpenROAD flow |
| Setup and hold slack, slow corner, 5% derate | 0 min | 0.187 / 0.364 ns | | | OpenROAD flow |
| Setup and hold slack, fast corner, 5% derate | 0 min | 0.556 / 0.123 ns | | | OpenROAD flow |

The self-bias is within 10% of its final current before VDD reaches 90%,
so its row reads 0 us. The bandwidth misses the 3 GHz stretch goal at
tt and ss_cold. The trim span is short of the specification's +-40 mV
because the step follows the constant-gm bias. The supply rejection misses
its 40 dB at the end codes, where the trim current sets the two followers'
gm apart and a VDD ripple that reaches both branches as common mode turns
partly differential (doc/failures/supply_rejection.rst); at code 32 it
reads 36.5 to 65.5 dB over the samples and corners.

## Offset and mismatch

The offset row of the sign-off run holds 10 mismatch samples at each
corner in pad mode (seeds 1 to 10) and 3 in mux mode. A longer run outside
CI, `make mismatch`, runs the same offset bench over 30 samples at each
corner in both modes with another draw (seeds 20001 to 20030), sense pair,
self-bias, start-up circuit and trim DAC extracted, noise acting; its
summary (scripts/mismatch_summary.tcl) is in doc/mismatch.rst. The table is
that run of commit ebbf347, before the last four blocks were drawn; it was
not run again with all eight extracted.

| Corner | Mode | Raw offset sigma | code_a, code_b | RANGE | Calibrated mean | Calibrated sigma | Calibrated worst |
|---|---|---|---|---|---|---|---|
| tt | pad | 5.01 mV | 14 to 40, 16 to 43 | 0 of 30 | -0.05 mV | 0.35 mV | +0.72 mV |
| tt | mux | 4.95 mV | 14 to 40, 16 to 43 | 0 of 30 | -0.08 mV | 0.31 mV | -0.89 mV |
| ss_cold | pad | 4.54 mV | 10 to 42, 13 to 46 | 0 of 30 | -0.01 mV | 0.26 mV | -0.55 mV |
| ss_cold | mux | 4.52 mV | 11 to 42, 12 to 46 | 0 of 30 | +0.08 mV | 0.26 mV | +0.60 mV |
| ff_hot | pad | 5.86 mV | 18 to 39, 19 to 42 | 0 of 30 | +0.05 mV | 0.49 mV | +1.08 mV |
| ff_hot | mux | 5.73 mV | 18 to 38, 20 to 42 | 0 of 30 | +0.12 mV | 0.45 mV | +1.45 mV |

All 180 samples of the longer run lie within +-1.5 mV after calibration, at
the temperature of the calibration; the worst, +1.45 mV at ff_hot in mux
mode, is 0.05 mV inside the limit. The trim span covers the raw offset and
the comparator's offset by 5.04, 4.22 and 5.30 sigma at tt, ss_cold and
ff_hot (doc/mismatch.rst).

## Temperature drift and re-calibration

The calibration finds its code at one temperature, and the trimmed offset
then drifts, because the trim step grows with temperature (0.62 mV at
ss_cold to 1.03 mV at ff_hot) while the raw offset barely moves. `make
drift` (tt, 24 mismatch samples, op runs, drawn blocks extracted) holds the
nearest code found at 25 C and reads the offset at other temperatures,
less the offset at 25 C:

| Temperature change from 25 C | Sigma | Range over 24 samples |
|---|---|---|
| +10 K | 0.112 mV | -0.18 to +0.23 mV |
| +20 K | 0.224 mV | -0.36 to +0.45 mV |
| +40 K | 0.452 mV | -0.72 to +0.92 mV |
| +75 K | 0.858 mV | -1.39 to +1.74 mV |
| -45 K | 0.495 mV | -1.00 to +0.84 mV |

The drift is linear in the temperature change, 11.2 uV/K in sigma and
23 uV/K at worst of the 24 samples. The sigmas were computed from the
run's values.csv. A code found at -20 C and read at 100 C gives a sigma of
1.49 mV, with 6 of 24 samples outside +-1.5 mV.

The residual after calibration reaches -1.11 mV at ff_hot in the longer
mismatch run, which leaves 0.39 mV of the +-1.5 mV limit for drift. At
three times the drift sigma (34 uV/K) that is 11.6 K, and at the worst of
the 24 drift samples 17 K. **Request a re-calibration (recal) whenever the
die temperature has moved by more than 10 K since the last calibration.**
It takes 0.58 us, during which the tap is disconnected and done is low.
The drift was measured at tt, where the step is 0.81 mV; at ff_hot the
step is 1.03 mV, and the drift there was not run.

## Even-order distortion

Only TAP moves in use, so the square law of the output followers into
50 ohm is not cancelled. Two tones of 20 mV at 100 and 120 MHz give a
second-order product at 20 MHz of -42.8, -40.9 and -44.6 dBc at tt,
ss_cold and ff_hot (model bench, extracted), and a tone rectifies into a
DC shift of the differential output. From `make model-records` at tt
(100 MHz tone at TAP, REF held):

| Tone amplitude, peak | DC shift at the pads, extracted | Referred to the input | Model |
|---|---|---|---|
| 20 mV | 0.04 mV | 0.07 mV | 0.04 mV |
| 50 mV | 0.24 mV | 0.45 mV | 0.26 mV |
| 80 mV | 0.61 mV | 1.16 mV | 0.66 mV |
| 100 mV | 0.95 mV | 1.82 mV | 1.03 mV |
| 120 mV | 1.37 mV | 2.63 mV | 1.47 mV |
| 150 mV | 2.15 mV | 4.12 mV | 2.27 mV |

The shift grows as the square of the amplitude. Above about 90 mV of peak
bounce it exceeds the calibrated offset limit, so the average of a large
bounce waveform reads high by this amount and must be corrected with the
table, or read from the peak-to-peak swing.

## Behavioural model

model/proberail.va holds a Verilog-A model of the chain (gain, two poles,
input offset, trim input, white and flicker input noise, and tanh
compression with a second-order term), with a MUX input that selects the
output stage of each mode, and a model of the comparator. The model bench
of the sign-off run fits every parameter from block runs at each corner:
the sense pair with the input switches, DAC and buffer inputs, and one
buffer into the load of each mode (doc/model.rst). It is then held to the
whole extracted chain:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Chain gain, pad / mux | -5.91 / -5.64 dB | -6.16 / -5.78 dB | -5.81 / -5.58 dB |
| Gain error, worst mode | 0.0018 dB | 0.0017 dB | 0.0018 dB |
| Bandwidth error, worst mode | 0.68% | 0.56% | 1.00% |
| Input 1 dB point at 100 MHz, chain / model | 480 / 442 mV | 369 / 335 mV | 556 / 527 mV |
| Second-order product, chain / model | -43.0 / -42.2 dBc | -41.1 / -40.2 dBc | -44.8 / -44.1 dBc |

The model compresses 6 to 9% early, because its 1 dB point comes from the
DC transfers of the blocks. It leaves out the calibration switches, the
common-mode response, the termination's own noise, the change of the trim
step with code and noise in a transient.

## Calibration logic

cal_ctrl (rtl/cal_ctrl.sv and rtl/cal_ctrl_select.sv) goes through the
PDK's stock OpenROAD flow at 100 MHz (`make flow`, doc/flow.rst): 439
cells, 52 of them registers, on a 140.16 x 137.34 um block, routed with no
violation, with the slack given above. Its self-checking testbench in
Icarus runs 122 cases around a behavioural chain that takes the gain, step
and comparator offset of the Verilog-A model, and the reset test samples
every output 257 times (benches/logic/). `make recal` runs a
re-calibration request and the override on the extracted chain at the
three corners and three mismatch samples at tt: done fell for 58 cycles,
and the code after the request was within one step of the first
(doc/cal_ctrl.md).

## Curves

The PNGs are written by scripts/datasheet_plots.tcl (`make datasheet-png`)
from the data files of a whole sign-off run and from the records of `make
model-records`. The gain, noise, compression and start-up curves come
from the CI run of commit cbb7c28 (the trim curve, unchanged, from that of
commit 622a6d9). The transfer and DC-shift curves come
from model records made before the mux mode, the output path estimate, the
T-switch, the resized core and the drawing of the last four blocks, and
were not drawn again.

| Curve | Source |
|---|---|
| ![gain](datasheet/gain_frequency.png) | gain against frequency at code 32, TAP driven alone, three corners, extracted (ac bench) |
| ![noise](datasheet/input_noise.png) | input-referred noise density, three corners, extracted (noise bench, .noise) |
| ![compression](datasheet/compression.png) | gain at 100 MHz against input amplitude, three corners, extracted (p1db bench) |
| ![trim](datasheet/trim_transfer.png) | output offset referred to the input against trim code, three corners, extracted (trim bench) |
| ![startup](datasheet/startup.png) | supply ramp, bias current, trim code, output and DONE through start-up and calibration at tt, extracted with the logic in Verilator (startup bench) |
| ![transfer](datasheet/transfer.png) | DC transfer with TAP alone to +-300 mV at tt, extracted and model (model records) |
| ![dc shift](datasheet/dc_shift.png) | rectified DC shift against tone amplitude at tt, extracted and model (model records) |

## Layout

| Block | Size | Picture |
|---|---|---|
| sense_pair | 30.2 x 33.3 um | ![sense_pair](layout/sense_pair.png) |
| self_bias | 39.5 x 15.4 um | ![self_bias](layout/self_bias.png) |
| startup | 21.3 x 5.2 um | ![startup](layout/startup.png) |
| trim_dac | 41.6 x 28.2 um | ![trim_dac](layout/trim_dac.png) |
| out_buffer | 31.6 x 32.5 um | ![out_buffer](layout/out_buffer.png) |
| input_switches | 23.1 x 14.4 um | ![input_switches](layout/input_switches.png) |
| swap_switches | 14.1 x 8.3 um | ![swap_switches](layout/swap_switches.png) |
| comparator | 62.6 x 31.4 um | ![comparator](layout/comparator.png) |
| cal_ctrl, routed | 140.16 x 137.34 um | ![cal_ctrl](layout/cal_ctrl.png) |

Each drawn block passes the PDK's KLayout DRC deck and LVS in its own
configuration (signoff/sense_pair.toml and the like), and the chain
simulates all eight from their extractions. The blocks are not yet placed
together, so the wires between them are still estimates
(spice/wire_estimates.spice).

## Limits of this data

- Noise figures are .noise estimates. ngspice's devices are silent in
  transient, so the offset and recal benches add one seeded current at one
  pad, sized from .noise of the chain and of a comparator held in its
  integration phase.
- The level at the skew crossings leaves the 90 to 250 mV window: 88.2 mV
  at sf, 1.08 V, -20 C (pad mode, code 0) and 252.2 mV at fs, 1.32 V,
  100 C with the passives at bcs (mux mode, code 63) at nominal, and over
  30 mismatch samples down to 78.4 mV and up to 266.7 mV (`make
  level-window`, doc/crossings.rst).
- The bandwidth misses the 2.4 GHz design aim at ss_cold (2.07 GHz).
- The supply rejection misses 40 dB at the end codes (25.8 dB at worst).
- The drawn comparator's offset sigma, 1.045 mV over 20 samples at tt,
  misses its 1 mV budget; the calibrated offset of the chain holds with it.
- The substrate figure comes from the schematic netlists with every body on
  one node, through a stated estimate (doc/substrate.rst).
- The cell count of cal_ctrl above (439) is from the flow before the
  mux_mode input. The flow with it synthesised 415 cells before placement,
  52 of them registers (`make flow`, synth_stat), and its routed count was
  not read. The slack above is from the sign-off run.
