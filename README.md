# proberail

proberail is a DC-coupled ground-bounce monitor for IHP SG13G2 at 1.2 V. It
senses a core-ground tap (TAP) against a quiet reference (REF) from DC to
2 GHz and drives the difference, at about half amplitude, into two 50 ohm
test-pad outputs (OUTT, OUTR) and the chip's analog mux. At power-up a
double successive-approximation search trims the offset of the whole chain
through a 6-bit current DAC.

```
 TAP --[S_T]--+ G1                    S1                 OUTT -- pad -- 50R
              |        +-----------+      +----------+    |
            [S_C] cal  | sense_pair|------|out_buffer|----+----+
              |        | M1..M4    |      +----------+         |
 REF --[S_R]--+ G2     |           |      +----------+    +----|-[swap]-- comparator -- DEC
                       |           |------|out_buffer|----+    |
                       +-----------+ S2   +----------+    OUTR-+-- pad -- 50R
        self_bias + startup --VBP--> sense_pair, trim_dac
        trim_dac: code x Iu --> S1,  (63 - code) x Iu --> S2
        cal_ctrl (SystemVerilog): CAL, SWAP, CMP_EN, D[5:0] <-- DEC
```

The sensing pair is two PMOS source followers with their bodies tied to
their sources, so the follower gain stays near one. A constant-gm self-bias
with a start-up circuit sets their current sources, and NMOS followers drive
the pads about 150 mV above ground. For calibration a T-switch opens the
tap, with its midpoint shunted to the reference so that a tap below ground
leaks into REF and not into the gate, and both gates sit on the
reference. A PMOS-input StrongARM
comparator reads the two pad outputs through a swap crossbar, and cal_ctrl
runs one search with the inputs straight and one with them swapped, then
applies the rounded mean of the two codes.

## Results

