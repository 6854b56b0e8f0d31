# cal_ctrl

cal_ctrl trims the offset of the proberail chain. It runs two successive-approximation
searches of the 6-bit trim code on the comparator's decision, one with the comparator
inputs straight (A) and one with them swapped (B), and applies the rounded mean
(A + B + 1) >> 1. The swap cancels the comparator's own offset. Every output comes
from a register, and the logic comes out of reset with code 32 and CAL high.

## Pins

| Pin | Direction | Width | Level | Timing and use |
|---|---|---|---|---|
| clk | in | 1 | rising edge | 100 MHz, 50% duty. The comparator evaluates while clk is low. |
| rst_n | in | 1 | active low | Asserts asynchronously and is released through two synchronizer stages. It must be held low until VDD is valid (the benches release it 50 ns after VDD reaches 90%). |
| dec | in | 1 | high: trial above the null in search A | Comparator decision, sampled on the rising edge and held by the comparator through the high phase. The logic's budget for it is 4.0 ns after the falling edge (Calibration logic through OpenROAD, section Constraints), but at ss_cold the drawn comparator does not decide inputs of 1 mV and under within it. The search tolerates this because the first decision of each trial is discarded and DEC is held: a vote sampled before DEC is renewed reads the decision made a cycle before, on the same trial code. |
| recal | in | 1 | rising edge | Request for a new calibration. It passes two synchronizer stages and must stay high for at least two clock cycles. |
| mux_mode | in | 1 | high: mux mode | Output mode of the analog block, which takes the same signal on its MUX pin. It passes two synchronizer stages, and either edge starts a new calibration. |
| override_en | in | 1 | active high | Code override. It passes two synchronizer stages. |
| override_code | in | 6 | binary | Code applied while the override is on. It is not synchronized and must be stable before override_en rises. |
| trim | out | 6 | binary | Trim code to the DAC (D[5:0]). 32 in reset. |
| cal | out | 1 | active high | Calibration under way: S_T open and both gates on REF. High in reset. |
| swap | out | 1 | active high | Comparator inputs swapped, during the settle and search B. |
| cmp_en | out | 1 | active high | Comparator clocked, from the first trial of A to the last of B. |
| done | out | 1 | active high | A calibrated code is applied. Low in reset and during every calibration. |
| range | out | 1 | active high | Search A or B ended at 0 or 63, so the offset may lie outside the trim span. Renewed at each apply step. |
| code_a | out | 6 | binary | Result of search A, for readout. Renewed at the end of each search A, 0 after reset. |
| code_b | out | 6 | binary | Result of search B, for readout. Renewed at the end of each search B, 0 after reset. |

## Calibration sequence

Cycles are counted in rising edges of clk from the release of rst_n.

| Step | Cycles | cal | swap | cmp_en | trim |
|---|---|---|---|---|---|
| reset synchronizer | 2 | 1 | 0 | 0 | 32 |
| wait for the bias | 62 | 1 | 0 | 0 | 32 |
| search A | 24 | 1 | 0 | 1 | trial codes |
| settle | 4 | 1 | 1 | 1 | 32 |
| search B | 24 | 1 | 1 | 1 | trial codes |
| apply | 2 | 1 | 0 | 0 | (A + B + 1) >> 1 |

done rises on the 118th rising edge after the release, 1.18 us at 100 MHz.

Each bit takes four cycles, from bit 5 down to bit 0. The trial code is set on the
first, the decision of that cycle is discarded, and the bit is decided by a majority
of the next three decisions. Search A keeps the trial bit when the majority of dec is
low, and search B, whose inputs are swapped, when it is high. Each search therefore
ends on the floor of its threshold, and the applied code lies between one code below
and half a code above the null.

## Re-calibration

The trimmed offset drifts as the chip warms, because the trim step grows with
temperature while the raw offset barely moves. A rising edge on recal while done is
high starts a new calibration, from a test controller or a temperature monitor.
The edge reaches the sequencer on the third rising edge of clk. On that edge done
falls, cal rises and trim returns to 32. After a wait of four cycles the sequence
continues with search A, and done rises again 58 cycles after it fell, with code_a,
code_b, range and trim renewed.

