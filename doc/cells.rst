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
three rows of contacts under a 1.5 um Metal1 bar, and the source strap on Metal2
follow. Drains take Metal2 only near the lower end of their columns and sources
only near the upper end, so drain and source Metal2 never run side by side along
a finger. The sources cross the gate bar, where their coupling to the gate is
benign. The gate bar ends on the left in a 3 um block of Metal1 and Metal2 filled
with Via1, which is the gate port, so that no narrow feed adds resistance.
Neighbouring rows are flipped so that they share a strap, and the gate blocks of
the rows are joined. Where the source is the ring net (xm1, xm4), the ring is 3 um
wide and carries the far row's source current round to the VSS port on the first
row's strap. The bias devices (style bias) are drawn the same way with a single
contact row. A PMOS array sits in an NWell with a 1 um ntap ring (NBL.a) on VDD.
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

3 Figures
=========

The table below lists every cell with its area and its extracted wiring
capacitance as signoff reports them (``signoff run signoff/lna.toml --only
drc,lvs,pex -v`` at commit 8255cd5, in which drc, lvs and pex pass on all 32
cells). The wiring of a signal array per finger is given in Section 4.

.. list-table::
   :header-rows: 1

   * - cell
     - kind and style
     - size
     - area (um2)
     - wiring (fF)
   * - lna_m1
     - sg13_lv_nmos, ring
     - xm1 40 x 5 um, L 0.13 um, 1 row
     - 368.1
     - 64.7
   * - lna_cm
     - cap_cmim array
     - 4 units of 5 um
     - 178.0
     - 7.5
   * - lna_rf
     - rppd string
     - 2 segments of 1.4 um at 2 um
     - 50.3
     - 4.2
   * - lna_xm1
     - sg13_lv_nmos, rf
     - xm1 77 x 2.5 um, L 0.165 um, 2 rows
     - 677.0
     - 55.9
   * - lna_xm2
     - sg13_lv_nmos, rf
     - xm2 17 x 5 um, L 0.13 um, 1 row
     - 176.4
     - 22.6
   * - lna_xmp
     - sg13_lv_pmos, rf
     - xmp 32 x 5 um, L 0.165 um, 1 row
     - 337.1
     - 35.7
   * - lna_xcp
     - cap_cmim array
     - 1 unit of 33.17 um
     - 1181.6
     - 20.4
   * - lna_xrbp
     - rppd string
     - 2 segments of 12.41 um at 1 um
     - 125.6
     - 10.3
   * - lna_xcm
     - cap_cmim array
     - 1 unit of 11.83 um
     - 169.8
     - 5.6
   * - lna_xrf
     - rppd string
     - 1 segment of 6.675 um at 2 um
     - 88.9
     - 7.3
   * - lna_xcf
     - cap_cmim array
     - 3 units of 66.61 um
     - 18651.0
     - 154.8
   * - lna_xrg
     - rppd string
     - 1 segment of 9.235 um at 2 um
     - 113.2
     - 9.3
   * - lna_xrv0
     - rppd string
     - 2 segments of 19.49 um at 1 um
     - 184.4
     - 15.1
   * - lna_xmns
     - sg13_lv_nmos, bias
     - xmns 1 x 1 um, L 0.165 um, 1 row
     - 31.5
     - 2.0
   * - lna_xmnd_xmn2
     - sg13_lv_nmos, bias
     - xmnd 7 x 2.5 um, L 0.165 um, xmn2 1 x 2.5 um, L 0.165 um, 1 row
     - 87.8
     - 7.5
   * - lna_xm2d
     - sg13_lv_nmos, bias
     - xm2d 1 x 5.5 um, L 0.13 um, 1 row
     - 51.0
     - 4.6
   * - lna_xcg
     - cap_cmim array
     - 1 unit of 36.46 um
     - 1418.3
     - 23.2
   * - lna_xmq0_xmp1
     - sg13_lv_pmos, bias
     - xmq0 16 x 5 um, L 0.3 um, xmp1 5 x 5 um, L 0.3 um, 1 row
     - 278.8
     - 23.4
   * - lna_xm2r
     - sg13_lv_nmos, bias
     - xm2r 1 x 0.3 um, L 0.13 um, 1 row
     - 27.7
     - 2.8
   * - lna_xrv2
     - rppd string
     - 3 segments of 16 um at 1 um
     - 189.5
     - 15.4
   * - lna_xrc
     - rppd string
     - 4 segments of 19.19 um at 1 um
     - 261.6
     - 22.1
   * - lna_xcvc
     - cap_cmim array
     - 1 unit of 36.46 um
     - 1418.3
     - 23.2
   * - lna_xrpr
     - rppd string
     - 1 segment of 14.93 um at 1 um
     - 114.5
     - 9.1
   * - lna_xm3r
     - sg13_lv_nmos, bias
     - xm3r 1 x 1.665 um, L 0.13 um, 1 row
     - 33.8
     - 3.4
   * - lna_xrr
     - rppd string
     - 3 segments of 16.73 um at 1 um
     - 196.8
     - 16.0
   * - lna_xc3
     - cap_cmim array
     - 1 unit of 36.46 um
     - 1418.3
     - 23.2
   * - lna_xr3
     - rppd string
     - 4 segments of 19.19 um at 1 um
     - 261.6
     - 22.1
   * - lna_xm3
     - sg13_lv_nmos, rf
     - xm3 26 x 5 um, L 0.13 um, 1 row
     - 230.4
     - 31.7
   * - lna_xrd
     - rppd string
     - 1 segment of 1.38 um at 4 um
     - 62.9
     - 5.1
   * - lna_xc4
     - cap_cmim array
     - 1 unit of 36.46 um
     - 1418.3
     - 23.2
   * - lna_xr4
     - rppd string
     - 4 segments of 19.19 um at 1 um
     - 261.6
     - 22.1
   * - lna_xm4
     - sg13_lv_nmos, rf
     - xm4 51 x 2.5 um, L 0.165 um, 2 rows
     - 530.0
     - 39.6

