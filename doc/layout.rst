Drawn blocks
============

The eight analog blocks (sense pair, self-bias, start-up circuit, trim DAC,
output buffer, input switches, swap crossbar and comparator) are drawn by
one Magic Tcl script each in ``layout/``, with the PDK's device generators.
``make layout`` runs every script in batch under ``build/layout/CELL/`` and
copies ``CELL.gds`` to ``build/layout/``. Each block has its own
configuration (``signoff/CELL.toml``, kind analog) with DRC in the PDK's
KLayout deck, LVS, a capacitance-only extraction and one row on the block
alone. The leaf-cell list that the chain configurations include names
every layout, so every chain row simulates the extracted netlists.

The sense pair is the only block whose wells sit on signal nodes (the
follower wells on S1 and S2), so it carries a substrate ring. The ring is
p+ with contacts and metal1, 0.3 um outside every n-well, and joins the VSS
bar through via stacks at both sides. A second p+ strip runs between the
follower row and the current sources, midway between the G1 and G2 lines
so that both gates see the same extra load, and the gate stubs cross it on
metal1 where its contacts stop. With the ring the follower row is tapped on
every side. The ring added 0.5 fF to G1, 0.7 fF to G2 and 0.2 fF to each
of S1 and S2 in the merged extraction, and the ac bench at ss_cold (the four
drawn blocks extracted, the rest schematic) read 2.278 GHz at code 32 against 2.279 GHz without it,
with the gain unchanged at every code. The substrate coupling of the chain
is in doc/substrate.rst.

The output buffer is sized for its current rather than for matching. We
draw every strip, contact and via for 14.6 mA, twice the 7.3 mA that a
follower carries with the probe left on in mux mode at fs, 1.32 V, 100 C,
at the kit's limits (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut, rppd 1.2 mA/um).