The wait is four cycles because the bias is already up. Only the chain has to settle
from the tap's signal to the shorted gates, and the DAC from the held code to 32,
which is the same settling as between the two searches, where the comparator inputs
swap and the code steps back to 32. The chain's slowest pole, at 2.29 GHz in the
extracted chain at ss_cold, settles within a nanosecond, and the first decision of each
trial is discarded as well.

A request while a calibration runs is ignored, and that calibration ends with a fresh
code. A request held high starts one calibration only, and its fall does nothing.
The output is not valid while done is low, since cal disconnects the tap.

## Change of output mode

The termination that mux mode switches in is sized to the probe, but a code found in
one mode is still off in the other by the mismatch of the two loads. Either edge of
mux_mode therefore acts as a request, on the same third rising edge. Unlike a recal
request, a change while a calibration runs starts it over from the four-cycle wait,
because the searches so far were made with the old load: done stays low, trim
returns to 32, and code_a and code_b keep their last written values until the new
searches end. A change inside the wait after reset is absorbed by that wait. The
synchronizer starts at zero, so a mux_mode held high through reset shows one edge
there and leaves the power-up sequence as it is.

## Code override

While override_en is high and no calibration runs, trim follows override_code. This
lets a test engineer sweep the DAC or set a known code. trim takes the code on the
third rising edge after override_en rises, and returns to the calibrated code on the
third rising edge after it falls. During a calibration the search owns the DAC, and
an override that is still high takes effect on the cycle after done rises. cal stays
low and done stays high during the override.

The bits of override_code pass no synchronizer. A change while override_en is high
reaches trim on the next rising edge, and a change close to that edge can show a
mixed code for one cycle. For a sweep, the code should be changed with override_en
low, or the cycle after each change should be ignored.

## Verification

The logic bench (`make logic-bench`, and the logic bench of sign-off) compiles
cal_ctrl with Icarus around a behavioural chain and comparator. The comparator input
is the chain gain times the input offset less (code - 32) times the trim step,
inverted by the swap and shifted by the comparator offset. The gain, the step and the
comparator offset are read from the Verilog-A model (model/proberail.va, modules
proberail_chain and proberail_comparator), and the bench fails when the model is
missing. dec is unknown from each falling edge for 3.6 ns unless a case sets it.

The testbench checks cal, swap, cmp_en, done, trim, code_a, code_b and range at every
cycle of each case against the sequence above:

- two thresholds just under the next code, in both orders and with an odd sum of A and B
- searches that end at 0 or 63 in A, in B and in both
- a decision 4.8 ns after the falling edge, 0.2 ns before it is sampled
- one flipped decision in every trial, and 100 seeds of random chain and comparator offsets with flips
- requests during the power-up calibration, a re-calibration after the offset moved, a second request during it, and a request held high
- the override in operation, and held through a calibration and a re-calibration
- a change of mux_mode in operation at both edges, a change in search A and in search B, and mux_mode held high through reset

It prints each failed check and the total as `failures`. The reset test drives every
input unknown or toggling among 0, 1, X and Z, then asserts rst_n, and counts every
sample with an unknown output as `unknowns`, during reset, through 40 cycles after
the release with the inputs still unknown, and through the calibration that follows.

The model file was not yet in the project when the bench was written, so it was
run with a stand-in file holding the two modules and their parameters (gain 0.501,
step 0.81 mV, comparator offset -0.7 mV). `signoff sim signoff/proberail.toml logic
--corner tt` then gave 0 failures in 118 cases and 0 unknowns in 257 samples. With
the rounding term of the mean dropped (the planted fault cal_ctrl_rounding), the
same bench counted 57 failures.

## Re-calibration and override on transistors