Figures from the whole `signoff run` of each configuration in one `.ci/run`
on a fresh clone of this machine (commit cbb7c28; every configuration
SIGNOFF PASS but proberail, SIGNOFF OPEN on the two supply-rejection rows,
and comparator, SIGNOFF OPEN on its offset sigma, which signoff/pending
lists), worst value over the three corners tt,
ss_cold and ff_hot, and over the mismatch samples of each row that has them
(10 at each corner in pad mode, 3 in mux mode). The run simulates all
eight analog blocks from the extraction of their drawn layouts
(capacitance only; all but the self-bias and the start-up circuit with
parallel fingers merged, doc/layout.rst) and the kit's standard cells of
the top level from their schematics.
The Source column says which. The tool's own table labels every status "on
the schematic" (the top level is a schematic); the extracted blocks are read
in the netlists it simulates (`cells.spice` of each run, whose drawn cells
are headed "extracted by the project" and "extracted by Magic").

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| step gain of the whole chain after calibration | -10 dB min | -6.17 dB | ss_cold | extracted |
| midband gain | -10 dB min | -6.42 dB | ss_cold | extracted |
| -3 dB bandwidth, worst of codes 0, 32 and 63, TAP alone | 2 GHz min | 2.07 GHz | ss_cold | extracted |
| input noise, 1 MHz to 2 GHz (.noise estimate) | 300 uV max | 218.0 uV | ff_hot | extracted |
| input noise, 1 MHz to 2 GHz (.noise estimate) | 300 uV max | 216.0 uV | ff_hot | schematic, signoff/noise_schematic.toml (commit b5b540b) |
| offset after calibration, noise acting | +-1.5 mV | -0.69 mV | tt | extracted |
| offset before trim (reported) | | -17.4 mV | ff_hot | extracted |
| output DC level | 90 to 250 mV | 102.8 to 214.0 mV | ss_cold, ff_hot | extracted |
| input 1 dB compression, 100 MHz | 120 mV min | 353 mV | ss_cold | extracted |
| output minimum at 120 mV peak | 40 mV min | 57.7 mV | ss_cold | extracted |
| trim LSB | 1.3 mV max | 1.07 mV | ff_hot | extracted |
| calibration time after VDD at 90% | 2 us max | 1.23 us | all | extracted |
| self-bias settled after VDD at 90% | 2 us max | 0 us | all | extracted |
| supply current at tt | 12 mA max | 8.69 mA | tt | extracted |
| common-mode rejection, 100 MHz (stretch) | 30 dB | 46.1 dB | ff_hot | extracted |
| -3 dB bandwidth (stretch) | 3 GHz | 2.07 GHz, missed | ss_cold | extracted |
| comparator offset alone, sigma of 20 samples at tt | 1 mV max | 1.045 mV, not met | tt | extracted |
| comparator noise, at its inputs (.noise estimate) | 300 uV max | 117.6 uV | ff_hot | extracted |
| Verilog-A model midband gain against the transistors, both modes | 0.5 dB max | 0.0031 dB | ss_cold | model and extracted |
| Verilog-A model bandwidth against the transistors, both modes | 2% max | 1.71% | ff_hot | model and extracted |
| RANGE after calibration, start-up and offset runs | 0 | 0 | all | extracted |
| code A - B over the offset samples | -17..15, -20..18, -17..15 | -4..4, -5..5, -5..3 | tt, ss_cold, ff_hot | extracted |
| mux mode: output DC level | 90 to 250 mV | 108.7 to 216.0 mV | ss_cold, ff_hot | extracted |
| mux mode: midband gain | -10 dB min | -6.01 dB | ss_cold | extracted |
| mux mode: -3 dB bandwidth, TAP alone | 2 GHz min | 2.12 GHz | ss_cold | extracted |
| mux mode: step gain after start-up | -10 dB min | -5.77 dB | ss_cold | extracted |
| mux mode: supply current at tt | 12 mA max | 8.85 mA | tt | extracted |
| mux mode: offset after calibration, 3 samples | +-1.5 mV | +0.59 mV | tt | extracted |
| offset after a re-calibration with TAP at -0.3 V, and with a 250 mV 1 GHz tone | +-1.5 mV | -0.53 mV, +0.53 mV | ff_hot | extracted |
| G1 - G2 during calibration with TAP at -0.3 V, a 250 mV 1 GHz tone, and both | +-0.15 mV | -0.035 mV | ff_hot | extracted |
| supply rejection, 100 MHz and 1 GHz, codes 0, 32 and 63, 10 samples | 40 dB min | 25.79 dB, not met | ss_cold | extracted |
| supply rejection, mux mode | 40 dB min | 25.89 dB, not met | ss_cold | extracted |
| G1 - G2 in percent of a VDD ripple | 0.5% max | 0.16% | ff_hot | extracted |
| substrate to input, per volt of local substrate | 0.5% max | 0.296% | ff_hot | schematic, signoff/substrate.toml (commit b5b540b) |
| substrate to input, mux mode | 0.5% max | 0.271% | ss_cold | schematic, signoff/substrate.toml (commit b5b540b) |
| failed checks of the logic bench | 0 max | 0 | | Icarus, RTL |
| outputs unknown after reset | 0 max | 0 | | Icarus, RTL |
| violations of the routed cal_ctrl | 0 max | 0 | | OpenROAD flow |
| setup / hold slack, slow corner, 5% derate | 0 min | 0.187 / 0.364 ns | slow | OpenROAD flow |
| setup / hold slack, fast corner, 5% derate | 0 min | 0.556 / 0.123 ns | fast | OpenROAD flow |

No search ends at 0 or 63 in any run. The raw offset reaches -17.4 mV at
ff_hot; with all eight blocks extracted the mismatch draws fall on the
devices in another order than before, so the samples are a new draw. The self-bias is within 10% of its final current before VDD
reaches 90%, so the bias row reads 0 us. The trim span referred to the
input is +-26.4 mV at tt, +-20.3 mV at ss_cold and +-33.8 mV at ff_hot,
against the "about +-40 mV" of the specification, because the step
follows the constant-gm bias; it covers the raw offset and the
comparator's by 5.04, 4.22 and 5.30 sigma (`make mismatch` with four
blocks drawn, doc/mismatch.rst; not run again on eight). The supply rejection misses its 40 dB at the end codes
(doc/failures/supply_rejection.rst). The bounds on A - B come from a
fitting run on other seeds (doc/mismatch.rst). The worst calibrated offset,
-0.69 mV at tt (sample 6), is 0.81 mV inside the limit.

