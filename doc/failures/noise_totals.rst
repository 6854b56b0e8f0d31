Noise bench read 16 mV instead of 250 uV
========================================

The first noise bench printed 15.9 mV input-referred from 1 MHz to 2 GHz.

Cause: the deck took the square root of ngspice's integrated totals
(inoise_total and onoise_total), which ngspice 45 already reports as rms
volts. A root of 2.5e-4 V is 15.9 mV.

Fix: the bench prints the totals as they are, scaled to uV. We checked the
reading once at tt by integrating the square of inoise_spectrum over the
noise1 plot at 10 points a decade, which gave 251 uV against 254 uV from the
total.