The recal bench (benches/recal.sp) runs the whole chain with cal_ctrl acting through
d_cosim, as the offset bench does for the power-up calibration. The supply is settled,
rst_n is released at 50 ns, and the offset bench's noise current acts on OUTT while
done is low, which covers the re-calibration too. After done rises the bench drives:

| Time (us) | Input | Use |
|---|---|---|
| 1.26 to 1.30 | TAP at 10 mV | chain gain |
| 1.30 to 1.36 | override_en high, override_code 16 or 48 | override step and return |
| 1.40 to 1.43 | recal high | re-calibration, done back at 2.005 us |

The override code is 48 when search A ended below 32 and 16 otherwise, so it lies
across mid-scale from the calibrated code. The trim step it is compared with comes from
the same run, as the output difference between code 32 in the bias wait and the
second trial of search A (16 or 48), over the gain. The bench ends at 2.04 us and takes
about 5.5 CPU minutes a run. Every event of the re-calibration is measured from the
rise of recal, and one that never comes fails its measure and voids the run.

We ran `make recal` (sweeps/recal.toml, `signoff run sweeps/recal.toml --only spec -j 2`)
once at tt, ss_cold and ff_hot, with 3 mismatch samples at tt. The sense pair, self-bias,
start-up circuit and trim DAC were simulated from the extraction of their drawn layouts
(capacitance only, the sense pair and DAC with parallel fingers merged), and every other
block and the kit cells from their schematics. All 14 rows with limits passed in 1076 s on 2 cores.

