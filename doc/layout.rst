Layout
======

Layouts are generated from the sizing record (``build/sizing.json``) that also produced the
netlists. Each cell is drawn in four steps: kit PCells become a template library, laygo2 places
and routes the cell on the project's grids, and KLayout merges the result with the template
library into ``build/gds/CELL.gds``.

Command
-------

.. code-block:: sh

   python -m kauri_gate.layout switch --record build/sizing.json --out build/gds
   python -m kauri_gate.layout replica --record build/sizing.json --out build/gds
   python -m kauri_gate.layout rectifier --record build/sizing.json --out build/gds

Each writes ``build/gds/CELL.gds`` (top cell ``CELL``) and, in ``build/layout/`` (``--work``
changes it), the template library ``templates.gds``, its pin table ``templates.json``, the
template list given to KLayout (``templates.spec.json``) and KLayout's log (``templates.log``).
Cells built one after another into the same work folder overwrite these files.
It runs ``klayout -zz`` once (about 3 s, and under 6 s for a whole replica or rectifier) and needs ``klayout`` on ``PATH`` (or the ``KLAYOUT``
variable) and ``PDK_ROOT`` with ``ihp-sg13g2``. A missing record, a missing klayout or kit, a
record entry that is incomplete, and a size that the kit's PCells would draw broken all end with
exit code 1 and a one-line message. The module is ``kauri_gate/layout/``.

Templates (``templates.py``, ``klayout_templates.py``)
------------------------------------------------------

``klayout_templates.py`` runs inside ``klayout -zz -r`` with ``KLAYOUT_PATH`` set to
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout``, so the kit's ``SG13_dev`` PCell library is loaded.
The layout's technology is ``sg13g2``. For each entry of a JSON list
(``{"name", "pcell", "params", "kind"}``) it creates the PCell, copies it into a static cell
called ``name``, and writes the library GDS (1 nm database unit) and a table of each template's
bounding box, pins and marker boxes (Activ, NWell, pSD, GatPoly, nBuLay), in nm.

PCell parameters are given as the PCell form takes them: lengths as strings (``'8u'``,
``'0.3u'``, the MOS ``w`` being the total width, ``ng`` the finger count), and the
``via_stack`` counts as integers (the kit's code compares them with numbers). The PCells print
a traceback and draw a broken device rather than fail, so the run's log is searched for
``Traceback``, ``Error``, ``Width <`` and ``Length <``, and any of them fails the build.

Pins by kind:

=========  =====================================================================
kind       pins
=========  =====================================================================
mos        ``SD0`` .. ``SDn`` Metal1 contact columns from left to right (even: source,
           odd: drain); ``G0`` .. ``Gn-1`` gate poly fingers
tap        ``TIE`` the Metal1 over the contacts (ntap1, ptap1)
via        ``BOT``, ``TOP`` the pads on the bottom and top layers (via_stack)
cmim       ``PLUS`` TopMetal1, ``MINUS`` Metal5
res        ``PLUS``, ``MINUS`` the Metal1 ends, lower first (rppd)
=========  =====================================================================

``templates.py`` has one helper per kind: ``mos`` (sg13_lv_pmos or sg13_lv_nmos), ``tap``
(ntap1, ptap1), ``cmim``, ``rppd`` and ``via``, and ``stack``, a ``via_stack`` over several
layers with 2 x 2 cuts below TopVia1, because the Metal3 and Metal4 pads of a single cut are under
the minimum metal area (M3.d, M4.d, 0.144 um2). A cell lists its templates with them.
``mos`` refuses a finger under 0.3 um or off the 10 nm grid and a length under 0.13 um or off
the 10 nm grid. ``tap`` refuses an ntap1 with a side under 0.52 um, since the ntap1 draws nBuLay
0.24 um beyond its Activ and nBuLay must be 1 um wide (NBL.a). ``cmim`` refuses a side under
2 um or off the 10 nm grid, and an area over 5625 um2 (MIM.g). The kit's cmim draws its TopMetal1
top plate inside the MIM, 1.26 um wide for a 2 um MIM, which is under TopMetal1's minimum width
(TM1.a, 1.64 um), so the generators widen it with a cover that must still fit inside the MIM.

Technology module and grids (``tech.py``)
-----------------------------------------

``load_templates`` turns the table into laygo2 ``NativeInstanceTemplate`` objects (library
``kauri_templates``) with their bounding boxes and pins. ``load_grids`` gives:

================  ==================================================  ============
grid              layers                                              via template
================  ==================================================  ============
placement_basic   placement on the 5 nm manufacturing grid            --
routing_12        Metal1 vertical (0.16 um), Metal2 horizontal (0.3)  via1
routing_23        Metal3 vertical (0.2 um), Metal2 horizontal (0.3)   via2
routing_g1        gate poly vertical, Metal1 horizontal (0.16 um)     pcont
routing_5t        Metal5 vertical (0.7 um), TopMetal1 horizontal      topvia1
                  (1.64 um)
================  ==================================================  ============

routing_5t exists only when the library holds the ``topvia1`` template (the replica and the
rectifier add it).

The via templates are the kit's ``via_stack`` PCell with one cut (GatPoly to Metal1, Metal1 to
Metal2, Metal2 to Metal3). A wire's extension past its end point covers the via pad centred
there. Tracks lie on the 5 nm grid because the contact columns of a MOS template move with its
length (pitch L + 0.38 um); the generators take their track positions from the template pins.
``LAYERS`` maps laygo2's (layer, purpose) pairs to GDS: drawing 0, pin 2, label 25. It holds the
layers from Activ up to TopMetal1 with their vias, and MIM.

