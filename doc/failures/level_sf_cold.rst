Pad level under 90 mV at sf, 1.08 V, -20 C
===========================================

The first crossing run read a pad level of 76.5 mV at code 0 and 98.3 mV at
code 63 at sf, 1.08 V and -20 C, under the specification's 90 mV, while fs
at 1.32 V and 100 C reached 236.7 mV.

Cause: the level is a PMOS minus an NMOS gate-source drop, and sf lowers the
first and raises the second. Two further terms filled the window. The trim
moved only S1, by up to 32 steps, so the code alone spread the level by
some 22 mV. The current sources (0.3 um long) let the level follow the
supply, which moves it down at 1.08 V and up at 1.32 V.

Attempts, each with ``signoff sim sweeps/crossings.toml dc --corner
sf_cold`` and ``--corner fs_hot`` on the schematic netlists:

1. A differential trim (each unit steers into S1 or S2) halves the code's
   share of the spread. sf_cold read 84.0 mV at code 0, still under 90.
2. More current in M3 and M4 and a wider buffer lift sf_cold, but every
   variant we tried either took fs_hot over 250 mV or left sf_cold under
   90 mV.
3. The differential trim, M3 and M4 at 0.4 um long (250 um wide, about
   1.3 mA) so that the level moves less with VDD, and M1 and M2 at 40 um.
   sf_cold read 92.0 to 102.6 mV and fs_hot 223.8 to 240.9 mV.

Fix: the third attempt is the design. With the drawn blocks extracted,
sf_cold reads 90.5 to 101.0 mV and fs_hot 221.6 to 238.6 mV
(doc/crossings.rst). With the kit's mismatch, 4 of 10 samples at sf_cold
still fall under 90 mV (85.1 mV at worst), so the case stays open.

The output path estimate added later (2 ohm between each buffer and its
pin, spice/proberail.spice) lowers the pad-mode level at sf_cold to
88.8 mV at code 0 at nominal (doc/crossings.rst), so the case is now missed
without mismatch too. No fourth attempt was made.
