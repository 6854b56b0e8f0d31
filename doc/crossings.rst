Crossings of the specification's ranges
=======================================

The dc, trim and p1db benches were run once outside CI at the skewed and
crossed corners of ``sweeps/crossings.toml``, each with
``signoff sim sweeps/crossings.toml BENCH --corner CORNER`` on the schematic
netlists (``make crossings`` runs them all). The rows are the
specification's limits applied to these corners, so they are the project's
own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, codes 0 to 63 (mV)
     - Trim LSB (mV)
     - Span (+- mV)
     - p1db (mV)
     - Output minimum at 120 mV (mV)
   * - sf, 1.08 V, -20 C
     - 76.5 to 98.3, **under 90**
     - 0.75
     - 23.7
     - 348
     - 40.2
   * - fs, 1.08 V, -20 C
     - 138.6 to 163.3
     - 0.75
     - 23.5
     - 410
     - 94.1
   * - sf, 1.32 V, 100 C
     - 128.7 to 159.7
     - 0.99
     - 31.3
     - 510
     - 91.0
   * - fs, 1.32 V, 100 C
     - 201.6 to 236.7
     - 1.02
     - 32.2
     - 572
     - 159.4
   * - ff, 1.08 V, 100 C
     - 152.2 to 183.9
     - 1.00
     - 31.4
     - 436
     - 113.4
   * - ff, 1.32 V, 100 C, passives wcs
     - 149.8 to 180.6
     - 0.95
     - 30.0
     - 541
     - 109.6
   * - ss, 1.08 V, -20 C, passives bcs
     - 115.6 to 140.0
     - 0.76
     - 23.9
     - 343
     - 73.4

One case fails. At sf and -20 C with 1.08 V the pad level falls to 76.5 mV
at code 0 and 98.3 mV at code 63, because the level is a PMOS minus an NMOS
gate-source drop and this corner lowers the first and raises the second.
The headroom under a 120 mV peak holds there by 0.2 mV only. The fs, 100 C
corner sits at 236.7 mV, so the spread across the two skewed corners and the
trim range (160 mV) already fills the 90 to 250 mV window, and a shift of
the centre alone cannot mend it. The case stays open in signoff/pending.
Ways out that we have not tried are a trim that moves both branches by half
the step in opposite directions, which halves the code's share of the
spread, and a buffer whose gate-source drop tracks the PMOS drop.