The skewed and crossed corners, run outside CI, are in doc/crossings.rst;
the drift of the trimmed offset with temperature, also outside CI, is in the
review of the first chain in doc/design_review.rst. Rows that are not met
and parts that are not built stand in signoff/pending, which CI prints.

### Drawn blocks

| Block | Size (um) | Row on the block alone | Configuration |
|---|---|---|---|
| sense_pair | 30.2 x 33.3 | follower gain 0.843 at ss_cold, 0.80 min | signoff/sense_pair.toml |
| self_bias | 39.5 x 15.4 | loop current 24 to 51 uA, 20 to 60 uA | signoff/self_bias.toml |
| startup | 21.3 x 5.2 | bias start-up, 2 us max | signoff/startup.toml |
| trim_dac | 41.6 x 28.2 | step linearity over 10 mismatch samples, +-0.5 LSB | signoff/trim_dac.toml |
| out_buffer | 31.6 x 32.5 | gain IN to OUT at 100 MHz into each mode's pad load 0.534 at ff_hot, 0.41 min | signoff/out_buffer.toml |
| input_switches | 23.1 x 14.4 | TAP to G1 and REF to G2 38.8 ohm at ss_cold, 50 ohm max | signoff/input_switches.toml |
| swap_switches | 14.1 x 8.3 | each crossbar path 85.7 ohm at ss_cold, 640 ohm max | signoff/swap_switches.toml |
| comparator | 62.6 x 31.4 | offset sigma over 20 mismatch samples at tt 1.045 mV, 1 mV max, not met | signoff/comparator.toml |

Each block's configuration runs the PDK's KLayout DRC deck, LVS and a
capacitance-only extraction, and the chain simulates every block from its
extraction, with parallel fingers merged for all but the self-bias and the
start-up circuit. The matching and the extraction are described in
doc/layout.rst, with a picture of each block in doc/layout/. The drawn
comparator misses its own offset budget (doc/failures/comparator_drawn_offset.rst),
and the chain's calibrated offset holds with it.

### CPU time

The CI run of commit cbb7c28 (`.ci/run` on a fresh clone, empty HOME, eight
cores) took 96.3 CPU-min (user and system) and 17.1 minutes on the clock,
with all eight blocks extracted; a run of nearly the same work just
before took 82.9 CPU-min and 14.6 minutes, as the machine's speed varies.
Each run is one ngspice thread; the seconds below are each run's span in
that CI run, from its log's creation to its last write, with the logic in
Verilator through d_cosim:

| Bench | Simulated time | Runs in CI | CPU s each | Budget each |
|---|---|---|---|---|
| offset, one sample with the supply settled and noise acting | 1.5 us | 39 | 70 to 92 | 3 min |
| startup, whole chain from a 1 us supply ramp | 2.35 us | 6 | 77 to 92 | 5 min |
| recal, re-calibration with a disturbed tap | 2.04 us | 2 | 105 to 191 | 5 min |
| comparator, the comparator alone | 0.76 us | 3 | 35 to 38 | |
| comparator_offset, the drawn comparator alone, by bisection | | 20 | 3.5 to 5.8 | |
| model, block runs, fit and model runs at one corner | | 3 | 68 to 78 | |
| flow, cal_ctrl through OpenROAD on two threads | | 1 | 160 on the clock | |

The offset bench takes about half of the whole. The table of every bench
and planted fault, and how the tolerances, time steps and merged
extractions were chosen, are in doc/ci_budget.rst.

## Pins

