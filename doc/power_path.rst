Power-path current densities
============================

The power stage of ``buck_phase``, the cell ``bridge``, carries its peak inductor current through
three nets. VIN feeds the high-side source, LX joins both drains and VSS serves the low-side
source. We check the straps, via arrays and contacts of these nets against the current limits of
the SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C), with
our own check ``plugrid.checks.power_path``. It reads the drawn widths and via counts from the GDS
and fails a path that is too narrow or holds too few vias or contacts.

The current is ``plugrid.sizing.bridge.peak_current()``, the highest peak of the sizing's operating
points over the corners at its highest load of 100 mA, for the drawn widths ``DRAWN_WIDTHS``. It is
160.26 mA at ff_cold with the device table of this commit.

The model
---------

- A net is found by its port label, a text on the text or pin purpose of a metal layer whose string
  is the net name. Only the labels in the checked cell itself count, and the topmost metal that
  carries one is the port layer. Connectivity comes from KLayout's LayoutToNetlist over Cont,
  Metal1, Via1, Metal2 and so on up to TopVia2 and TopMetal2, on the flattened cell. Labels of one
  name that sit on separate nets fail.
- The current I of each net is given on the command line. The path runs from the port layer down to
  the contacts, where the current enters the devices.
- Every cut layer between the port layer and the devices must hold vias of the net, and their count
  times the per-via limit must reach I, because the vias share the current equally. A via counts
  when it overlaps the net's metal above and below it. A contact counts when it overlaps the net's
  Metal1 and a device's active area, which is Activ that GatPoly crosses. A cut layer without a via
  of the net fails as a missing layer.
- Tap contacts carry none of the path's current and do not count. Metal1 of the net without a
  device contact, such as the bulk bus that the bridge ties to the sources, is a dead end. It drops
  out, and so do the Via1 onto it.
- Each polygon of the net on the port layer that carries the label must carry I across its
  narrowest width, found with KLayout's width check.
- On a metal layer below the port layer, from Metal1 up, every via of the cut above brings I/N into
  the polygon it overlaps and every via of the cut below takes I/N out. N counts the vias of that
  cut over the whole net. On Metal1 the cut above is Via1 and the cut below is Cont.
- A rectangle is swept along each axis. The running sum of what came in minus what went out, taken
  at the via centres, is the lateral current, and its largest magnitude must fit through the side
  across the sweep. For a strap the sweep along its length is the one that matters. When a
  rectangle's in and out do not balance, the sweep runs from both ends and keeps the larger current.
- A strip whose only other parts are the landing pads of its cuts is swept as the rectangle it runs
  in. A pad may reach the strip's width past its cut. This is the device's Metal1 strip under the
  switches' Via1, whose 0.29 by 0.21 um landings stick out of the 0.16 um strip.
- Any other polygon gets the conservative rule. Its narrowest width must carry the larger of its
  total in and its total out.

Limits
------

The limits below are those of section 2.15 of the SG13G2 Process Specification and are fixed in the
module. We read them from the kit's copy of the specification (Rev. 1.2). The last column is their
arithmetic at 165 mA, a round figure above the sizing's peak, which the tests draw at the limit and
one 5 nm step or one via below it.

.. list-table:: Current limits, 11 years at 105 C
   :header-rows: 1

   * - layer
     - limit
     - narrow lines
     - least at 165 mA
   * - Metal1
     - 1 mA/um for w above 0.36 um
     - 0.36 mA for w from 0.16 to 0.36 um
     - 165 um
   * - Metal2 to Metal5
     - 2 mA/um for w above 0.3 um
     - 0.6 mA for w from 0.2 to 0.3 um
     - 82.5 um
   * - TopMetal1
     - 15 mA/um
     -
     - 11 um
   * - TopMetal2
     - 16 mA/um
     -
     - 10.3125 um, 10.315 um on the grid
   * - Contact
     - 0.3 mA per contact
     -
     - 550 contacts
   * - Via1 to Via4
     - 0.4 mA per via
     -
     - 413 vias
   * - TopVia1
     - 1.4 mA per via
     -
     - 118 vias
   * - TopVia2
     - 10 mA per via
     -
     - 17 vias

A line narrower than the least width of its layer's table carries nothing in the check and fails.
Layer numbers, also those of Cont, Activ and GatPoly, come from the ``layers`` table of
``plugrid/tech/sg13g2_grids.yaml``.

Running it
----------

.. code-block:: sh

   python -m plugrid.checks.power_path build/gds/bridge.gds --cell bridge \
       --net VIN=0.16026 --net LX=0.16026 --net VSS=0.16026 \
       --window VIN=-2,47.84,59.84,119.82 --window LX=-2,47.84,59.84,119.82 \
       --window LX=-2,-0.03,59.84,47.84 --window VSS=-2,-0.03,59.84,47.84

The windows are those that ``windows()`` of ``cells/bridge/layout.py`` gives for the bridge of this
commit, the high side above y = 47.84 um and the low side below it. They move with the floorplan,
so ``tests/test_bridge.py`` takes them and the current from the code rather than from this line.

The check prints one line per net and layer from the port layer down to Cont. A cut line gives the
via count, what the vias carry and I. A metal line gives the worst polygon by the ratio of need to
what it carries, with its centre in um, the side or width that carries the current and the current
it needs. A note then names what is not checked, and the last line reads ``POWER PATH PASS`` or
``POWER PATH FAIL``.

.. list-table:: Exit status
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - every line passes
   * - 1
     - a line fails, or the check stopped on an error of its own
   * - 2
     - an input cannot be read, such as a file that is not a GDS, a missing cell, a net without a
       label, a label off the metal, a current that is no positive number or an unreadable layer
       table

An input that cannot be read also ends in ``POWER PATH FAIL``. ``--grid-file`` names another
layer table, which the tests use to feed a garbled one. ``check(gds, cell, currents)`` gives
the same report as an object with ``lines`` and ``passed`` and raises ``PowerPathError`` where the
command exits with 2.

The bridge
----------

The command above, run on 2026-12-20 on the bridge of this commit, fails one line. The low side's
Metal3 drain stripes, 1.44 um wide, carry 2.88 mA and need 3.434 mA, because the Metal2 rails of
the switches spread LX over the whole finger while the Metal4 bands take it in the middle half. Every
Metal1 strip and every contact array passes. ``tests/test_bridge.py`` keeps the whole verdict as a
listed miss and holds the Metal1 and Cont lines to pass.

What is not checked
-------------------

- Metal above the port layer, and polygons of the net on the port layer that carry no label.
- Tap contacts and the Metal1 they sit under.
- Labels inside subcells of the checked cell.
- The active area and the poly below the contacts.

Where the model is coarse
-------------------------

- The real split of the current. Vias share it equally, although the vias nearest the port take
  more. On LX, N counts the vias of both switches, while only the conducting switch's vias carry
  I, so inside each switch the check gives LX's vias and straps less current than they see.
- The waveform. The check compares the peak current with limits for a lifetime at 105 C, which is
  conservative for a switched current with a lower mean and r.m.s. value.
- A comb of fingers on one strap is not a rectangle and falls under the conservative rule. Its
  narrowest width is a finger, so such a layer fails even when the current spreads evenly.
- Vias are counted after merging, so abutting cuts count as one via, and so does an oversized cut.
- Contacts share the current equally, like the vias. A device's contacts all conduct, so this
  holds better than for vias, but it still spreads the current of a strip evenly along it.
- A strip is told from other polygons by its shape alone. A comb of two strips joined by a bar
  falls under the conservative rule, however the current spreads.
