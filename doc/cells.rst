=============
Central cells
=============

1 Cells
=======

The core block is tiled from three central cells, each drawn by the tiler from
specs/uwb_rx.toml and signed off on its own. Unit devices are the kit's SG13_dev
PCells. Straps, rings and vias are drawn by the tiler.

The cells and their ports are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - kind
     - ports
     - first size
   * - lna_m1
     - sg13_lv_nmos unit-finger array
     - D G S VSS
     - 40 fingers of 5 um, L = 0.13 um (200 um)
   * - lna_cm
     - cap_cmim unit array
     - TOP BOT
     - 2 x 2 units of 5 x 5 um
   * - lna_rf
     - rppd string, bar 0
     - A B VSS
     - 2 segments of 2 x 1.4 um in series

2 Construction
==============

2.1 lna_m1
----------

Units of two fingers (S D S) are placed at the PCell's 1.02 um finger pair pitch,
so that their end source columns coincide and the array is one diffusion. A dummy
finger at each end has its gate and outer diffusion tied to S. signoff drops such
shorted dummies from both netlists, and the schematic lists them because they are
drawn. The gates are contacted at both ends of every finger and closed in a Metal1
ring. Sources take Metal2 over the lower half of their columns and drains over the
upper half, which halves the drain-source coupling of a full overlap. A ptap ring
on VSS surrounds the array. The array is one row at any finger count, so a count
of several hundred gives a long gate bar and would be folded in the block.

2.2 lna_cm
----------

Each unit's top plate is covered by a TopMetal1 square that overhangs its MIM by
0.25 um, because the PCell's own plate is narrower than TM1.a for units under
about 2 um. Units are 2.14 um apart, which is set by the TopMetal1 cover spacing.
Top plates are strapped on TopMetal1 to TOP and bottom plates on Metal5 to BOT. A
unit must hold at least 1.3 um2 of MIM (MIM.f), so the spec loader refuses a
1.14 um square.

2.3 lna_rf
----------

Segments are placed side by side with their SalBlock 0.42 um apart and joined end
to end on Metal1, alternately at the top and the bottom. The schematic keeps one
device per segment. LVS merges the series string either way, but a single device
of the summed length drops the inner contact ends and simulates about 8 % low.
A ptap ring on VSS ties the substrate under the string.

2.4 Ports
---------

Each port is marked in the top cell by a pin shape on its metal and a text at the
pin's centre. signoff judges labels and pins in its LVS. One label fault passes
it. With the VSS text of lna_rf moved 16.7 um off its ring, drc, lvs and pex of
the cell still pass, because netgen compares the rppd with two terminals and the
VSS port then holds no device terminal. The case is kept in
tests/cases/rf_vss_label_off_metal.patch and stands as a tool row in
signoff/pending. The same 20 um move fails LVS for the texts G and VSS of lna_m1,
BOT of lna_cm and A of lna_rf, which were the other cases tried.

3 Figures
=========

The figures below come from `signoff run signoff/lna.toml` at commit 4fa352d, and
the nominal values from the kit's formulas by hand. The string's resistance was
also simulated (ngspice .op on build/cells/lna_rf.spice, res_typ, 27 C) and reads
431.9 ohm, against 432.9 ohm by hand from 260 ohm/sq and 17.5 ohm per contact end.
The array's capacitance, simulated at 100 MHz (cap_typ), reads 153.2 fF, equal to
the hand value from 1.5 fF/um2 and 0.04 fF/um of perimeter.

.. list-table::
   :header-rows: 1

   * - cell
     - nominal value
     - area (um2)
     - wiring capacitance (fF)
   * - lna_m1
     - W = 200 um
     - 368.1
     - 64.7
   * - lna_cm
     - 153.2 fF (38.3 fF a unit)
     - 178.0
     - 7.4
   * - lna_rf
     - 432.9 ohm
     - 27.3
     - 2.7