The analog block (spice/proberail.spice) and its calibration logic
(rtl/cal_ctrl.sv) are delivered together. The table gives the pins of the
pair as the chip sees them; D[5:0], CAL, SWAP, CMP_EN and DEC join the two
inside the IP through kit buffer cells, and mux_mode drives both cal_ctrl
and the analog block's MUX pin.

Inside the IP one rule names the control nets: a suffix _N marks an
active-low signal or a complement, _BUF a buffered copy of the same
polarity, and the crossbar's gates are STRAIGHT_EN and CROSSED_EN. The
comparator evaluates while its EVAL_N pin is low.

| Pin | Dir | Level | Timing and use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Quiet analog supply and ground. |
| TAP | in | -120 to +120 mV about REF | Sensed ground tap, DC coupled, driven through 25 ohm in the benches. |
| REF | in | near VSS | Quiet reference. |
| OUTT, OUTR | out | 90 to 250 mV DC | Into a 50 ohm pad each. The signal is OUTT - OUTR, about half of TAP - REF. |
| clk | in | 1.2 V CMOS | 100 MHz, 50% duty. The comparator evaluates while clk is low. |
| rst_n | in | active low | Held low until VDD is valid, then released; asserts asynchronously. |
| recal | in | rising edge | Re-calibration request, through two synchronizer stages; held high for two cycles at least. |
| mux_mode | in | high: mux mode | Output mode, through two synchronizer stages. Low with the 50 ohm probe on the pads, high when only the chip's analog mux reads them. Either edge starts a new calibration. |
| override_en | in | active high | Code override, through two synchronizer stages. |
| override_code[5:0] | in | binary | Code applied while the override is on; stable before override_en rises. |
| done | out | active high | A calibrated (or overriding) code is applied and TAP is connected. |
| range | out | active high | A search ended at 0 or 63: the offset may lie outside the trim span. |
| code_a[5:0], code_b[5:0] | out | binary | Results of the two searches, for readout. |

After reset is released, done rises on the 118th rising edge of clk
(1.18 us at 100 MHz). A rising edge of recal while done is high starts a
new calibration: done falls on the third edge, cal disconnects TAP, and
done rises again 58 cycles later. While override_en is high and no
calibration runs, the DAC takes override_code; when it falls the
calibrated code returns. The sequence, cycle by cycle, is in
doc/cal_ctrl.md, and the datasheet (doc/datasheet.md) gives the
re-calibration rule.

## Output modes

The output followers have no bias of their own: the load on each output
sets their current. In pad mode a 50 ohm probe on each pad is that load. In
mux mode the pads are left open, the chip's analog mux reads the outputs,
and MUX switches in an on-chip termination on each output (rppd in series
with an NMOS switch, about 50 ohm in all at tt), so level, gain,
bandwidth, supply current and the comparator's input conditions stay those
of pad mode.

| Mode | mux_mode | Load on each output | Level at tt, code 32 |
|---|---|---|---|
| pad | low | pad, ESD and 50 ohm probe | 152 mV |
| mux | high | pad, ESD, 30 fF of mux, termination | 156 mV |