- MB is one row of 16 fingers of 9.06 um (144.96 um in all, within LVS's
  1% of the schematic's 145 um) with three contact columns, so each strip
  carries 0.94 um of Metal1 with 0.94 um of Metal2 over it. The sources
  run down into the OUT bar and the drains cross the gate bar on Metal2
  alone (1.88 mA against 1.83 mA in a strip between two fingers) up to a
  VDD bar on Metal2 to Metal4.
- The OUT bar is 4 um of Metal1 to Metal5 with every via level filled
  (336 cuts a level, 92 TopVia1) under a TopMetal1 plate, and OUT leaves
  on TopMetal1 at the right.
- RT hangs from the foot of the OUT bar on 12 um of Metal1 and Metal2, and
  MT's 24 drains rise into a 2 um NT bar under it. The TERM and IN gate
  bars stay 0.16 um of Metal1, with their pins at the left end.
- A p+ ring runs round the block with its foot in the VSS bar.

The kit allows exactly one row of contacts in an rppd head, 0.2 um from
the salicide block (Rppd.c), so each 12 um head of RT holds 35 contacts
and carries 10.5 mA. That is 1.44 times the 7.3 mA and the only part of
the path without the factor of two. An RT of about 17 um by 2.55 um would
have it at about the same resistance.

The output path inside the block was worked out by hand from the drawn
widths and cut counts at the kit's high-end sheet and via resistances
(Metal1 0.135, Metal2 to Metal5 0.103 and TopMetal1 0.021 ohm per square,
22 ohm a contact, 20 ohm a Via1 to Via4 cut, 4 ohm a TopVia1), from the
channel to the OUT pin:

.. list-table::
   :header-rows: 1

   * - Part
     - Count or size
     - Resistance (ohm)
   * - Source contacts
     - 702
     - 0.031
   * - Source strips, Metal1 and Metal2 in parallel, current fed along
       9.06 um
     - 9 strips, 16 fingers
     - 0.022
   * - Via1 to Via4 in the OUT bar
     - 336 a level
     - 0.238
   * - TopVia1
     - 92
     - 0.043
   * - Metal1 and Metal2 of the OUT bar, up to the vias
     - 4 um by 20.4 um
     - about 0.01
   * - TopMetal1 to the pin
     - 4 um wide, 20.4 um fed along it, 1.8 um beyond
     - 0.045
   * - In all
     -
     - 0.39

This is inside the 0.5 ohm that the top level's 2 ohm output path gives
the buffer. With every part 1.24 times higher at 100 C, as TopMetal1 goes
from 21 to 26 mohm per square, it reaches about 0.48 ohm. At the typical
values it is 0.22 ohm. In mux mode the termination current does
not cross the via stack, because RT hangs from the Metal1 and Metal2 of
the OUT bar.

The extracted wiring of the buffer (signoff's own extraction, 41 devices)
is 10.1 fF on IN (3.0 fF to OUT, 3.3 fF to VDD, 3.8 fF to VSS), 64.9 fF on
OUT (50.2 fF of it to VDD between neighbouring strips of MB, 9.6 fF to VSS)
and 52.3 fF on NT (46.9 fF to VSS). The schematic no longer holds the 20 fF
estimate on OUT. The buffer's row takes IN where the output sits at
150 mV and reads the gain at 100 MHz into the project's pad load of each
mode (``benches/pad_load.spice``): the probe with the termination off, and
the open pad with the termination on. Its limit, 0.41, is what the chain's
-10 dB leaves the buffer once the sense pair sits at its own 0.80 limit and
the 2 ohm path divides into 50 ohm. The extracted worst case is 0.534 at
ff_hot in mux mode (0.559 at tt, 0.577 at ss_cold). The narrow follower of
the planted fault buffer_width reads 0.307 there.

The input switches are drawn as two halves mirrored about the REF rail on
the centre line. In the tap half MST1 and MST2 sit side by side in one row,
with the shunt MSH under the gap between them, so MID is one metal2 bar over
the row with two short stubs down to the shunt. The reference half is the
same drawing turned over. The outer strips of MST1 and MSR1 carry TAP and
REF and those of MST2 and MSR2 carry MID and MID_REF, so each gate line is
reached only by the eight inner strips of its switch. The calibration short
MSC is split into two single fingers that face opposite ways, and G1 and G2
each get one outer diffusion of each. The CAL line runs on to the short, and
the REF_SHUNT line is drawn to the same length so that the G1 and G2 bars
have the same neighbours.

The crossbar is one row of four switches in the order MTP, MTN, MRP, MRN.
Turned half a turn about its centre, the row maps MTP onto MRN and MTN onto
MRP, with OUTT onto OUTR and INP onto INN, so both comparator inputs see the
same bars, strips and junctions. The outer strips of every switch carry the
buffer output and the two inner strips the comparator input. Each input bar
passes over one switch of the other input. Only the gate contacts and the
two control lines, which sit above the row, break the symmetry.

We read the wiring of both blocks from the extracted netlists that ``signoff
run`` simulates (capacitance to every other net, summed):

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS (fF)
     - All wiring (fF)
     - Largest part
   * - G1
     - 1.07
     - 9.17
     - 6.34 fF to MID
   * - G2
     - 0.89
     - 9.16
     - 6.33 fF to MID_REF
   * - MID
     - 0.68
     - 17.02
     - 6.41 fF to TAP
   * - MID_REF
     - 0.67
     - 17.05
     - 7.69 fF to REF
   * - INP
     - 0.39
     - 7.44
     - 3.31 fF to OUTT
   * - INN
     - 0.21
     - 7.45
     - 3.31 fF to OUTR

Most of the coupling on G1, G2, INP and INN lies between neighbouring metal1
strips inside the switches. INN has 0.19 fF more than INP to the control
lines and 0.18 fF less to VSS, and G2 has 0.21 fF more than G1 to the
control lines and 0.18 fF less to VSS. The control lines (CAL, CAL_N,
REF_ON, REF_SHUNT, STRAIGHT_EN and CROSSED_EN) are driven by kit cells, so
their share counts as load to ground.

The rows of the two blocks, from ``signoff run`` on the extracted netlists
(capacitance only, so the resistances equal the schematic's):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - input_switches path_resistance, inputs at 0 V
     - 32.4 ohm
     - 38.8 ohm
     - 34.0 ohm
     - 50 ohm max
   * - swap_switches path_resistance, worst path and level
     - 50.1 ohm
     - 85.7 ohm
     - 42.9 ohm
     - 640 ohm max

The input switches' bench also prints the path resistance at the ends of
the input range (-120 and +120 mV on TAP and REF). It reads 28.0 to 39.6 ohm
at tt, 30.4 to 54.7 ohm at ss_cold and 31.1 to 38.0 ohm at ff_hot. The row
judges 0 V, where the chain's ac and noise benches run, and note that
54.7 ohm at +120 mV and ss_cold is over the 50 ohm of its budget. The
crossbar is highest at 250 mV, where its gate drive is least.

The input switches' bench also reads the capacitance into each gate at
1 GHz with the inputs driven through 25 ohm. The extracted netlist gives
100.2 and 102.7 fF at tt, 95.3 and 97.3 fF at ss_cold and 100.3 and 102.7 fF
at ff_hot for G1 and G2 (``signoff sim`` at each corner). The schematic
reads 2.7 to 3.1 fF more on G2. In a scratch copy of the schematic netlist
with both shunts removed the difference at ff_hot fell to 0.7 fF, which is
the share of the two-finger MSC. Most of the difference
is therefore in the circuit, because the reference copy's shunt returns to
REF, the node that its own series path is driven from, and not in the
drawing.

The comparator's eight input units (40 um by 0.5 um, eight fingers each)
are separate devices in two rows, M1A M2A M2B M1B over M2C M1C M1D M2D, with
a dummy at each row end, so both sides share one centroid in x and in y.
Three metal3 bars cross each row (TAIL, XP, XN). The lower row
swaps XP with XN and INP with INN, so that each drain and each gate line
has the same neighbours over the same length. The latch stacks M3 over M5 and M4
over M6 mirrored about the centre line, with the resets beside them, and
OUTP and OUTN run side by side through the gap between the PMOS and NMOS
latch, where they swap places on the centre line. The clock buffer sits on
the left and the output inverters, NOR latch and driver on the right.

The first drawing read a systematic offset of 0.79 mV at tt without
mismatch, and the clock line under the latch coupled more into OUTP than
into OUTN. The crossing of the output lines and the swapped lower row took
it to -0.32 mV, against 0.004 mV on the schematic. The extraction holds
47.1 fF on each of XP and XN (8.5 fF between them) and 24 fF on each output
(10 fF between them). Over mismatch the drawn comparator reads 1.045 mV
sigma on seeds 1 to 20, where the schematic reads 0.717 mV. Most of that
difference comes from the mismatch draws falling on the devices in another
order, and not from the wiring, which is worth about 5% of the sigma.
Three attempts on the wiring took the sigma to 1.033 mV but the systematic
offset at ff_hot to -0.6 mV, where the chain's comparator bench then read
two of its +-0.5 mV steps wrong, so this drawing is kept (design failure
note "Drawn comparator over its offset budget").

The pictures in ``doc/layout/`` are written by ``scripts/layout_png.tcl``
from the built GDS (``make layout-png``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
     - Row on the block alone
   * - sense_pair
     - 30.2 x 33.3
     - M1/M2 as D A B B A D, each half of five 4.92 um by 0.16 um fingers
       in its own n-well tied to its source, wells 1.8 um apart. M3/M4 as
       B A B A B under A B A B A, units of five 9.35 um by 0.35 um fingers,
       in one well on VDD, dummies at both ends of each row.
       S1 and S2 bars and straps of equal length. A p+ substrate ring on
       VSS round the block, with a strip across it between the two rows.
     - follower_gain, G1 to S1 and G2 to S2 at 100 MHz into 60 fF
   * - self_bias
     - 39.5 x 15.4
     - M5 and the four M6 units in one row D M6 M6 M5 M6 M6 D, the NMOS
       mirror D M7 M8 D, R1 with a dummy strip each side.
     - loop_current, 20 to 60 uA with the start-up attached
   * - startup
     - 21.3 x 5.2
     - none needed
     - bias_startup, 2 us at most
   * - trim_dac
     - 41.6 x 28.2
     - 64 one-finger units in an 8 x 8 common-centroid array inside a ring
       of 36 dummies. Bit 5 is a checkerboard, every bit is point-symmetric
       about the centre, and bit 0 and the centre unit sit in the two middle
       cells among bit 5. The steering switches are grouped per bit in two
       mirrored rows, S1 above and S2 below one well tie.
     - step_linearity, 10 mismatch samples a corner, +-0.5 LSB
   * - out_buffer
     - 31.6 x 32.5
     - none needed. MB as one row of 16 fingers, RT under its OUT bar and
       MT's 24 fingers under RT, a p+ ring on VSS round the block.
     - buffer_gain, IN to OUT at 100 MHz into the probe and into the
       termination, 0.41 min
   * - input_switches
     - 23.1 x 14.4
     - Tap half and reference half mirrored about the REF rail. MST1 and MST2
       in one row with the shunt under the gap, MID one bar with two stubs.
       MSC as two single fingers facing opposite ways.
     - path_resistance, TAP to G1 and REF to G2 with the inputs at 0 V,
       50 ohm at most
   * - swap_switches
     - 14.1 x 8.3
     - One row MTP MTN MRP MRN, the same under a half turn, outputs on the
       outer strips and comparator inputs on the inner ones, in a p+ ring.
     - path_resistance, each comparator input to its output, straight and
       crossed, outputs at 90 and 250 mV, 640 ohm at most
   * - comparator
     - 62.6 x 31.4
     - Input units as M1A M2A M2B M1B over M2C M1C M1D M2D, dummies at
       both ends of each row, XP/XN bars and INP/INN lines swapped in the
       lower row. Latch halves and
       resets mirrored about the centre line, OUTP and OUTN side by side
       and crossed on it.
     - offset_sigma, 20 mismatch samples at tt, 1 mV sigma at most

Extraction
----------

Magic's extraction for the PDK has no n-well capacitance. The wells of M1
and M2 sit on S1 and S2, so the level above the analog block in
``spice/proberail.spice`` carries the PDK's n-well junction (``ddnwpsub``)
on each, sized to the drawn wells (two wells a side, each 23.51 um2 with
20.23 um of edge), beside the 2 ohm output path from each follower to its
pad. Taken off S1, the junction lowers the capacitance that a test current
into S1 sees at 100 MHz by 25.0 fF at ss_cold. The analog block itself
(``proberail_analog``) holds devices only, so it can stand as the
reference of LVS.

The wires between blocks (S1, S2, VBP, the crossbar's outputs and the logic
lines) are drawn in no block, so their estimates stay in
``spice/wire_estimates.spice`` (``block_wires``), which every run carries.
The same file holds the wiring inside the leaf cells (``leaf_wires``),
sized from each block's extraction: the gate lines G1 and G2 (9.2 fF),
out_buffer's gate (10.1 fF) and output (64.9 fF), and the comparator's
internal nets. Only the configurations that run the leaf schematics
(``signoff/substrate.toml`` and ``signoff/noise_schematic.toml``) attach it,
through ``spice/schematic_side.spice``; the chain runs the extractions,
which hold that wiring themselves. Nothing is counted twice: no schematic
holds a capacitor, and no extraction an n-well junction. We read this in
the netlists that ``signoff run signoff/proberail.toml`` simulates
(``build/signoff/proberail/netlists/``).

The extracted wiring on S1 is 48.4 fF in the sense pair (about 33 fF of it
between neighbouring metal1 strips inside the devices) and 18 fF in the DAC.

Merged fingers
~~~~~~~~~~~~~~

Magic extracts every finger as a device of its own: 82 in the sense pair
and 229 in the DAC, where the schematics hold 4 and 22. With them, one
sample of the offset bench took 10 to 11 CPU minutes at tt against about 3
on the schematic, and the offset row runs 30 samples. So the chain
simulates every drawn block but the self-bias and the start-up circuit
from ``scripts/merged_netlist.tcl``, which ``make layout`` runs in Magic on
each built GDS: a flat capacitance-only extraction with ``ext2spice merge
conservative``, which folds the fingers that share all four nets and their
size into one device with M fingers. Merging keeps the junction areas of
only one finger or one diffusion, so the script also extracts unmerged,
sums the drain and source area and perimeter of each net against each
body, and shares those sums among the merged fingers. Each block's
configuration names the merged netlist (``extracted``), so signoff's pex
check compares it with the schematic and with its own extraction there.

KLayout writes the flat layout that the script extracts, with the labels of
the generator cells dropped, as signoff does for its own extraction.
Magic's own ``flatten`` lost out_buffer's rppd resistor, and the merged
netlist then had the termination switch's drain on a net of its own. The
script now stops when a device kind of the schematic is missing from the
extraction. On the sense pair, DAC and both switch blocks the KLayout path
gives the same devices and the same capacitance between every pair of
named nets as the Magic path did; only the names of unlabelled internal
nets differ.

A merged group whose nets, model and length belong to several devices of
the schematic is split back into that many devices with equal shares of
the fingers, so each keeps a mismatch draw of its own as in the schematic.
The comparator's four input units a side stay four devices this way
(``tests/cases/merged_netlist_units.tcl``). The device counts that the
chain simulates:

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic
     - Extracted
     - Merged
   * - sense_pair
     - 4
     - 82
     - 6
   * - trim_dac
     - 22
     - 229
     - 23
   * - out_buffer
     - 3
     - 41
     - 3
   * - input_switches
     - 7
     - 74
     - 7
   * - swap_switches
     - 4
     - 16
     - 4
   * - comparator
     - 41
     - 145
     - 42

The sense pair's and the DAC's extra merged devices are their dummies, and
the comparator's is its group of dummies.

What we compared, for the sense pair and the DAC, against signoff's own
unmerged extraction: the wiring capacitance on every net is the same
(137.05 fF and 315.03 fF in all, before the sense pair had its substrate
ring, and 135.02 fF in both extractions of the ringed sense pair, of which
only the total was compared again), and so is the junction area on every
named net; the ac bench at ss_cold reads the same gain and bandwidth to the
last digit printed (-5.997 dB and 2.289 GHz at code 32); one offset sample
at tt without mismatch reads the same code and offset (31 and -0.404 mV).
A merged device draws one set of deviations for all its fingers, as the
schematic's multi-finger devices do. The kit scales the threshold and
mobility draws with M times W times L, which is the same for both, and
draws the length deviation on the same L. The width deviation, though, is
drawn on one finger's width, a tenth of the schematic's W for the
followers and an eighth for the comparator's units, so its relative share
is that many times larger. The kit's width deviation is 4 nm, 0.08% of a
5 um finger, so this pessimism is small beside the threshold draw (for one
of the comparator's units, about 0.08 mV against 0.5 mV). The self-bias and start-up circuit, with 22 and 4
devices, keep signoff's own extraction.

The comparator is merged too (145 devices unmerged, 42 merged), but its
four input units a side share all four nets and their size, and merging
them into one device would leave one mismatch draw a side where the
schematic has four (the pair's share of the offset rises from 0.5 to
0.8 mV). So a merged group whose nets, model and length belong to several
schematic devices is split back into that many devices with equal shares
of its fingers, and a group that does not share out evenly stops the
script. The sense pair and the DAC have no such group, and their merged
netlists are unchanged. ``tests/cases/merged_netlist_units.tcl`` checks
that the comparator keeps four units of eight fingers a side.

PDK and tool traps
------------------

- The generator's default vias on every source and drain strip fail DRC
  (M1.b, M2.b, M2.d, V1.b) and roughly double the coupling between strips.
  We draw with ``viasrc 0 viadrn 0 viagate 0`` and stack vias only where a
  strip crosses its bar.
- ``magic::gencell`` puts the cell's bounding box, not the device centre, at
  the box. With the gate contact on one side only, the n-well ends 0.31 um
  beyond the diffusion on the other.
- ``sg13g2::via2_draw`` and ``via3_draw`` always grow metal2 and metal4
  north-south and metal3 east-west, and the kit's via procedures read the box
  in internal units.
- Metal2 to Metal5 need 0.144 um2 (Mn.d), so a via landing pad must be
  stretched.
- A pin label over a via is moved onto the via layer, so pins are placed
  off vias.
- Magic writes rppd without EXTBlock (111/0). ``scripts/rppd_extblock.tcl``
  adds it with KLayout's Python module after Magic for every drawn block,
  and deletes the GDS if that step fails.
