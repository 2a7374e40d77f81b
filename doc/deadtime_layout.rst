Dead-time cell layout
=====================

The dead-time cell turns PWM and EN into the two driver inputs HS and LS of the bridge. Its
circuit is the xschem schematic of the cell, unchanged, with every size drawn as the schematic
gives it. ``cells/deadtime/layout.py`` assembles the layout from the primitives of
``plugrid.prims.driver`` and two RC loads, with the rows and wiring of ``plugrid.prims.row``::

    .venv/bin/python cells/deadtime/layout.py build/gds/deadtime.gds

The cell is 29.76 um wide and 28.2 um tall, 839.23 um2 by the sign-off run below. Its origin is
its lower left corner.

Placement
---------

Two rows share one VSS rail 4 um tall across the middle of the cell. The seven inverters stand
upright above it, and the gates and both RC loads hang below it, flipped, so that every NMOS and
both moscaps sit next to the rail. Each bottom part stands under the top-row pin that feeds it or
that it feeds, and most nets cross the rails on one straight Metal3 line.

.. list-table:: Parts, left to right
   :header-rows: 1

   * - row
     - parts
   * - top, upright
     - EN1, D1A, D1B, FA, FB, then D2B and D2A mirrored left to right, all Inverter(2, 4), 0.51 um apart
   * - bottom, flipped
     - IN Nand2(2, 2), the R1 load, HS Nand2(5, 5), LO Nor2(2, 10), the R2 load, LS Nand2(5, 5)

IN, HS and LS are turned by 180 degrees, so that their B input lies on the left. This keeps the
nets planar: PWM enters IN.B straight from the left edge, delay1 drops straight onto HS.B, and
fast joins HS.A to LO.A, which face each other across a 0.51 um gap. D2B and D2A are mirrored so
that delay2 leaves left of the R2 load and reaches LO.B without crossing it.

An RC load (``RcLoad``) is one rppd template into one moscap template over its own tapped VSS
rail. The moscap's sources and drain run on Metal1 onto the rail. A poly bar with three contacts
per finger joins the two gates on their far ends, under a Metal1 gate bar, which is OUT
(delay1_c or delay2_c). The rppd stands beyond it upside down, its B head 0.36 um past the poly bar
and tied to the gate bar by a Metal1 strap, so that delay_c is the gate bar, the strap and the
head. Its A head is IN. The rppd templates are named once, in ``RESISTORS`` at the top of the
script, and the loads follow their length.

Rails and wells
---------------

``Row.rails`` draws each row's VSS and VDD rails, 2 um tall, on Metal1 and Metal2 with Via1 arrays
from edge to edge. A row's VDD rail lies at the depth of its deepest part, here Nor2(2, 10), and a
shallower part's own rail is joined to it by Metal1 over the part's width. The rails of HS and LS
touch it, and the rail of IN stops 6 um short of it. A Metal3 strap 0.6 um wide at the left end
joins the two VDD rails across the VSS rails.
Where two neighbours' NWells stand closer than NW.b (0.62 um), the row fills the gap over their
common height.

The gates bring their ptap and ntap rows. Each RC load has two ptaps under its own rail, 0.9 um
from the moscap's active, which ties the moscap and the rppd well within LU.b.

Routing
-------

- Metal1 carries the primitives' own wiring, the rails, the moscap's rail straps and the load's
  gate bar and strap.
- Metal2 carries the rails over Metal1, the PWM and EN entries, FA's output into FB, and fast from
  LO.A down to HS.A.
- Metal3 carries every other net: the fan-out of pwm_e over the top row's PMOS, the rail
  crossings, EN over the upper VDD rail to LS, the outputs to the right edge, and the VDD strap.

Nets enter an input bar 0.4 um in from its rail end, where the part has no Metal2, through a
Via1 and Via2 stack whose Metal2 landing is drawn to the Mn.d area.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place, y from the cell's bottom
   * - PWM
     - Metal2
     - left edge, 13.75 to 13.95 um
   * - EN
     - Metal2
     - left edge, 12.5 to 12.7 um
   * - HS
     - Metal3
     - right edge, 4.0 to 4.2 um
   * - LS
     - Metal3
     - right edge, 9.0 to 9.2 um
   * - VDD
     - Metal1 and Metal2
     - rails from edge to edge at 0.8 to 2.8 um and 25.4 to 27.4 um; the label is on the upper one
   * - VSS
     - Metal1 and Metal2
     - rail from edge to edge at 16.6 to 20.6 um

Checks
------

We checked the cell with a scratch configuration that includes ``signoff/buck_phase.limits.toml``
and takes the layout from ``build/gds`` and the schematic from ``build/netlists``, with
parasitics "c"::

    signoff run build/scratch_deadtime/deadtime.toml --only drc,lvs -v

DRC passed with no violation in the kit's decks, and LVS passed with 34 devices and 6 ports
matching (30 MOSFETs, the two moscaps and the two rppd bars, whose lengths fall in classes of their
own). The verdict was SIGNOFF PARTIAL for the groups left out. Antenna and
density rules were not run.

Magic's netlist with parasitics "c" came from::

    signoff extract build/scratch_deadtime/deadtime.toml deadtime -j 2 \
        --to build/scratch_deadtime/extracted --out build/scratch_deadtime/log

The wiring capacitance of a net below is the sum of all its coupling capacitors in that netlist.
It was taken from the first layout, with bars of 4.2 and 4.8 um. The dead time on the extracted
bridge then asked for 3.15 and 6.75 um (see the bridge note), and the low_b track moved 0.5 um
further from the rail to clear the longer bar's head. The cell passed drc and lvs again in
``signoff run signoff/buck_phase.toml``, but this table was not extracted again.

.. list-table:: Wiring capacitance, fF
   :header-rows: 1

   * - net
     - total
     - to VSS
     - to VDD
     - largest to a signal
   * - delay1_c
     - 3.52
     - 2.34
     - 0.26
     - 0.45 to delay1_r, 0.35 to delay1
   * - delay2_c
     - 3.53
     - 2.38
     - 0.26
     - 0.45 to delay2_r, 0.32 to delay2
   * - fast
     - 4.52
     - 1.87
     - 1.22
     - 0.47 to delay2
   * - delay1
     - 3.25
     - 1.24
     - 0.87
     - 0.35 to delay1_c
   * - delay2
     - 3.41
     - 1.33
     - 0.87
     - 0.47 to fast

The capacitance to delay_r bridges the resistor, and the capacitance to delay1 or delay2 is the
input-to-output coupling of D1B or D2B, which their gain multiplies while they switch. Magic leaves
each rppd body on a node of its own, tied off through 1e15 ohm, with 0.62 fF (R1) and 0.70 fF (R2),
mostly to VSS, that the netlist does not put on delay_r or delay_c. Magic also gives one finger of
MC1 a source area of 127 um2, the diffusion of the whole VSS net. Its source and bulk are both
VSS, so that junction carries no voltage.

``tests/test_deadtime_layout.py`` builds the cell into a temporary folder, checks that every port
is labelled once, in the top cell, on its metal and at its edge, that the two PolyRes bars have
the lengths of the templates in ``RESISTORS``, and that the gates of the two moscaps are four
fingers of 1 by 2 um. It also checks the rows' deepest rail and its joins, the NWell fill just
below and at NW.b, the landings of a drop, and the refusals of the row, the load, ``drop`` and
``wire``.
