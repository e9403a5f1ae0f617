Drawn array
===========

layout/array.py draws the bitcell array with the kit's layers as plain shapes under the ordinary logic rules and
writes build/layout/array.gds (``make layout``; the GDS is never committed). ``make pictures`` renders the two
pictures below from it. signoff extracts the drawn array with capacitance only, and every bench of
signoff/annpred.toml that holds the array simulates that extraction with the periphery as schematic.

.. image:: layout_array.png

.. image:: layout_bitcell.png

The cell
--------

The bit pitch is 6.49 by 2.50 um. Each cell has three vertical diffusion strips a side: the read stack (word
and data devices, footed on the pred line) at the outer edge, the access and pull-down devices, and the 1 um
long pull-up in an NWell column at the centre. Every gate runs along x, and the cell is the mirror image of
itself about its centre in diffusion and gates, so both halves are alike and every device of a row faces the
same way. Only the cross-coupling differs between the halves: each pull-up gate sends a poly tail across the
well gap to a contact on the far side, one tail above the other.

Rows are mirrored about their edges. The VDDC edge carries a shared diffusion bar with the pull-up sources
and an abutted well tie in every cell; the VSS edge carries a substrate tie row under the VSS rail, broken only
at the NWell columns. Every cell therefore has its own substrate and well tie, and no N+ area is more than a
cell's width from a substrate tie.

.. list-table::
   :header-rows: 1

   * - Layer
     - Lines
   * - Metal1
     - VDDC and VSS rails along the row edges, the storage nodes, contact pads
   * - Metal2
     - PL, RBL0, BL, BLB, RBL1, PLB down each column; the wordlines' via pads
   * - Metal3
     - RWL and WWL along each row

The planned pitch was 3.84 by 2.40 um. The drawn cell is wider mainly because of the kit's well and implant
spacings around the PMOS pair (0.31 um from the NWell to either diffusion, and pSD 0.3 um round every PFET
gate) and because each NMOS strip needs a contacted gate pad beside it: the read wordline's at the outer edge,
the data gate's and the write wordline's between the strips.

Edges, dummies and the replica
------------------------------

The array is 19 cells wide and 18 high: a dummy column at each side, a dummy row at the top and bottom, and the
replica column as the 17th column beside column 15, with its own pin RBLR. A dummy cell has the bitcell's
diffusion and gates; every NMOS terminal goes to VSS and every PMOS terminal to VDDC, with the pull-down gates cut
from the pull-ups and tied down on pads of their own. LVS drops them, and they draw nothing. The replica cell's
left read stack is the replica (word device on RWL, data device 0.78 um long with its gate on VDDC, footer on
VSS); it runs the other way up from the cell's read stacks, as the bitcells of every other row do. Its right read
stack's word device and both access devices are the wordline loads of the replica schematic; the rest is tied
off as in a dummy. The replica column carries a VDDC line and a VSS line on Metal2 where a real column has PL and
BL, so that RBLR has the neighbours of a read bitline (doc/failures/layout-replica-bitline-load.rst).

Extracted loads
---------------

From ``signoff extract signoff/annpred_array.toml array`` (Magic, capacitance only, coupling counted as to
ground):

.. list-table::
   :header-rows: 1

   * - Line
     - In the array
     - Estimate before the drawing (with the runs outside)
   * - RBL0, RBL1
     - 19.9 fF
     - 18.6 fF
   * - RBLR
     - 20.4 fF
     - 18.6 fF
   * - BL, BLB
     - 14.9 fF
     - 18.6 fF
   * - PL, PLB
     - 14.2 to 14.7 fF
     - 18.6 fF
   * - RWL
     - 27.0 fF
     - 10.0 fF
   * - WWL
     - 32.2 to 32.3 fF
     - 10.0 fF

The wordlines carry three times the estimate: they cross 19 cells of 6.49 um, not 17 of 3.84 um, and couple to
every column line they cross. The read bitlines' largest couplings are to PL (7.4 fF) and BL (7.1 fF), both
held still during a read. The control's write-wordline replica load was raised to the extracted 32 fF, and
cells/wires.sp now holds only each line's run outside the array, plus the control's lines along the array at
the drawn pitch (17 fF each).

The extraction holds 3,420 devices, of which 780 have every terminal on one rail and are dropped by LVS: the 700
of the dummy cells and five in each replica cell. Every bench that holds the array simulates them, and about
11,700 capacitors.
