Self-bias settled at five times its current
===========================================

The first self-bias wiring left M8 without its diode connection, and R1 was
an 850 ohm rppd (3 um long). In plain ngspice runs of the bias block the loop
settled at about 214 uA with VBP at 0.33 V, so M3 and M4 would have run far
from their intended point.

Cause: the NMOS side of the loop must be a mirror with M8 as its diode, or
the loop's current ratio no longer has a single crossing at the intended
point. The constant-gm current also goes as 1/R^2, so the short resistor alone
multiplied the current many times.

Fix: M8 is diode-connected (gate and drain on NB) and M7 mirrors it into
M5's diode, and R1 is a 12 um rppd of about 3.2 kohm. In the startup bench at
tt the loop settles with 110 mV across R1 and VBP near 0.62 V.
