Substrate coupling
==================

Every NMOS of the IP sits in the p-substrate, and the follower wells sit on
S1 and S2, so a swing of the substrate under the IP reaches the chain
through the NMOS bodies, the n-well junctions of the followers and the
substrate side of the poly resistors and wires. The sense pair carries a p+
ring on VSS round the block (doc/layout.rst), the other drawn blocks have
their own substrate ties, and the kit cells tie their bodies to VSS inside
each cell. Every p-tap of the macro is therefore on VSS, and the substrate
is no pin of its own. A separate substrate pin would need every tap of the
macro, the kit cells' included, moved onto it, so we judge the coupling on
the schematic netlists instead.

Testbench
---------

``benches/substrate/run.tcl`` is a command bench of
``signoff/substrate.toml`` (kind models), in which every block is simulated
from its schematic. It takes the leaf cells that signoff writes, the top
level (``spice/proberail.spice``, through ``benches/chain_static.spice``)
and the kit cells that the top level uses, and ``scripts/substrate.tcl``
moves every terminal in the substrate from VSS to one global node,
``substrate``. The rewrite stops on a device that it does not know, on an
NMOS body or resistor body that is not on VSS, on an included file, and
when nothing was moved. The bench stops as well when no buffer body, no
buffer resistor body, no n-well estimate or no NMOS of a kit cell was moved,
and it writes the list of moved terminals to ``terminals.txt`` in its run
folder. At tt the run moved these terminals:

.. list-table::
   :header-rows: 1

   * - Where
     - Moved
   * - out_buffer
     - MB and MT bodies, body of the termination resistor RT, the output wire estimate
   * - top level
     - both n-well estimates on S1 and S2 (``ddnwpsub``), eleven wire estimates
   * - input_switches, swap_switches, self_bias, startup
     - every NMOS body, the body of R1, the wire estimates on G1 and G2
   * - comparator
     - 17 NMOS bodies and 7 wire estimates
   * - kit cells (buf_1, buf_2, inv_1, nand2_1, nor2_1)
     - every NMOS body

A wire estimate (``cparasitic`` to VSS) stands for the capacitance of a wire
to the substrate under it, so it is moved too. The pad loads, the sources
and the substrate network of the bench are not rewritten.

The bench runs in pad mode (``mux`` = 0) and in mux mode (``mux`` = 1) at
codes 0, 32 and 63. ``benches/pad_load.spice`` defines ``mux`` = 0 for the
deck benches, and in a command bench that definition follows signoff's
header and wins over it. The bench therefore repeats the header's
``.param`` lines after its own text, so the mode comes from signoff alone.
At each code
and at 100 MHz and 1 GHz it runs two small-signal analyses: TAP alone
through its 25 ohm source, for the chain gain at that frequency, and then
the driven substrate alone. It prints three figures for each point:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``input_pct``
     - ``100 |v(outt) - v(outr)| / (gain |v(substrate)|)``, the differential output referred to the input per volt of the local substrate, with the chain gain at the same code and frequency
   * - ``common_mode_pct``
     - ``100 |v(outt) + v(outr)| / (2 |v(substrate)|)``, the common mode at the pads per volt of the local substrate
   * - ``share_pct``
     - ``100 |v(substrate)| / |v(sub_far)|``, the part of the driven swing that reaches the local node

Both coupling figures are taken per volt of the local node, so they do not
depend on the estimate below. Only ``share_pct`` does.

Substrate estimate
------------------

The local node meets VSS through the taps and the driven substrate
(``sub_far``) through the bulk. Both resistances are Rparasitic with no
temperature coefficient. They come from the substrate resistivity of the
SG13G2 Process Specification (section 2.13, RSBLK, 37.5 to 62.5 ohm cm,
50 typical), each taken at the end that lets more of the swing through.

- Taps, 12.3 kohm. Only the ring of the sense pair is counted, as a thin
  ring electrode on a half-space, R = rho ln(32a/w) / (2 pi^2 a), with the
  ring's centre-line perimeter of 123.6 um (a = 19.7 um), its width
  w = 0.3 um and rho = 62.5 ohm cm. The ties of the other blocks and of the
  kit cells are left out, and the output buffers, which carry most of the
  coupling, are not drawn yet.
- Spreading, 1.66 kohm. The IP is taken as a 100 um square, a disk of
  radius a = 56.4 um on a half-space, R = rho/(4a), with rho = 37.5 ohm cm.
  The four drawn blocks cover 2870 um2 of it.

At DC the local node then takes 88% of the driven swing. The body and
junction capacitance of the IP on the node, about 0.77 pF judged from the
share at tt, lowers that to
about 72% at 100 MHz and 12% at 1 GHz. The substrate is taken as
resistive. Its dielectric relaxation lies near 3 GHz at 50 ohm cm, and
it scales both resistances alike.

Paths held and not held
-----------------------

The figures hold:

- the bodies of both output buffers (MB) and of their termination switches (MT);
- the n-well junctions of the followers on S1 and S2, as the top level's estimates;
- the bodies of the rppd resistors (RT in each buffer, R1 in the self-bias);
- every other NMOS body of the analog blocks and of the kit cells;
- the wire estimates to VSS in the top level and in the leaf cells.

