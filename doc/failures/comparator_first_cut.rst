First comparator cut far off its offset target
==============================================

The first comparator (input pair 16 um by 1 um, latch devices 0.5 um long,
0.5 um reset switches) let the two calibration searches of the offset bench
land as far apart as codes 0 and 63, or 12 and 60, at tt. With a trim step of
0.86 mV at the input and a gain of about 0.5 to the comparator, that is an
effective comparator offset of 8 to 13 mV at its inputs, against a target
of 1 mV sigma. The calibrated offset missed 1.5 mV in 3 of 10 samples.

Cause: the first cut was sized from the threshold mismatch of the input
pair alone and was never measured on a bench of its own. The kit's mismatch
model also varies each device's width and length by a fixed amount (4 nm
and 2 nm), which weighs most on short and narrow devices such as the latch
and reset switches. We did not separate the share of each device in the
first cut.

Fix: the comparator bench now measures the comparator's own offset and
hysteresis with a slow staircase, held by the project row
comparator_offset over 10 mismatch samples. The resized cell (four 40 um by
0.5 um input devices a side, MOS capacitors on the integration nodes, longer
latch and reset devices, inverters between the StrongARM outputs and the NOR
latch, and its own clock buffer) holds 0.57 mV sigma at tt,
with hysteresis of at most one 0.2 mV stair step. A remaining swap-dependent
error in the chain had its own cause, in the crossbar.
