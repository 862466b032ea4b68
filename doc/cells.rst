=====
Cells
=====

1 Design
========

Every device of the block lna is drawn and signed off as a cell of its own, so
that the block can be assembled from cells that are each clean in DRC and LVS.
The cells are planned from the block's netlist as the netlister writes it
(copse/cells.py). Each plan holds the devices of a cell with their nets, the rows
and dummies of a transistor array, the segments of an rppd string and the units
of a cap_cmim, so the schematic that the netlister writes for a cell and the
layout that the tiler draws come from one set of numbers. ``copse build`` writes
each cell's schematic, its GDS, its ports (``build/cells/CELL.ports.json``) and
the manifest of all plans (``build/cells/cells.json``). Unit devices are the
kit's SG13_dev PCells. Straps, rings and vias are drawn by the tiler.

A cell is named after its instance (lna_xm1 for xm1). Devices that share a
model, finger width, length, gate, source and bulk form one mirror and share one
cell, side by side in one row. The signal arrays xm1, xm2, xmp, xm3 and xm4 are
never grouped, because their wiring is measured alone. The ports of a device
cell are the block's nets on its terminals, and terminals on one net are joined
inside the cell (a diode, a source on the ring net, the shared gate of a mirror).
Each port is returned by its generator as an object that names the cell's port,
the block's net, its metal, its box and the side of the cell it faces, for the
block assembler.

The three central cells come from the spec's own entries and are drawn by the
same generators. lna_m1 keeps its first drawing (gate ring contacted at both
ends of every finger), because it is the reference of the wiring goal of the
signal arrays.

The generators and what they draw are listed below.

.. list-table::
   :header-rows: 1

   * - kind
     - generator
     - cells
     - drawing
   * - transistor array
     - copse/layout/mos_array.py
     - lna_m1, lna_xm1, lna_xm2, lna_xmp, lna_xm3, lna_xm4, lna_xmns,
       lna_xmnd_xmn2, lna_xm2d, lna_xmq0_xmp1, lna_xm2r, lna_xm3r
     - rows of at most 40 fingers, a dummy finger at each row end, a ptap ring
       (NMOS) or an NWell with a 1 um ntap ring on VDD (PMOS)
   * - rppd string
     - copse/layout/rppd_string.py
     - lna_rf and the eleven strings lna_xrbp to lna_xr4
     - straight b = 0 segments in series, a dummy segment each side, a ptap ring
   * - cap_cmim array
     - copse/layout/cmim_array.py
     - lna_cm, lna_xcp, lna_xcm, lna_xcf, lna_xcg, lna_xcvc, lna_xc3, lna_xc4
     - square units, one instance each, strapped on TopMetal1 and Metal5

2 Construction
==============

2.1 Transistor arrays
---------------------

The fingers of a device are folded into rows of at most 40, as even as the count
allows (77 fingers give rows of 39 and 38). Each row is one diffusion of two-finger
units that share their source columns, and it starts on a source column. A dummy
finger closes each row end. The left dummy has its gate and outer diffusion on the
source. A row of an odd count ends on a drain column, and its right dummy then has
both diffusions on the drain and its gate on the source. The schematic lists every
dummy as drawn, and signoff drops such shorted devices from both netlists.

In the signal arrays (style rf) the gate is contacted on one side only and the
drain strap lies on the other, so that no drain metal crosses gate metal. Per row,
from the bottom, the drain strap on Metal2, the diffusion, the gate poly bar with
its contacts and its Metal1 bar, and the source strap on Metal2 follow. Drains take
Metal2 only near the lower end of their columns and sources only near the upper
end, so drain and source Metal2 never run side by side along a finger. The sources
cross the gate bar, where their coupling to the gate is benign. Neighbouring rows
are flipped so that they share a strap. The bias devices (style bias) are drawn
the same way. A PMOS array sits in an NWell with a 1 um ntap ring (NBL.a) on VDD.
In a PMOS cell, which has no substrate tap of its own, Magic names the substrate
untied_substrate, and signoff ties it to ground.

A plan that the kit cannot draw is refused before anything is written: a finger
under 0.3 um that is not a multiple of 10 nm, a length under 0.13 um, no finger, a
row whose fingers do not add up to its device, an unknown style or model.

2.2 rppd strings
----------------

The netlister writes an rppd longer than 20 um as equal segments in series, each
sized for its share of the value with its own two heads, because LVS sums the
length of series segments and a string drawn in more segments than its schematic
holds would read high or fail LVS (Design review, finding 43). xrf and xrg stay
single. The tiler draws exactly these segments side by side, SalBlocks 0.42 um
apart, joined head to head on Metal1, with a dummy segment of the same size on
each side whose heads are tied to the ptap ring. An end on VSS is tied straight
into the ring. The ends leave the ring on Metal2.

2.3 cap_cmim arrays
-------------------

A capacitor over 75 um a side (MIM.g) is split by the netlister into equal square
units. Each unit is one cmim instance (never m=) in a grid filled row by row, so
xcf's three units leave one place of its 2 x 2 grid empty. A TopMetal1 cover
overhangs each MIM by 0.25 um so that a small unit still meets TM1.a, and units are
2.14 um apart, which the cover spacing sets. Top plates are strapped on TopMetal1
and bottom plates on Metal5, in the gaps between units only. No Metal1 to Metal4
lies under a plate. The top plate is the first terminal and faces the node that
tolerates the least capacitance: xcf's top plate is on RFIN, xc3's on g3 and
xc4's on g4, while xcp keeps its bottom plate on gp and xcm, xcg and xcvc keep
theirs on VSS.

2.4 Mirrors
-----------

The mirrors that share their gate are drawn in one cell: xmnd with xmn2 (2.5 um
fingers at L = 0.165 um, gate IREF) and xmq0 with xmp1 (5 um at L = 0.3 um, gate
pl), side by side with the end dummies of each device between them. The other
mirrors are separate cells, drawn in one orientation with their dummies at the
row ends, so that the block can place them side by side. xm1 and xm4 share the
finger width and length of xmnd. Three do not share a finger width with their
partner, and stand as an open item (copse:layout:mirrors): xm2d (5.5 um) against
xm2 (5 um), xm3r (1.665 um) against xm3 (5 um), and xmns (1 um) against xmnd
(2.5 um).

2.5 Ports
---------

Each port is marked in the top cell by a pin shape on its metal and a text at the
pin's centre. signoff judges labels and pins in its LVS. One label fault passes
it. With the VSS text of every string cell moved 20 um to the right, drc, lvs and
pex of lna_rf (7.9 um off its ring) and lna_xrf (10.7 um off) still pass, because
netgen compares each rppd with two terminals and drops the dummy segments, so the
VSS port then holds no device terminal. lna_xrv2, whose string ends on VSS, fails
LVS as it should. The case is kept in tests/cases/rf_vss_label_off_metal.patch and
stands as a tool row in signoff/pending.
