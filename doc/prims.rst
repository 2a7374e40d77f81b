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

``Switch(dev, wtotal, fingers, straps, paired=False)`` draws a power MOS of ``wtotal`` um in
equal fingers of a template width. The fingers must divide the width on the 5 nm grid, their count must be even so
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
   * - Metal2 rails
     - horizontal rails of one track over each row, source and drain in turn with a free track
       between, with Via1 into every source or drain column under them, so that every Metal1
       column takes Via1 of its net every 1.92 um along its length
   * - Metal3 stripes
     - vertical stripes of three tracks over the whole array, alternately source and drain, with Via2
       into the rails of their net
   * - Metal4 straps
     - horizontal bands over each row, alternately source and drain, with Via3 into the stripes;
       with ``paired`` they run S D D S, the two drain bands joined across their gap, so that each
       row's last source band faces the next row's first; ports ``S`` and ``D`` sit on the top
       strap layer

All strap tracks sit on a 0.48 um pitch, the via size plus the array spacing of Via1.b1 and
Vn.b1, and a band or stripe is several adjacent tracks of full pitch width that merge into one
shape. A PMOS switch is wholly inside one NWell, which reaches 1.3 um past the taps because the
deck grows nBuLay 1 um inside an NWell and an ntap1 nearer its edge leaves slivers that break
NBL.a. Its rows get pSD out to the gate contacts.

The Metal2 rails are finer than the Metal4 bands because a device's Metal1 strip, 0.16 um wide,
carries 0.36 mA along its length. When Metal2 ran in the bands, a drain strip of ls_switch had no
Via1 in its outer 5.68 um at either end, and the power-path check of this commit gave it 0.93 mA at
165 mA (the bridge drawn before the rails, 2026-12-20). The Metal3 stripes now carry the current
from the rails to the bands, and on the low side they are over their limit (see the note on the
power-path check).

The switches of the bridge are drawn with ``paired`` bands, which lets the bridge's TopMetal1 cover
two bands at once and take more TopVia2 (see the bridge note). The bridge adds Metal5, TopMetal1 and
TopMetal2 over them, and the power-path check reads the whole path down to the contacts at the
sizing's peak current (see the note on the check).

What laygo2 does and what klayout.db does
-----------------------------------------

laygo2 places the device and tap templates on the placement grid, routes the Metal2 rails, Metal3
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
(with ``--paired`` for bands in pairs) writes the GDS and, beside it, a netlist of one device with the total width and the finger count,
which is the LVS schematic of the example in ``signoff/prims.toml``. ``Switch(...).place(grid)``
returns the laygo2 design, and ``write(gds, spice)`` writes both files. A bad request ends with one
line on standard error, exit status 2 and no file.

Inverter, gates and Driver
--------------------------

``plugrid.prims.driver`` draws the logic of the power stage: ``Inverter``, ``Nand2``, ``Nor2`` and
the tapered ``Driver`` that turns a bridge switch on and off. Every cell is one row between two
rails, and the NMOS and PMOS of a gate share their x pitch, so that finger j of the NMOS lies under
finger j of the PMOS and one poly line joins them.

.. list-table:: Structure of a cell, bottom up
   :header-rows: 1

   * - layer
     - what it does
   * - VSS rail
     - Metal1, 2 um tall over the whole cell, on a row of ptap templates
   * - NMOS row
     - two-finger units placed by laygo2, top aligned under the gate gap; source columns run down
       to the VSS rail on Metal1
   * - gate gap
     - 1 um between the NMOS and PMOS active. Each gate crosses it on poly. A poly bar with one
       contact per finger joins the gates of a stage under a Metal1 bar, the input. A Metal2 bar
       over it carries the output
   * - drain strips
     - Metal2 over every drain column, from the NMOS to the PMOS row, with Via1 every 0.48 um into
       both
   * - PMOS row
     - two-finger units, bottom aligned on the gate gap, with the templates' pSD and NWell; source
       columns run up to the VDD rail
   * - VDD rail
     - Metal1, 2 um tall, on a row of ntap templates inside one NWell over the PMOS row
   * - ntap columns
     - only where a PMOS finger is 20 um, see below

In a driver the stages sit left to right on the placement grid, one pitch apart or five where
ntap columns stand between them, their VSS rails aligned at the bottom. The frame takes the widest NMOS and PMOS finger of any stage, and
the smaller stages keep to the gate gap, with longer source columns to the rails. The Metal2 bar of
each stage reaches into the next and drops through a Via1 onto its Metal1 input bar.

The NWell reaches 1.3 um past every ntap, for the reason given under Switch. The ntap row of a rail
starts 1.3 um inside the rail's ends where it is long enough, which keeps nand2_2 of the check
below 3.64 um wide.

Latch-up ties
~~~~~~~~~~~~~

The ntap row under VDD lies 0.9 um above a PMOS row and covers 20 um of P+ active, the LU.a limit.
A 20 um PMOS finger reaches 20.9 um from it, and the kit's LU.a check flagged every stage of both
bridge drivers before columns were added. So where the frame holds a 20 um PMOS finger, a column
of ntap templates, 1.21 um apart, stands before the first stage and after every stage, from
0.99 um above the PMOS foot to the VDD rail. The columns keep their nBuLay at least 0.29 um clear
of the PMOS rows on both sides: Magic reads P+ active under
the narrow nBuLay of an ntap1 as a pnpMPA, which failed LVS while a column stood 0.21 um from a row.
A column covers half a stage, so a stage wider than 36.58 um, 72 fingers or more, is refused.

