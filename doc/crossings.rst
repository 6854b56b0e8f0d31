Crossings of the specification's ranges
=======================================

Each block's shortest bench (dc, trim, p1db, ac, comparator and startup) was
run once outside CI at the skewed and crossed corners of
``sweeps/crossings.toml``, with ``make crossings`` (``signoff run
sweeps/crossings.toml --only spec``). The rows are the specification's
limits applied to these corners, so they are the project's own.

The run simulated the sense pair, self-bias, start-up circuit and trim DAC
from their extraction (Magic's, unmerged; the run came before the chain
used the merged netlists of doc/layout.rst, which gave the same gain and
bandwidth at ss_cold to the last digit printed) and every other block from its schematic. The tool's table
labels each status "on the schematic" (the top level is a schematic);
the ``cells.spice`` of each run holds the extracted blocks (410 devices and
313 wiring capacitors, read in the ac run at sf_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, codes 0 to 63 (mV)
     - Trim LSB (mV)
     - Span (+- mV)
     - p1db (mV)
     - Output minimum at 120 mV (mV)
     - Bandwidth, worst code (GHz)
     - Step gain (dB)
   * - sf, 1.08 V, -20 C
     - 90.5 to 101.0
     - 0.70
     - 22.2
     - 364
     - 47.2
     - 2.62
     - -6.29
   * - fs, 1.08 V, -20 C
     - 155.6 to 167.2
     - 0.69
     - 21.8
     - 415
     - 103.8
     - 2.55
     - -5.35
   * - sf, 1.32 V, 100 C
     - 145.3 to 160.5
     - 0.96
     - 30.2
     - 530
     - 98.8
     - 2.95
     - -5.83
   * - fs, 1.32 V, 100 C
     - 221.6 to 238.6
     - 0.98
     - 30.9
     - 581
     - 169.8
     - 2.80
     - -5.12
   * - ff, 1.08 V, 100 C
     - 169.2 to 184.8
     - 0.96
     - 30.4
     - 440
     - 121.6
     - 2.95
     - -5.73
   * - ff, 1.32 V, 100 C, passives wcs
     - 165.8 to 180.9
     - 0.92
     - 29.0
     - 559
     - 117.1
     - 2.93
     - -5.57
   * - ss, 1.08 V, -20 C, passives bcs
     - 132.8 to 144.3
     - 0.70
     - 22.2
     - 349
     - 83.2
     - 2.61
     - -5.61

At every corner the comparator bench read no wrong decision and a held
DEC, and the self-bias came up within the supply ramp (bias_startup 0 us).
Every row is met. The run took 59 minutes on this machine with three
simulations at a time.

The level at sf, 1.08 V, -20 C is the thin one: 90.5 mV at code 0 against
the specification's 90 mV. The first crossing run read 76.5 mV there; the
attempts that mended it are in doc/failures/level_sf_cold.rst. The same
corner with the kit's mismatch (``signoff sim sweeps/crossings.toml dc
--corner sf_cold --samples 10``) reads under 90 mV in 4 of 10 samples, down
to 85.1 mV at code 0, so the case stays in signoff/pending. The level is a
PMOS minus an NMOS gate-source drop, and this corner lowers the first and
raises the second, while fs at 1.32 V and 100 C sits at 238.6 mV, so the
two skewed corners and the trim range already fill most of the 90 to
250 mV window. A buffer whose gate-source drop tracks the PMOS drop is the
way out that we have not tried.

Output path and mux mode
------------------------

The table above predates the output path estimate (2 ohm of Rparasitic
between each buffer and its pin) and the mux mode. We reran the dc and p1db
benches at the three corners that bound the level, extracted as above, in
pad mode, and the dc bench in mux mode (``signoff sim sweeps/crossings.toml
dc p1db --corner sf_cold,fs_hot,ff_hot_low``, then ``dc`` with ``--at
mux=1``). Only these corners and benches were rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, pad mode (mV)
     - Level, mux mode (mV)
     - Output minimum at 120 mV, pad mode (mV)
   * - sf, 1.08 V, -20 C
     - 88.8 to 99.1
     - 90.8 to 101.3
     - 46.4
   * - fs, 1.32 V, 100 C
     - 214.3 to 230.6
     - 222.0 to 239.0
     - 164.6
   * - ff, 1.08 V, 100 C
     - 164.0 to 178.9
     - 166.3 to 181.7
     - 118.1

In pad mode the probe current crosses the 2 ohm, which takes 1.7 mV from the
sf_cold level, so that corner now misses the specification's 90 mV at
nominal, at code 0. In mux mode the termination sits on the buffer side of
the estimate, and the level keeps 0.8 mV of margin there. Both stay in
signoff/pending under crossing_level_sf_cold.

Level window over mismatch at both skew crossings
-------------------------------------------------

The two crossings that bound the level window are sf, 1.08 V, -20 C, where
the level is lowest (code 0), and fs, 1.32 V, 100 C with the passives at
bcs, where it is highest (code 63); sweeps/crossings.toml holds both as
sf_cold and fs_hot_rbcs. ``make level-window`` runs the dc bench over 30
mismatch samples at each (seeds 1 to 30, sense pair and DAC extracted,
followers at 49.2 by 0.16 um, output follower at 145 um); the rows of the
mux mode carry their own mode, so the one run holds both.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode
     - Level at nominal (mV)
     - Samples outside 90 to 250 mV
     - Worst sample (mV)
   * - sf, 1.08 V, -20 C
     - pad
     - 88.2
     - 21 of 30 under 90
     - 78.4
   * - sf, 1.08 V, -20 C
     - mux
     - 
     - 14 of 30 under 90
     - 80.5
   * - fs, 1.32 V, 100 C, bcs
     - pad
     - 249.4
     - 17 of 30 over 250
     - 263.2
   * - fs, 1.32 V, 100 C, bcs
     - mux
     - 252.2
     - 22 of 30 over 250
     - 266.7

The window's centre sits between the two crossings (doc/mismatch.rst,
follower length and S1 capacitance): at nominal the low end is 1.8 mV short
and the high end 2.2 mV. The worst samples lie 9.8 mV under the nominal
level at sf_cold (pad mode) and 14.5 mV over it at fs_hot (mux mode), more
than either end of the window has left, so both crossings stay in
signoff/pending (crossing_level_sf_cold and crossing_level_fs_hot) until the level tracks the skew.
