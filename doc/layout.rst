Drawn blocks
============

The sense pair, self-bias, start-up circuit, trim DAC and comparator are
drawn by one Magic Tcl script each in ``layout/``, with the PDK's device generators.
``make layout`` runs every script in batch under ``build/layout/CELL/`` and
copies ``CELL.gds`` to ``build/layout/``. Each block has its own
configuration (``signoff/CELL.toml``, kind analog) with DRC in the PDK's
KLayout deck, LVS, a capacitance-only extraction and one row on the block
alone. The leaf-cell list that the chain configurations include names the
first four layouts, so every chain row simulates their extracted netlists.
The comparator is not named there yet, and the chain still simulates its
schematic.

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

The comparator's eight input units (40 um by 0.5 um, eight fingers each)
are separate devices in two rows, M1A M2A M2B M1B over M2C M1C M1D M2D, with
a dummy at each row end, so both sides share one centroid in x and in y.
Three metal3 bars cross each row (TAIL, XP, XN). The lower row swaps XP
with XN and INP with INN, so that each drain and each gate line has the
same neighbours over the same length. The latch stacks M3 over M5 and M4
over M6 mirrored about the centre line, with the resets beside them, and
OUTP and OUTN run side by side through the gap between the PMOS and NMOS
latch, where they swap places on the centre line. The clock buffer sits on
the left and the output inverters, NOR latch and driver on the right.

The first drawing read a systematic offset of 0.79 mV at tt without
mismatch, and the clock line under the latch coupled more into OUTP than
into OUTN. The crossing of the output lines and the swapped lower row took
it to -0.32 mV, against 0.004 mV on the schematic. Over mismatch the drawn
comparator reads 0.91 mV sigma (40 seeds) where the schematic reads
0.68 mV on the same seeds, because the drawing adds about 20 fF on each
output and 37 fF on each of XP and XN, with 10 fF between OUTP and OUTN
and 8.5 fF between XP and XN (design failure note "Drawn comparator over
its offset budget").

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
   * - comparator
     - 62.6 x 31.4
     - Input units as M1A M2A M2B M1B over M2C M1C M1D M2D, dummies at
       both ends of each row, XP/XN bars and INP/INN lines swapped in the
       lower row. Latch halves and resets mirrored about the centre line,
       OUTP and OUTN side by side and crossed on it.
     - offset_sigma, 20 mismatch samples at tt, 1 mV sigma at most

Extraction
----------

Magic's extraction for the PDK has no n-well capacitance. The wells of M1
and M2 sit on S1 and S2, so the top level carries the PDK's n-well junction
(``ddnwpsub``) on each, sized to the drawn wells (two wells a side, each
23.51 um2 with 20.23 um of edge). Taken off S1, the junction lowers the
capacitance that a test current into S1 sees at 100 MHz by 25.0 fF at
ss_cold. The wires between blocks (S1, S2, VBP and
the logic lines) are drawn in no block, so their estimates also stay in the
top level. Nothing there is counted twice: the schematics of the sense pair
and the DAC hold no capacitor at all, and their extractions hold wiring
capacitance but no n-well junction, so the top level's junctions and wire
estimates are the only ones of their kind on S1 and S2 in both runs. We
read this in the netlists that ``signoff run signoff/proberail.toml``
simulates (``build/signoff/proberail/netlists/``).

The extracted wiring on S1 is 48.4 fF in the sense pair (about 33 fF of it
between neighbouring metal1 strips inside the devices) and 18 fF in the DAC.

Merged fingers
~~~~~~~~~~~~~~

Magic extracts every finger as a device of its own: 82 in the sense pair
and 229 in the DAC, where the schematics hold 4 and 22. With them, one
sample of the offset bench took 10 to 11 CPU minutes at tt against about 3 on the
schematic, and the offset row runs 30 samples. So the chain simulates the
sense pair and the DAC from ``scripts/merged_netlist.tcl``, which ``make
layout`` runs in Magic on each built GDS: the same flat capacitance-only
extraction with ``ext2spice merge conservative``, which folds the fingers
that share all four nets and their size into one device with M fingers.
Merging keeps the junction areas of only one finger or one diffusion, so
the script also extracts unmerged, sums the drain and source area and
perimeter of each net against each body, and shares those sums among the
merged fingers. Each block's configuration names the merged netlist
(``extracted``), so signoff's pex check compares it with the schematic and
with its own extraction there.

What we compared, for the sense pair and the DAC, against signoff's own
unmerged extraction: the wiring capacitance on every net is the same
(137.05 fF and 315.03 fF in all, before the sense pair had its substrate
ring, and 135.02 fF in both extractions of the ringed sense pair, of which
only the total was compared again), and so is the junction area on every
named net; the ac bench at ss_cold reads the same gain and bandwidth to the
last digit printed (-5.997 dB and 2.289 GHz at code 32); one offset sample
at tt without mismatch reads the same code and offset (31 and -0.404 mV).
A merged device draws one width and length deviation for all its fingers,
as the schematic's multi-finger devices do, so the mismatch of the chain
runs is that of the schematic devices and not of independent fingers; with
the short followers, whose length deviation dominates, that is the more
pessimistic of the two. The self-bias and start-up circuit, with 22 and 4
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
- Magic writes rppd without EXTBlock (111/0). The self-bias script adds it
  with KLayout's Python module and deletes the GDS if that step fails.