Drawn-width rule
~~~~~~~~~~~~~~~~

Every inverter stage is drawn by one rule. For a target NMOS width W the finger pairs (NMOS, PMOS)
of 10 and 20 um, 5 and 10 um, then 1 and 2 um are tried in turn, with f = max(2, 2 round(W / 2wn))
fingers, halves rounding up. The first pair whose f wn lies within 10% of W is drawn, and the PMOS
gets the same f fingers of the pair's PMOS width. The drawn PMOS is thus exactly twice the NMOS,
where the driver model of Sizing of buck_phase, section Bridge, asks for the square root of the
on-resistance ratio, 2.015 at tt. ``Inverter(nmos, pmos)`` refuses a PMOS more than 10% from the
one the rule draws for its NMOS.

The rule leaves gaps below 10 um. NMOS targets up to 1.81 um, from 2.23 to 3.63 um, from 4.45 to
5.45 um, from 6.67 to 7.27 um and from 8.89 to 9.09 um have no pair within 10% and are refused;
every target from 9.10 to 120 um is drawn (scan of ``drawn_stage`` in 10 nm steps).

The bridge's chains come from ``plugrid.sizing.bridge.drivers(6840, 2080, table, Design())`` and
are drawn by ``Driver.from_chain``.

.. list-table:: The bridge's drivers as drawn, NMOS target in um and fingers by finger width
   :header-rows: 1

   * - stage
     - high side, taper 3.196
     - low side, taper 3.291
   * - 1
     - 2.0, 2 x 1
     - 2.0, 2 x 1
   * - 2
     - 6.4, 6 x 1
     - 6.6, 6 x 1
   * - 3
     - 20.4, 2 x 10
     - 21.7, 2 x 10
   * - 4
     - 65.3, 6 x 10
     - 71.3, 14 x 5
   * - 5
     - 208.8, 20 x 10
     - 234.7, 24 x 10
   * - 6
     - 667.4, 66 x 10
     -

``Driver`` keeps the targets in ``targets``, the drawn stages as (fingers, NMOS finger, PMOS finger)
in ``drawn``, and the drawn totals in ``drawn_nmos`` and ``drawn_pmos``. It refuses a taper of 1 or
less, a stage count that is not a whole number of at least 1, a first width that is not above zero,
and a stage the rule cannot draw, each with one line.

Two-input gates
~~~~~~~~~~~~~~~

``Nand2(nmos, pmos)`` and ``Nor2(nmos, pmos)`` take the finger width of each transistor, one of
the template widths 1, 2, 5, 10 and 20 um. Each is one NMOS unit under one PMOS unit. Gate A is
finger 0 and gate B finger 1, each with its own poly pad and Metal1 bar, A to the left and B to
the right. In the series unit S0 goes to the rail, D is the inner node and S1 is Y. In the
parallel unit both sources go to the rail and D is Y. The NAND2 has the series unit in the NMOS
row, the NOR2 in the PMOS row. Y joins the two units on Metal2. The netlist writes the series pair
as two devices of one finger each, the one on A next to the rail.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - cells
     - layer and place
   * - ``IN``
     - Inverter, Driver
     - Metal1, the left end of the first stage's input bar
   * - ``OUT``
     - Inverter
     - Metal2, the right end of the output bar in the gate gap
   * - ``OUT``
     - Driver
     - Metal2 strap 2 um wide right of the last stage, over the height of both rows
   * - ``A``, ``B``
     - Nand2, Nor2
     - Metal1, the left end of A's bar and the right end of B's
   * - ``Y``
     - Nand2, Nor2
     - Metal2 bar in the gate gap
   * - ``VDD``, ``VSS``
     - all
     - Metal1 rails, 2 um tall

The netlists are ``.subckt NAME IN OUT VDD VSS`` with ``XMN``\ k and ``XMP``\ k per stage and
inner nets ``OUT1``, ``OUT2`` and so on, and ``.subckt NAME A B Y VDD VSS`` with the inner node
``MID``. ``plugrid prim driver --stages 6 --taper 3.196 --first 2 -o build/x.gds`` writes a driver
and its netlist, with ``--name`` and ``--spice`` as for the switch.

Checks
~~~~~~

DRC and LVS ran through ``signoff run build/scratch_driver/driver.toml --only drc,lvs`` on a
scratch configuration that includes ``signoff/buck_phase.limits.toml``. Its cells were the two
bridge drivers, the dead-time cell's Inverter(2, 4), Nand2(2, 2), Nand2(5, 5) and Nor2(2, 10), and
four more: Inverter(20, 40) and Nor2(2, 20) with ntap columns, a driver of one 70-finger stage, the
widest allowed, and a two-stage driver of 1 um fingers. All ten passed drc (no violation in the
kit's decks) and lvs (devices and ports match), verdict SIGNOFF PARTIAL for the groups left out.

.. list-table:: Cell areas from that run
   :header-rows: 1

   * - cell
     - area, um2
   * - driver_hs, 6 stages
     - 2595.7
   * - driver_ls, 5 stages
     - 1494.4
   * - inverter_2
     - 34.6
   * - nand2_2
     - 38.6
   * - nand2_5
     - 60.4
   * - nor2_2_10
     - 67.7

``tests/test_driver.py`` checks the rule and its limits, the bridge's chains, the refusals of the
classes and of the command, the fingers read back from the GDS against the netlist, every port's
label, the rails, the output strap and the wiring from stage to stage, and the series and parallel
connections of a Nand2 and a Nor2 read back from the GDS. pex, antenna rules and the current the
last stage carries through its Metal2 strips and strap were not checked.