4 Wiring of the signal arrays
=============================

The wiring of each signal array is found by two routes on signoff's extracted
netlist (``make wiring`` after ``make cells``, copse/measure/wiring.py), each at
the array's own operating point in the block's schematic .op at tt. Route 1 sums
the extracted capacitors between the nets of the array. Route 2 runs an .ac
analysis of the extracted netlist against its split schematic, the same fingers
as single devices with pre_layout = 0 and their extracted diffusion areas, and
takes the difference of Cgg, Cgd and Cdd (Design review, finding 40). The goal of
the plan is half of lna_m1's drain-to-gate and drain-to-source wiring per finger:
0.0675 and 0.324 fF at 5 um fingers, 0.0585 and 0.1455 fF at 2.5 um. The figures
below, in fF a finger, are from ``make wiring`` at commit 8255cd5. Where the source
is the ring net (xm1, xmp, xm4), drain to source includes the ring.

.. list-table::
   :header-rows: 1

   * - array
     - point (VGS, VDS, VSB in V)
     - D-G (goal)
     - D-S (goal)
     - Cgd, route 1 / 2
     - Cdd, route 1 / 2
     - Cgg, route 1 / 2
   * - xm1, 77 x 2.5 um
     - 0.531, 0.246, 0
     - 0.045 (0.0585)
     - 0.288 (0.1455)
     - 0.045 / 0.044
     - 0.332 / 0.337
     - 0.438 / 0.452
   * - xm2, 17 x 5 um
     - 0.642, 0.437, 0.246
     - 0.051 (0.0675)
     - 0.548 (0.324)
     - 0.051 / 0.054
     - 0.699 / 0.720
     - 0.551 / 0.516
   * - xmp, 32 x 5 um
     - -0.647, -0.518, 0
     - 0.061 (0.0675)
     - 0.553 (0.324)
     - 0.061 / 0.062
     - 0.627 / 0.648
     - 0.524 / 0.505
   * - xm3, 26 x 5 um
     - 0.596, 0.528, 0.476
     - 0.052 (0.0675)
     - 0.544 (0.324)
     - 0.052 / 0.053
     - 0.652 / 0.674
     - 0.492 / 0.473
   * - xm4, 51 x 2.5 um
     - 0.531, 0.476, 0
     - 0.045 (0.0585)
     - 0.292 (0.1455)
     - 0.045 / 0.045
     - 0.338 / 0.343
     - 0.484 / 0.485