Switch generator (``switch.py``)
--------------------------------

From the record's ``switch`` entry (``device``, ``l_um``, ``finger_w_um``, ``fingers``,
``w_um``; ``w_um`` must equal finger width times fingers) the generator asks for the PMOS at
that size, an ntap1 0.6 um high and 0.3 um wider than the device's Activ on each side, and the
vias. With laygo2 it then:

* places the PMOS at the origin and the ntap1 under it;
* routes every drain column (odd ``SD``) down to a Metal2 strap, ``vrec``, and every source
  column (even ``SD``) further down to a second Metal2 strap, ``vload``, with a via1 on each
  column; the ntap1's Metal1 lies under the ``vload`` strap, so the well is tied to vload through
  the source columns;
* puts a poly contact on each finger over a poly bar above the device, and a horizontal Metal1
  strap, ``gate``, over the contacts and the whole device width (so that one finger's strap
  still has Metal1's minimum area, M1.d);
* draws one NWell over the device's and the tap's wells;
* adds a pin on each strap (Metal2 for vrec and vload, Metal1 for gate).

Strap positions follow the kit rules named in the code (M1.b, Mn.b, Cnt.e, Act.b, pSD.d1). The
ntap1 spans the whole device, which keeps every P+ Activ within 20 um of an n-well tie (LU.a) at
any finger count. The switch has no vss port and no substrate tie; the kit's DRC does not ask for
one, since it has no N+ Activ in PWell (LU.b).

Tried with signoff's drc, lvs and pex (all pass): 0.3 um x 4 um x 2 fingers (the first record),
0.13 x 0.3 x 1, 0.13 x 0.3 x 40, 0.13 x 1 x 1, 0.15 x 1 x 3, 0.13 x 4 x 13, 1 x 0.3 x 7,
2 x 4 x 40, 5 x 1 x 40 and 5 x 4 x 1 (L x finger width x fingers, um).

Rectifier unit (``unit.py``)
----------------------------

The replica and the rectifier are drawn by one unit generator, so the main rectifier has exactly
the replica's finger geometry. A unit is one cross-coupled stage of four devices, each its own
PCell, in two columns:

======  ======  =====  =====  ==============
column  device  drain  gate   source, body
======  ======  =====  =====  ==============
0       MN1     rf_p   rf_n   vss
0       MP1     rf_p   rf_n   output
1       MN2     rf_n   rf_p   vss
1       MP2     rf_n   rf_p   output
======  ======  =====  =====  ==============

The output is ``vrep`` in the replica and ``vrec`` in the rectifier. The column pitch is the wider
device's Activ plus 0.3 um, and both devices of a column start at the same Activ edge. From the
bottom up a unit contains:

* the vss Metal2 track, then the rf_n and rf_p tracks below the NMOS (the switch's spacings);
* the NMOS pair, its Activ at y = 0; every source column (even ``SD``) runs on Metal1 down to the
  vss track and every drain column (odd ``SD``) to its rf track, each with a Via1;
* the gates: as in the switch, a poly bar, one poly contact per finger and a Metal1 strap over the
  whole device, above the NMOS and, 0.8 um higher, below the PMOS; a vertical Metal1 joint at the
  first gate joins the two straps of a column;
* at the joint's middle a Via1, a 0.3 um Metal2 stub (M2.d) and a Via2, under a Metal3 riser that
  runs from the gate net's lower rf track to its upper one, with a Via2 at each end;
* the PMOS pair; drain columns run up to the upper rf_p and rf_n tracks, source columns to the
  output track.

The 0.8 um between the gate straps keeps the joint's Via1 pad 0.18 um from both straps (M1.b).
The unit is a laygo2 design of its own, ``CELL_unit``. The cell's design places it as one
instance array of N columns at twice the column pitch, which the merge writes as a GDS cell and an
array reference, so laygo2 draws the unit's wires once whatever N is.

Around the units the cell's design draws:

* a ptap1 under the vss track and an ntap1 under the output track, each as wide as the row and
  0.3 um more on each side; the source columns cross their Metal1, so the substrate is tied to vss
  and the n-well to the output;
* one NWell over the PMOS wells and the ntap1's well;
* the six Metal2 tracks across the row, with the pins rf_p and rf_n on the lower rf tracks, vss on
  the vss track and the output on the output track (the upper rf tracks carry no pin);
* the MIMs beside the row, on its right, never over the devices.

The output track ends in a via stack from Metal2 to TopMetal1, its centre 0.82 um right of the
ntap1's nBuLay.
The MIMs follow it in a row, the first bottom plate 0.6 um clear of the stack's Metal5 and 2 um
between neighbouring MIMs, so that their top plates keep TM1.b (1.64 um) and their bottom plates
M5.f. A TopMetal1 band 1.64 um wide on routing_5t runs from the stack over every top plate, at the
height of the output track. Each MIM is placed as low as its top plate still holds the band, but
no lower than needed for its bottom plate to reach the vss track. A via stack from Metal2 to Metal5
stands under each MIM's centre at the end of the vss track, and a Metal5 wire on routing_5t joins
it to the bottom plate where the plate does not reach down to it.

Replica generator (``replica.py``)
----------------------------------

The record's ``replica`` entry gives ``nmos`` and ``pmos`` (``device``, ``l_um``,
``finger_w_um``, ``fingers``, ``w_um``) and ``cap`` (``w_um``, ``l_um``). The generator draws one
unit at these sizes with C_OR as its only MIM.

========  ================================================
port      layout
========  ================================================
rf_p      Metal2 track below the NMOS
rf_n      Metal2 track below the rf_p track
vrep      Metal2 track over the ntap1, to the MIM top plate
vss       Metal2 track over the ptap1, to the MIM bottom plate
========  ================================================

Rectifier generator (``rectifier.py``)
--------------------------------------

The unit comes from the record's ``replica`` entry, and the unit count (``units``), the devices
and the MIMs (``caps``, a list of ``w_um`` and ``l_um``) from its ``rectifier`` entry. The
rectifier's devices must be exactly ``units`` copies of the replica's: the same length and finger
width, and ``units`` times the replica's fingers. The generator draws ``units`` units and the
MIMs in the order of the list. Its ports are those of the replica with vrec in place of vrep.

Both generators refuse, with exit code 1 and a one-line message, a record without a ``replica``
entry, an entry that lacks a key, a device of the wrong kind, a ``w_um`` that is not finger width
times fingers, a finger or length that ``mos`` refuses, and a MIM that ``cmim`` refuses.

The merge (``merge.py``)
------------------------

klayout.db reads ``templates.gds``, creates the top cell, and writes each laygo2 object into
it: an instance as a reference to its template cell (R0, R90, R180, R270, MX and MY), a rectangle
as a box, and a pin as a box on the metal's pin purpose (2) with a text of the net name on its
label purpose (25) at the pin's centre. Template cells that the design does not place are
dropped. A design may carry other laygo2 designs in its ``subcells`` list (the replica's and the
rectifier's unit). They are written first, each as a cell named after its design, so that an
instance in the top design can refer to them like a template. The kit's LVS deck takes labels as
``labels(8, 25)``, ``labels(10, 25)`` and so on, connected to the metal below them; signoff takes
a port from a text on a metal layer in the top cell.

Places outside laygo2's grids
-----------------------------

No structure of the switch, the replica or the rectifier is placed with klayout.db: klayout.db
only merges, so the documented fallback to klayout.db placement is not used. A few shapes are
laygo2 rectangles given by coordinates rather than wires on a routing grid, since no grid wire
fits them:

* the gate poly bar, which joins the fingers' poly ends and carries the poly contacts; its
  width follows the device, not a wire width;
* the NWell over the PMOS and the ntap1 (over the PMOS row and its ntap1 in the replica and the
  rectifier), so that the wells form one;
* the TopMetal1 cover over a MIM's top plate that is under 1.64 um on a side.

Checks
------

.. code-block:: sh

   signoff run signoff/harvester.toml --only drc,lvs,pex -v
   signoff extract signoff/harvester.toml switch   # writes build/extracted/switch.spice
   signoff extract signoff/harvester.toml replica  # writes build/extracted/replica.spice

signoff's LVS extracts the layout with Magic, which treats ntap1 as a wire. The kit's own
KLayout LVS (``libs.tech/klayout/tech/lvs/run_lvs.py``) finds the three ports by their labels,
but it extracts the ntap1 as a device (``ntap1``, between vload and the well), which the
schematic does not contain, so that deck reports a mismatch on the tie alone.
``tests/test_layout.py`` builds a switch from a record of its own and checks the top cell's
labels and the finger count. ``tests/test_layout_rectifier.py`` builds the replica and the
rectifier from ``tests/cases/rectifier_record.json`` and checks that every port is a label with a
pin shape on metal in the top cell, that the rectifier holds the recorded number of unit
instances and gates, and that a record without a replica entry or with a 0.25 um finger is
refused. These tests need klayout and fail without it.

On 2026-12-22 the replica and the rectifier were taken through ``signoff run signoff/harvester.toml --only
drc,lvs,pex`` in a scratch copy of the project, with the schematics written from each record by
``kauri_gate.netlist`` and the cells' ``layout = ""`` lines removed. DRC, LVS and extraction
passed for both cells from every record below (length x finger width x fingers per unit, and MIM
sides, in um). Each cell's layout command took 4.2 s to 5.5 s.

=====================  ==============  ==============  ===========  =====  ======================
record                 NMOS            PMOS            C_OR         units  C_OM
=====================  ==============  ==============  ===========  =====  ======================
rectifier_record.json  0.13 x 0.5 x 1  0.13 x 0.5 x 2  4.2 x 4.2    32     23.8 x 23.8
smallest               0.13 x 0.3 x 1  0.13 x 0.3 x 1  2 x 2        8      2 x 2, 40 x 40
widest                 0.13 x 1 x 3    0.13 x 2 x 4    10 x 6       60     30 x 30 (two), 12 x 20
narrow MIMs            0.13 x 4 x 2    0.13 x 0.3 x 5  2.5 x 40     12     40 x 2, 2 x 40
mixed lengths          0.2 x 0.5 x 2   0.13 x 0.8 x 3  3.33 x 7.77  9      7.5 x 7.5
large                  0.13 x 4 x 6    0.13 x 4 x 12   40 x 40      30     40 x 40 (three)
=====================  ==============  ==============  ===========  =====  ======================

signoff's figures from the run on ``tests/cases/rectifier_record.json``:

=========  ===============  ==============
cell       area (um2)       wiring (fF)
=========  ===============  ==============
replica    82.36            7.83
rectifier  3284             206.3
=========  ===============  ==============

In the replica's netlist from ``signoff extract signoff/harvester.toml replica`` in that run, the
wiring between vrep and the other nets, without the MIM, is 3.67 fF (1.75 fF to vss, 1.35 fF to
rf_n and 0.56 fF to rf_p). The rectifier's area is mostly the empty space above its single row
of units beside the MIM, since the row is about 7 um high.