The integrator must keep mux_mode low whenever a probe is on the pads and
high whenever it is not. In mux mode with a probe attached each output sees
about 25 ohm, and in pad mode with the pads open the followers run at
leakage and the outputs rise to about 0.5 V. A code found in one mode is
off in the other, so either edge of mux_mode starts a new calibration, and
the probe must be in its final state when mux_mode changes. A 2 ohm
estimate of the output path (follower source straps, vias and the wire to
the pin) sits between each follower's output (OUTT_PIN, OUTR_PIN) and its
pad, in the level above the analog block in spice/proberail.spice. In pad
mode the probe current crosses it, and in mux mode the termination sits on
the buffer side of it. The crossbar reads the pads themselves (SENSE_T,
SENSE_R).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: input_switches, sense_pair, self_bias, startup, trim_dac, out_buffer, swap_switches, comparator |
| spice/proberail.spice | hand-written top level: the analog block proberail_analog (leaf cells and the kit standard cells on every logic input and on DEC, devices only) and the level above it with the n-well and output path estimates |
| spice/wire_estimates.spice | wire estimates between blocks, which every run carries, and inside the leaf cells, which runs on the leaf schematics attach through spice/schematic_side.spice |
| layout/ | one Magic script for each drawn block: sense_pair, self_bias, startup, trim_dac, out_buffer, input_switches, swap_switches, comparator |
| rtl/ | cal_ctrl, its late decision select, and its two-vector wrapper for Verilator and d_cosim |
| model/ | Verilog-A model of the chain and of the comparator (doc/model.rst) |
| flow/ | cal_ctrl through the PDK's stock OpenROAD flow (doc/flow.rst) |
| spice/cal_ctrl_cosim.spice | cal_ctrl as a d_cosim instance with its bridges |
| benches/ | ngspice testbenches, one per figure group; the model bench (benches/model/) and the Icarus testbench and reset test of cal_ctrl (benches/logic/) |
| scripts/ | the merged extraction of a drawn block (Magic), the layout pictures (KLayout), the datasheet's curves (gnuplot) and the summary of the longer mismatch run |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | runs outside CI: crossings of the specification's ranges, drift of the trimmed offset, re-calibration and override on the transistors, model records |
| tests/ | own tests and planted faults |
| doc/ | datasheet, design review, calibration logic, model, flow, drawn blocks, crossings, mismatch, and notes on design failures |

## Tools

The build needs ngspice 45 with XSPICE d_cosim, Verilator, OpenVAF,
xschem, Magic with the PDK's device generators, KLayout's Python module
(`$PYTHON_EXE`, else `python3`), GNU make, g++ and the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2`. The logic bench needs Icarus Verilog, the flow
OpenROAD, Yosys and OpenROAD-flow-scripts in `$FLOW_HOME`, and the
datasheet's curves gnuplot (Debian's gnuplot-nox, which the script
installs where it is missing). Sign-off needs the `signoff` command, which judges
every row of the specification at every corner and runs DRC, LVS and
extraction on the drawn blocks. Only a run whose last line is `SIGNOFF
PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in
signoff/pending.

## Set-up

Build the netlists, the verilated logic and the layouts (under build/):

    make

Run the tests:

    make test

Runs outside CI:

| Target | Run | Record |
|---|---|---|
| `make crossings` | skewed and crossed corners | doc/crossings.rst |
| `make drift` | drift of the trimmed offset, 24 samples at tt | doc/datasheet.md, doc/design_review.rst |
| `make level-window` | dc bench, 30 samples at both skew crossings of the level, both modes | doc/crossings.rst |
| `make substrate-crossings` | substrate bench at both skew crossings, both modes | doc/substrate.rst |
| `make mismatch` | offset bench, 30 samples at each corner in each output mode, drawn with another seed than CI's | doc/mismatch.rst |
| `make probe-on` | mux mode with the 50 ohm probe left on the pads, five corners | doc/datasheet.md |
| `make recal` | re-calibration request and override on the transistors | doc/cal_ctrl.md |
| `make recal-tap` | re-calibration at ff_hot with TAP at -0.3 V and with a 250 mV 1 GHz tone | doc/cal_ctrl.md |
| `make model-records` | transfer to +-300 mV, DC shift, two-tone spectrum and calibration over input offsets, with the model | doc/model.rst |
| `make logic-bench` | the logic bench alone | |
| `make flow` | cal_ctrl through OpenROAD | doc/flow.rst |
| `make layout-png`, `make flow-png` | pictures of the drawn blocks and of the routed cal_ctrl | doc/layout/ |
| `make datasheet-png` | the datasheet's curves from the last whole sign-off run | doc/datasheet/ |

CI (`.ci/run`) installs what it needs, builds everything, runs `make test`
and then `signoff run` on every configuration in signoff/: proberail (the
chain), noise_schematic (the chain's noise on schematic netlists),
substrate (substrate coupling on schematic netlists, doc/substrate.rst),
and sense_pair, self_bias, startup and trim_dac (the drawn blocks).