| Run | Code first | Code second | Offset first (mV) | Offset second (mV) | Trim step (mV) | Codes apart | Override step error (mV) | Error (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 31 | 32 | -0.40 | 0.40 | 0.81 | 17 | -0.12 | -0.15 |
| ss_cold | 31 | 32 | -0.31 | 0.31 | 0.63 | 17 | -0.12 | -0.19 |
| ff_hot | 31 | 32 | -0.51 | 0.51 | 1.03 | 17 | -0.13 | -0.12 |
| tt sample 1 | 32 | 31 | 0.37 | -0.43 | 0.82 | -16 | 0.08 | 0.10 |
| tt sample 2 | 37 | 37 | -0.02 | -0.02 | 0.79 | -21 | 0.19 | 0.23 |
| tt sample 3 | 39 | 39 | 0.20 | 0.20 | 0.82 | -23 | -0.12 | -0.14 |

In every run the trim code took override_code exactly and went back to the calibrated
code when override_en fell, done stayed high and cal low through the override. On the
request, done fell and cal rose on the same edge (1.425 us), search A began 4 cycles
later, and done rose again 58 cycles after it fell, 60.5 cycles after recal rose. The
limits were a code change of at most one, 61 cycles from the request (58 plus the three
of the synchronizer and edge detector), an override step error within half a trim step,
and the specification's 1.5 mV on the offset after the re-calibration.

Note that the chain without mismatch has its null between codes 31 and 32, so the noise
picks one or the other in each calibration, and the three corners moved by one code.
The run does not cover a re-calibration at another temperature than the first, a
request during a calibration, or an override held through a re-calibration on the
transistors. These remain covered by the logic bench only.

### Tap bounce during the re-calibration

A re-calibration runs while the chip works, so the tap can swing below ground while cal
holds it off. The tap switch is a T (two series halves with their gates on cal's
complement, and a shunt from their midpoint to REF while cal is high). A tap below
about -0.1 V turns the first half on through its grounded gate, and its current is drawn
from REF, which both gates share, so it reaches the chain as common mode.

The recal bench takes the parameters tap_dc (a level) and tap_tone (the peak of a tone
at tap_frequency, 1 GHz by default) and adds them to TAP from 1.41 us, just after the
request, to 1.99 us, after the last decision of search B at 1.985 us. TAP is back at 0 V
14 ns before cal falls, and the offset after the re-calibration is read from 2.01 to
2.04 us with TAP at 0 V, as in the quiet run. The bench also prints gate_shift_mv, the
mean of G1 - G2 from the start of search A to the last decision. With a tone on TAP the
transient takes steps of at most 50 ps.

`make recal-tap` runs the rows recal_offset_tap_low (TAP at -0.3 V) and
recal_offset_tap_tone (250 mV at 1 GHz) at ff_hot, where the leak is largest. We ran
both at ff_hot without mismatch with `signoff sim` (sense pair, self-bias, start-up and
trim DAC extracted, every other block from its schematic), with the T-switch and, for
comparison, with the single series switch it replaced:

| Tap during the re-calibration | Switch | Code second | Offset second (mV) | Mean G1 - G2 (mV) |
|---|---|---|---|---|
| -0.3 V | T-switch | 32 | 0.51 | -0.0013 |
| 250 mV at 1 GHz | T-switch | 32 | 0.51 | -0.00002 |
| -0.3 V and 250 mV at 1 GHz | T-switch | 32 | 0.51 | -0.037 |
| -0.3 V | single switch | 39 | 7.68 | -7.56 |
| 250 mV at 1 GHz | single switch | 32 | 0.51 | -0.375 |

The T-switch rows come from the bench whose noise current carries the comparator's
share as well as the chain's. The single-switch rows come from the bench before that
change, with the chain's share only, and the T-switch gave the same 0.513 mV with either
noise size. With the single switch the tone shifted the gates by 0.375 mV, about a third
of a step at ff_hot, and the code of this run did not move. One run takes
215 to 370 CPU seconds at ff_hot on this machine, the upper figure with every core busy.

The offset after a re-calibration moves only when a code moves, so these rows pass a
weak shunt. The gate_shift bench judges the gates themselves. It holds the chain at
code 32 with cal high and no logic, and averages G1 - G2 from 100 to 400 ns in three
cases: TAP at -0.3 V, a 250 mV 1 GHz tone on TAP, and both. The rows gate_shift_tt, gate_shift_ss_cold and gate_shift_ff_hot bound
each case to +-0.15 mV at every corner, the part of the offset row's 1.5 mV that the
residual budget (one step, DNL and search asymmetry, 1.35 mV) leaves free. The planted
fault tap_shunt_open is aimed at the row at tt, so that it reruns one corner. It leaves
the shunt off MID in the layout and in the schematic alike, since the chain simulates the
drawn block, and the row reads -11.2 mV at tt, the worst of its three cases (input
switches drawn and extracted, `signoff sim` of a patched copy).
The table below was run before the input switches were drawn, when the planted fault
(then tap_shunt_gate) tied the shunt's gate to VSS in the schematic. `signoff sim signoff/proberail.toml gate_shift`,
without mismatch (sense pair, self-bias, start-up and trim DAC extracted, every other
block from its schematic), in uV:

| Shunt | Corner | -0.3 V | 250 mV at 1 GHz | Both |
|---|---|---|---|---|
| 8 um (as built) | tt | 0.02 | 0.11 | -2.2 |
| 8 um (as built) | ss_cold | 0.004 | 0.32 | -1.3 |
| 8 um (as built) | ff_hot | -1.3 | 0.14 | -36.4 |
| 0.8 um, one finger | tt | 0.01 | 0.11 | -164 |
| 0.8 um, one finger | ss_cold | 0.004 | 0.27 | -2.5 |
| 0.8 um, one finger | ff_hot | -36.3 | -0.31 | -13790 |
| gate on VSS (tap_shunt_gate) | tt | -329 | -6.3 | -9970 |
| gate on VSS (tap_shunt_gate) | ss_cold | -9.3 | 0.31 | -3095 |
| gate on VSS (tap_shunt_gate) | ff_hot | -5866 | -211 | -28380 |

The gates settle within 50 ns of the start. At ff_hot with both, the mean from 50 to
100 ns, 100 to 250 ns and 250 to 400 ns reads -35.3, -36.3 and -36.2 uV. A shunt of a
tenth of the width fails the row at tt and ff_hot, and the worst case of the built
switch (ff_hot, both) uses a quarter of the budget.
