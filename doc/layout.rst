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

It writes ``build/gds/switch.gds`` (top cell ``switch``) and, in ``build/layout/`` (``--work``
changes it), the template library ``templates.gds``, its pin table ``templates.json``, the
template list given to KLayout (``templates.spec.json``) and KLayout's log (``templates.log``).
It runs ``klayout -zz`` once (about 3 s) and needs ``klayout`` on ``PATH`` (or the ``KLAYOUT``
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
(ntap1, ptap1), ``cmim``, ``rppd`` and ``via``; a later cell lists its templates with them.
``mos`` refuses a finger under 0.3 um or off the 10 nm grid and a length under 0.13 um or off
the 10 nm grid. ``tap`` refuses an ntap1 with a side under 0.52 um, since the ntap1 draws nBuLay
0.24 um beyond its Activ and nBuLay must be 1 um wide (NBL.a).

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
================  ==================================================  ============

The via templates are the kit's ``via_stack`` PCell with one cut (GatPoly to Metal1, Metal1 to
Metal2, Metal2 to Metal3). A wire's extension past its end point covers the via pad centred
there. Tracks lie on the 5 nm grid because the contact columns of a MOS template move with its
length (pitch L + 0.38 um); the generators take their track positions from the template pins.
``LAYERS`` maps laygo2's (layer, purpose) pairs to GDS: drawing 0, pin 2, label 25.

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

The merge (``merge.py``)
------------------------

klayout.db reads ``templates.gds``, creates the top cell, and writes each laygo2 object into
it: an instance as a reference to its template cell (R0, R90, R180, R270, MX and MY), a rectangle
as a box, and a pin as a box on the metal's pin purpose (2) with a text of the net name on its
label purpose (25) at the pin's centre. Template cells that the design does not place are
dropped. The kit's LVS deck takes labels as ``labels(8, 25)``, ``labels(10, 25)`` and so on,
connected to the metal below them; signoff takes a port from a text on a metal layer in the top
cell.

Places outside laygo2's grids
-----------------------------

No structure of the switch is placed with klayout.db: klayout.db only merges. Two shapes are
laygo2 rectangles given by coordinates rather than wires on a routing grid, since no grid wire
fits them:

* the gate poly bar, which joins the fingers' poly ends and carries the poly contacts; its
  width follows the device, not a wire width;
* the NWell over the PMOS and the ntap1, so that the two wells form one.

Checks
------

.. code-block:: sh

   signoff run signoff/harvester.toml --only drc,lvs,pex -v
   signoff extract signoff/harvester.toml switch   # writes build/extracted/switch.spice

signoff's LVS extracts the layout with Magic, which treats ntap1 as a wire. The kit's own
KLayout LVS (``libs.tech/klayout/tech/lvs/run_lvs.py``) finds the three ports by their labels,
but it extracts the ntap1 as a device (``ntap1``, between vload and the well), which the
schematic does not contain, so that deck reports a mismatch on the tie alone.
``tests/test_layout.py`` builds a switch from a record of its own and checks the top cell's
labels and the finger count.
