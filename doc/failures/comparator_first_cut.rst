First comparator cut far off its offset target
==============================================

The first comparator (input pair 16 um by 1 um, latch devices 0.5 um long,
0.5 um reset switches) let the two calibration searches of the offset bench
land as far apart as codes 0 and 63, or 12 and 60, at tt. With a trim step of
0.86 mV at the input and a gain of about 0.5 to the comparator, that is an
effective comparator offset of 8 to 13 mV at its inputs, against a target
of 1 mV sigma. The calibrated offset missed 1.5 mV in 3 of 10 samples.

Cause: the first cut was sized from the threshold mismatch of the input
pair alone and was never measured on a bench of its own. Measured alone in
scratch runs afterwards over 16 mismatch seeds, its offset spread from -12.8 to +9.8 mV
(about 7 mV rms). With mismatch on one group at a time the shares were 1.6 mV
for the input pair, 3.0 mV for the PMOS latch, 4.2 mV for the NMOS latch and
1.8 mV for the resets. The pair ran in strong inversion and fell into
triode as soon as the latch turned on, so the latch offsets reached the
input almost undivided. The kit also varies each device's length by 2 nm
and width by 4 nm, one draw per device, which weighs most on short devices.
XP and XN were pulled to -0.72 V at each falling clock edge by the charge of
the pair, which turned on the reset switches. Separately, with the NOR latch
directly on the StrongARM outputs, the latch load depended on the stored
decision, and inputs within 1 mV reversed the previous decision every cycle.

Fix: the input pair is four 40 um by 0.5 um devices a side (80 um2, near
moderate inversion), MOS capacitors (20 um by 2 um) hold the integrated
difference on XP and XN, the PMOS latch is 32 um by 0.25 um so it turns on
while XP and XN still hold the difference, the NMOS latch is 16 um by 1 um,
the XP and XN resets are 4 um by 0.25 um, a pair of inverters sits between
each output and the NOR latch, and the cell has its own clock buffer. The
comparator bench now measures the cell's own offset and hysteresis with a
0.2 mV staircase, held by the project row comparator_offset over 10
mismatch samples at tt (within -0.7 and +0.7 mV in the last CI run). Over
more seeds, in scratch bisection runs, the offset sigma is 0.75 mV at tt
(120 seeds), 0.56 mV at ss_cold and 1.23 mV at ff_hot (60 seeds each), so
ff_hot is still above the 1 mV target, and the sigma at tt relies on the four
pair units per side staying separate devices. Decisions of 0.2 mV take
2.6 ns at tt and 3.6 ns at ss_cold. A remaining swap-dependent error in the
chain had its own cause, in the crossbar.
