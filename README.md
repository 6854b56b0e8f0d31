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
        trim_dac: code x Iu --> S1,  32 x Iu --> S2
        cal_ctrl (SystemVerilog): CAL, SWAP, CMP_EN, D[5:0] <-- DEC
```

The sensing pair is two PMOS source followers with their bodies tied to
their sources, so the follower gain stays near one. A constant-gm self-bias
with a start-up circuit sets their current sources, and NMOS followers drive
the pads about 150 mV above ground. For calibration a series switch opens
the tap and both gates sit on the reference. A PMOS-input StrongARM
comparator reads the two pad outputs through a swap crossbar, and cal_ctrl
runs one search with the inputs straight and one with them swapped, then
applies the rounded mean of the two codes.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: input_switches, sense_pair, self_bias, startup, trim_dac, out_buffer, swap_switches, comparator |
| spice/proberail.spice | hand-written top level with kit standard cells on every logic input and on DEC |
| rtl/ | cal_ctrl and its two-vector wrapper for Verilator and d_cosim |
| spice/cal_ctrl_cosim.spice | cal_ctrl as a d_cosim instance with its bridges |
| benches/ | ngspice testbenches, one per figure group |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | own tests and planted faults |
| doc/ | design review and notes on design failures |

## Results

Figures from one `signoff run signoff/proberail.toml` on the schematic
netlists (no layout is drawn yet), worst value over the three corners tt,
ss_cold and ff_hot, and over 10 mismatch samples at each corner where the row
has them.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| step gain of the whole chain after calibration | -10 dB min | -5.9 dB | ss_cold |
| midband gain | -10 dB min | -6.1 dB | ss_cold |
| -3 dB bandwidth | 2 GHz min | 2.24 GHz | ss_cold |
| input noise, 1 MHz to 2 GHz (.noise estimate) | 300 uV max | 259 uV | ff_hot |
| offset after calibration | +-1.5 mV | -0.78 mV | ff_hot |
| offset before trim (reported) | | 14.4 mV | |
| output DC level | 90 to 250 mV | 99.6 to 208 mV | ss_cold, ff_hot |
| input 1 dB compression, 100 MHz | 120 mV min | 349 mV | ss_cold |
| output minimum at 120 mV peak | 40 mV min | 58 mV | ss_cold |
| trim LSB | 1.3 mV max | 1.06 mV | ff_hot |
| calibration time after VDD at 90% | 2 us max | 1.23 us | all |
| supply current at tt | 12 mA max | 7.4 mA | tt |
| common-mode rejection, 100 MHz (stretch, no mismatch) | 30 dB | 88 dB | ss_cold |

The self-bias is within 10% of its final current 0.82 us into the ramp, so
before VDD reaches 90%, and the bias row reads 0 us. The trim span is +-27 mV
at tt, +-21 mV at ss_cold and +-33 mV at ff_hot (bench trim). The skewed
corners, run outside CI, are in doc/crossings.rst, where one case fails.

Rows that are not met and parts that are not built stand in
signoff/pending, which CI prints.

### CPU time

Measured with `time signoff sim signoff/proberail.toml BENCH --corner tt`
(`--samples 0` for the offset bench) on this machine, one ngspice thread per
run, with the logic in Verilator through d_cosim:

| Bench | Simulated time | CPU time | Budget |
|---|---|---|---|
| startup, whole chain from a 1 us supply ramp | 2.35 us | 115 s | 5 min |
| offset, one sample with the supply settled | 1.5 us | 93 s | 3 min |

## Tools

The build needs ngspice 45 with XSPICE d_cosim, Verilator, xschem, GNU make,
g++ and the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`. Sign-off needs the
`signoff` command, which judges every row of the specification at every
corner. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that all that failed stands in signoff/pending.

## Set-up

Build the netlists and the verilated logic:

    make

Run the tests:

    make test

CI (`.ci/run`) installs what it needs, builds everything, runs `make test`
and then `signoff run` on every configuration in signoff/.