They do not hold:

- the pad and its ESD diodes, whose substrate belongs to the pad ring;
- the n-wells tied to VDD (current sources, DAC, comparator, self-bias,
  kit cells), whose junctions would tie the local node to VDD, which is
  ideal in the bench, and so lower the share but not the per-volt figures;
- the wiring capacitance inside the blocks, which only the extractions hold,
  with the substrate on VSS;
- any gradient of the substrate across the IP. Every body sees one node, so
  a swing that differs between the T and R sides of the chain, which would
  reach the input directly through the buffers' bodies, is not seen;
- bounce of the IP's own VDD and VSS, which are ideal sources in the bench.

Results
-------

``signoff run signoff/substrate.toml``, schematic netlists, pad mode, every
figure in percent:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - input_pct 100 MHz
     - input_pct 1 GHz
     - common_mode_pct 100 MHz
     - common_mode_pct 1 GHz
     - share_pct 100 MHz
     - share_pct 1 GHz
   * - tt
     - 0
     - 0.126
     - 0.302
     - 4.39
     - 5.25
     - 71.8
     - 12.4
   * - tt
     - 32
     - 0.004
     - 0.111
     - 4.39
     - 5.25
     - 71.8
     - 12.4
   * - tt
     - 63
     - 0.125
     - 0.170
     - 4.39
     - 5.25
     - 71.8
     - 12.4
   * - ss_cold
     - 0
     - 0.094
     - 0.342
     - 4.01
     - 5.56
     - 70.5
     - 11.8
   * - ss_cold
     - 32
     - 0.004
     - 0.151
     - 4.01
     - 5.56
     - 70.5
     - 11.8
   * - ss_cold
     - 63
     - 0.094
     - 0.147
     - 4.01
     - 5.56
     - 70.5
     - 11.8
   * - ff_hot
     - 0
     - 0.136
     - 0.275
     - 4.61
     - 5.03
     - 72.9
     - 12.9
   * - ff_hot
     - 32
     - 0.004
     - 0.087
     - 4.61
     - 5.03
     - 72.9
     - 12.9
   * - ff_hot
     - 63
     - 0.136
     - 0.199
     - 4.61
     - 5.03
     - 72.9
     - 12.9

The worst ``input_pct`` is 0.342% at ss_cold, code 0, 1 GHz, so 100 mV on
the local substrate reads as 0.34 mV at the input. Code 32 balances the two
branches and reads nearly nothing at 100 MHz. The common mode at the pads
reaches 5.56% of the local swing (ss_cold, 1 GHz). Referred to the driven
substrate through the estimate, the worst differential figure is 0.099%
(ff_hot, code 0, 100 MHz) and the worst common mode 3.36% (ff_hot,
100 MHz).

The rows ``substrate_input`` (pad mode) and ``substrate_input_mux`` of
``signoff/substrate.toml`` hold ``input_pct`` to at most 0.5% at every
corner, code and frequency.

Paths one at a time
~~~~~~~~~~~~~~~~~~~

To see which paths carry the figure, we edited copies of the tt deck of the
run above by hand so that only some subcircuits kept their terminals on the
substrate node (schematic netlists, pad mode, outside the bench):

.. list-table::
   :header-rows: 1

   * - Moved
     - input_pct, worst of codes 0 and 63, 100 MHz
     - input_pct, worst of codes 0 and 63, 1 GHz
     - common_mode_pct 100 MHz
     - common_mode_pct 1 GHz
   * - everything
     - 0.126
     - 0.302
     - 4.39
     - 5.25
   * - out_buffer only
     - 0.242
     - 0.284
     - 5.16
     - 5.37
   * - top level only (n-well and wire estimates)
     - 0.220
     - 0.272
     - 1.27
     - 2.03
   * - everything but out_buffer
     - 0.146
     - 0.314
     - 0.77
     - 2.19

The buffers' bodies carry the common mode, as expected. The differential
paths partly cancel, so no single path is negligible, and a path alone
reaches 0.314%. The 0.5% limit also covers the worst single path.

A copy of the project in which the n-well estimate on S2 held one well
instead of two (``xwell_s2`` with ``mf=1``) read 1.41% at ss_cold, 1.21% at
tt and 1.05% at ff_hot (code 0, 1 GHz), so the row catches a one-sided
substrate path.

What was not run
----------------

- The extracted netlists. The ring of the sense pair enters only through
  the tap resistance of the estimate.
- Mismatch, and the crossings other than sf, 1.08 V, -20 C and fs, 1.32 V,
  100 C.

PDK and tool notes
------------------

- With its body on a free node the rppd model warns that V(i1,c) exceeds
  vmax at the start of each analysis. The operating point is the same as
  with the body on VSS (2.8 uV on the substrate node at tt, pad levels 152
  mV).
- ngspice 45 returned a single point for ``ac lin 2`` between two
  frequencies (``ac lin 3`` returns three), so each frequency is a run of
  its own.

