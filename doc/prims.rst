Primitives and templates
========================

Templates and grids
-------------------

``make templates`` runs ``plugrid/tech/pcells.py`` in ``klayout -zz -r`` with ``KLAYOUT_PATH`` set to
the kit's klayout folder and the technology ``sg13g2``. The script instantiates the SG13_dev PCells
with string parameters, freezes each variant into a plain cell of ``build/templates/sg13g2_templates.gds``
and dumps its shapes. ``plugrid.tech.templates`` turns those shapes into the two committed laygo2
files, ``plugrid/tech/sg13g2_templates.yaml`` and ``plugrid/tech/sg13g2_grids.yaml``. Both carry a
header that names their generator, and a test regenerates them and compares them byte for byte.

.. list-table:: Templates
   :header-rows: 1

   * - template
     - PCell and parameters
     - pins
   * - ``nmos_F``, ``pmos_F`` for F of 1, 2, 5, 10 and 20 um
     - ``nmos`` or ``pmos``, ng 2, w 2F, l 0.13 um
     - ``S0``, ``D``, ``S1`` on Metal1, ``G0``, ``G1`` on GatPoly
   * - ``ptap``, ``ntap``
     - ``ptap1`` or ``ntap1``, 1 um by 1 um
     - ``B`` on Metal1
   * - ``via1`` to ``via4``, ``topvia1``, ``topvia2``
     - ``via_stack``, one cut
     - ``bottom`` and ``top`` landings

A MOS template is a unit of two fingers that share the middle drain. Its box is one unit pitch wide
(1.02 um), so units placed side by side share their outer source columns, where the PCell's
contacts and Metal1 fall on each other exactly.

The grid file holds the placement grid, whose x pitch is the PCell finger pitch of 0.51 um and whose
y pitch is the 5 nm manufacturing grid, and one routing grid for each pair of metals from Metal1 to
TopMetal2. A routing pitch is the larger of the minimum width and the via landing, plus the minimum
space, from the kit's rule table (``sg13g2_tech_default.json``), rounded up to the manufacturing grid.
Metal1, Metal3, Metal5 and TopMetal2 run vertically, the others horizontally. The grid file also
carries the kit's layer numbers for drawing, pin and text purposes.

Switch
------

``Switch(dev, wtotal, fingers, straps)`` draws a power MOS of ``wtotal`` um in equal fingers of a
template width. The fingers must divide the width on the 5 nm grid, their count must be even so
that every row starts and ends on a source, and the straps start at Metal3 and climb one layer at
a time (``M3``, ``M3,M4`` or ``M3,M4,M5``). The row count is the one that gives the squarest array
of even rows, unless ``rows`` is given.

.. list-table:: Structure of a switch, bottom up
   :header-rows: 1

   * - layer
     - what it does
   * - rows of units
     - placed by laygo2 as template arrays on the placement grid
   * - tap strips
     - ptap or ntap templates below, between and above the rows, so that no active point is more
       than about 11 um from a tie (LU.a and LU.b allow 20 um); ntaps step 3.06 um apart so their
       nBuLay keeps the 1.5 um of NBL.b
   * - gate bus
     - a poly bar with one contact per finger at both ends of every finger, Metal1 gate bars, and a
       Metal1 spine on the left that joins them; port ``G``
   * - bulk bus
     - Metal1 bars over the tap strips and a Metal1 spine on the right; port ``B``
   * - Metal2 bands
     - horizontal bands over each row, alternately source and drain, with Via1 into every source or
       drain column under them
   * - Metal3 stripes
     - vertical stripes of three tracks over the whole array, alternately source and drain, with Via2
       into the bands of their net
   * - Metal4 straps
     - horizontal straps over the bands of the same net, with Via3 into the stripes; ports ``S``
       and ``D`` sit on the top strap layer

All strap tracks sit on a 0.48 um pitch, the via size plus the array spacing of Via1.b1 and
Vn.b1, and a band or stripe is several adjacent tracks of full pitch width that merge into one
shape. A PMOS switch is wholly inside one NWell, which reaches 1.3 um past the taps because the
deck grows nBuLay 1 um inside an NWell and an ntap1 nearer its edge leaves slivers that break
NBL.a. Its rows get pSD out to the gate contacts.

The straps of the first cut are not yet sized for the 165 mA peak of the bridge. That check, and
the widths it asks for, come with the bridge.

What laygo2 does and what klayout.db does
-----------------------------------------

laygo2 places the device and tap templates on the placement grid, routes the Metal2 bands, Metal3
stripes and Metal4 straps on routing grids derived from the committed ones (same layers and via
templates, track positions and widths of the switch), drops the via templates at every crossing of
like nets, and holds the design. klayout.db does the steps that laygo2 cannot do here.

- Merging the template GDS. laygo2's own GDS writer references template cells by name but does not
  copy their geometry, so the writer reads the template GDS and instantiates its cells.
- The poly gate bars and their contacts. The routing grids carry no GatPoly or Cont layer.
- The Metal1 gate and bulk bars and spines, whose widths and offsets come from the rule table
  rather than from a routing track.
- NWell and pSD over the whole array, which laygo2 does not model.
- Port labels, drawn as a pin shape and a text on the metal's text purpose.

Commands
--------

``plugrid prim switch --dev sg13_lv_nmos --wtotal 4000 --fingers 200 --straps M3,M4 -o build/sw.gds``
writes the GDS and, beside it, a netlist of one device with the total width and the finger count,
which is the LVS schematic of the example in ``signoff/prims.toml``. ``Switch(...).place(grid)``
returns the laygo2 design, and ``write(gds, spice)`` writes both files. A bad request ends with one
line on standard error, exit status 2 and no file.