The two routes agree within 6.4 % on every figure. The drain-to-gate goal is met
on all five arrays. The drain-to-source goal is missed on all five, at 85 to 100 %
of lna_m1's figure, and each miss stands in signoff/pending. The PCell draws
Metal1 over the whole height of every contact column, so each drain column faces
its source neighbours along the whole finger. The sidewall term of the kit's
Magic extraction rules, 28.7 aF/um over (d - 0.057 um), gives 98 aF per um of
finger at the PCell's 0.35 um column space, about 0.49 fF a finger at 5 um and
0.245 fF at 2.5 um before any strap, which is over the goal at either width.
Drawing the fingers without the PCell, with staggered contacts, is the remaining
lever, and it was not tried.

In the first drawing the gate was fed through a narrow Metal1 strip, and route 2
read Cdd 29 to 52 % over route 1 while Cgd agreed within 8.4 %. A drain-voltage
change reaches the internal gate through Cgd and, across the gate lead, becomes
drain current, gm Rg Cgd, which reads as drain capacitance at every frequency.
On copies of the first lna_xm2 deck the excess went to -1.9 % with the gate
resistors shorted and to +93.7 % with them doubled, and gm Rg Cgd (21.6 mS,
6.41 ohm, 42.8 fF) gives 5.9 fF against the 5.7 fF observed. The redrawn gate feed
closed the gap. The leads from each port to the fingers, solved from the extracted
resistor network, are listed below in ohm, beside lna_m1's own (gate 0.650, drain
0.282, source 0.279).

.. list-table::
   :header-rows: 1

   * - array
     - gate (first drawing)
     - gate
     - drain
     - source
   * - xm1
     - 5.56
     - 0.421
     - 0.775
     - 0.303 (goal 0.32)
   * - xm2
     - 6.41
     - 0.670
     - 0.738
     - 0.906
   * - xmp
     - 6.35
     - 0.645
     - 0.525
     - 0.463
   * - xm3
     - 6.32
     - 0.642
     - 0.640
     - 0.602
   * - xm4
     - 5.55
     - 0.416
     - 0.800
     - 0.386

The wider gate bar adds 0.12 to 0.16 fF of gate capacitance a finger, about
0.07 dB of S21 at ss_hot by the sensitivities of the plan, not simulated.

5 Checks of value
=================

Three passive values were simulated against the netlister's formulas. The
extracted lna_xrf reads 897.575 ohm by ngspice .op at res_typ, 27 C, against the
schematic's 897.764 ohm (-0.021 %, within the 1 % of finding 43), the difference
being the 5 nm grid of its length. The four segments of lna_xrc read 20000.952
ohm, against 20000.949 ohm from 260 ohm/sq and 35 ohm um a head. The three units
of lna_xcf read 20.000986 pF by .ac at 100 MHz, cap_typ, against 20.000987 pF by
formula. These runs were made on the branches that drew the strings (a4bbf9f) and
the capacitors (5a5df69), whose drawings are unchanged at 8255cd5. The netlister
holds every string within 0.024 % of its value but xrd (107.092 ohm at 4 um),
which the 5 nm grid holds only to -0.15 %; that case stays a listed miss of the
tests.