With the tap T-switch
---------------------

The table above was run before the tap switch became a T. The T puts two
40 um halves and a shunt where one 20 um switch was, and the reference side
copies them, so the gate nodes and the midpoints carry more junction to the
substrate. The common mode that reaches the gates turns differential at
codes 0 and 63, where the DAC makes the two branch currents differ, so the
figure grew at the end codes. ``signoff sim signoff/substrate.toml
substrate --corner ss_cold`` at ss_cold, code 0, 1 GHz:

.. list-table::
   :header-rows: 1

   * - Input switches
     - input_pct
   * - single switches on both sides (table above)
     - 0.342
   * - T on the tap side, single switch on the reference side
     - 1.460
   * - T on both sides, reference shunt on REF
     - 0.500
   * - T on both sides, reference shunt on TAP
     - 0.568
   * - T on both sides, no reference shunt
     - 0.576
   * - T on both sides with 30 um halves
     - 0.509
   * - T on both sides, the node nearer each gate on the inner diffusion (as built)
     - 0.49995

The sign-off run of CI read 0.4999% at ss_cold, 0.442% at tt and 0.407%
at ff_hot, so the row holds with no margin. Common mode at the pads reached
6.0% of the local swing at ss_cold. We have not found what sets the rest of
the rise from 0.342%; a wider study of the input network against the
substrate is listed in signoff/pending (substrate_margin).

With both gate pairs driven
---------------------------

The reference copy of the T-switch kept its gates on the rails while the
tap side's gates were driven by kit cells with their wire estimates. The
cells' bodies and the wires reach the substrate, so the substrate moved G1
and not G2. The reference copy now takes its series gates from a kit
inverter (``REF_ON``) and its shunt gate from a kit buffer
(``REF_SHUNT``), each with the same 15 fF wire estimate as ``CAL_BUF`` and
``CAL_N``. The bench moves the bodies and wire estimates of both pairs of
cells.

The core was then resized (followers 49.2 by 0.16 um, current sources
233.75 by 0.35 um, output follower 145 um, the sense pair's wells redrawn,
doc/mismatch.rst). The sign-off run of signoff/substrate.toml in the CI run
of commit 622a6d9 (tt, ss_cold, ff_hot) and ``make substrate-crossings``
on the same netlists (sf, 1.08 V, -20 C and fs, 1.32 V, 100 C with the
passives at bcs), schematic netlists, worst ``input_pct`` over codes and
frequencies:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad mode
     - Mux mode
     - Where
   * - tt
     - 0.285
     - 0.258
     - code 63, 1 GHz
   * - ss_cold
     - 0.273
     - 0.257
     - code 63, 1 GHz
   * - ff_hot
     - 0.292
     - 0.263
     - code 63, 1 GHz
   * - sf_cold
     - 0.306
     - 0.261
     - code 63, 1 GHz
   * - fs_hot
     - 0.287
     - 0.263
     - code 63, 1 GHz

The worst is 0.306% at sf, 1.08 V, -20 C in pad mode. Before the resizing
the same benches read 0.321, 0.329 and 0.325% at tt, ss_cold and ff_hot,
0.345% at sf_cold and 0.312% at fs_hot in pad mode (0.294, 0.312, 0.295,
0.303 and 0.288% in mux mode), and before the reference copy had its own
drivers 0.512% at sf_cold. Both modes peak at code 63 and 1 GHz. At code
32 every corner reads 0.011 to 0.013% at 100 MHz and 0.109 to 0.119% at
1 GHz in both modes. Common mode at the pads stays at 3.7 to 5.8% of the
local swing. At sf_cold code 0 reads 0.217% at 100 MHz, where the other
corners read under 0.12%. Before the bench repeated the header's
parameters, its mux run at sf, 1.08 V, -20 C gave the pad run's figures to
the last digit.

The n-well slip of the planted fault ``substrate_well`` still reads 1.23%
(ss_cold, pad mode).

The blocks drawn
----------------

Once a block is drawn, the chain runs its extraction, and its schematic no
longer holds wire estimates. The substrate bench keeps their paths through
``spice/wire_estimates.spice``: the wires between blocks (``block_wires``)
and the wiring inside the leaves (``leaf_wires``), which the bench attaches
through ``spice/schematic_side.spice`` and which it must find carried to
the substrate node, or it stops. Each leaf estimate is its net's wiring in
the extraction of the drawn block, the part to VSS on VSS and so on the
substrate, the rest on VDD. With all eight blocks drawn, ``signoff run
signoff/substrate.toml`` on commit b5b540b reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad mode (%)
     - Mux mode (%)
   * - tt
     - 0.292
     - 0.266
   * - ss_cold
     - 0.285
     - 0.271
   * - ff_hot
     - 0.296
     - 0.268

Both modes still peak at code 63 and 1 GHz. Before the estimates were
split, with the whole of each leaf's wiring on VSS, ss_cold read 0.410% in
pad mode, because most of out_buffer's output wiring (50.2 of 64.9 fF) lies
over its own VDD strips and not over the substrate. The crossings were not
run again.
