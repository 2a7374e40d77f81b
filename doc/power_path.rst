Power-path current densities
============================

The power stage of ``buck_phase``, the cell ``bridge``, carries up to 165 mA peak through three
nets. VIN feeds the high-side source, LX joins both drains and VSS serves the low-side source. We
check the straps and via arrays of these nets against the current limits of the SG13G2 Process
Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C), with our own check
``plugrid.checks.power_path``. It reads the drawn widths and via counts from the GDS and fails a
path that is too narrow or holds too few vias.

The model
---------

- A net is found by its port label, a text on the text or pin purpose of a metal layer whose string
  is the net name. Only the labels in the checked cell itself count, and the topmost metal that
  carries one is the port layer. Connectivity comes from KLayout's LayoutToNetlist over Metal1, Via1,
  Metal2 and so on up to TopVia2 and TopMetal2, on the flattened cell. Labels of one name that sit
  on separate nets fail.
- The current I of each net is given on the command line. The path runs from the port layer down to
  Metal1, where the devices are.
- Every cut layer between the port layer and Metal1 must hold vias of the net, and their count times
  the per-via limit must reach I, because the vias share the current equally. A via counts when it
  overlaps the net's metal above and below it. A cut layer without a via of the net fails as a
  missing layer.
- Each polygon of the net on the port layer that carries the label must carry I across its
  narrowest width, found with KLayout's width check.
- On a metal layer between, from Metal2 up to the layer under the port layer, every via of the cut
  above brings I/N into the polygon it overlaps and every via of the cut below takes I/N out. N
  counts the vias of that cut over the whole net.
- A rectangle is swept along each axis. The running sum of what came in minus what went out, taken
  at the via centres, is the lateral current, and its largest magnitude must fit through the side
  across the sweep. For a strap the sweep along its length is the one that matters. When a
  rectangle's in and out do not balance, the sweep runs from both ends and keeps the larger current.
- Any other polygon gets the conservative rule. Its narrowest width must carry the larger of its
  total in and its total out.

Limits
------

The limits below are those of section 2.15 of the SG13G2 Process Specification and are fixed in the
module. The last column is their arithmetic at 165 mA, which the tests draw at the limit and one
5 nm step or one via below it.

.. list-table:: Current limits, 11 years at 105 C
   :header-rows: 1

   * - layer
     - limit
     - narrow lines
     - least at 165 mA
   * - Metal1
     - 1 mA/um for w above 0.36 um
     - 0.36 mA for w from 0.16 to 0.36 um
     - not checked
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
     - not checked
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
Layer numbers come from the ``layers`` table of ``plugrid/tech/sg13g2_grids.yaml``.

Running it
----------

.. code-block:: sh

   python -m plugrid.checks.power_path build/gds/bridge.gds --cell bridge \
       --net VIN=0.165 --net LX=0.165 --net VSS=0.165

The check prints one line per net and layer from the port layer down to Via1. A cut line gives the
via count, what the vias carry and I. A metal line gives the worst polygon by the ratio of need to
what it carries, with its centre in um, the side or width that carries the current and the current
it needs. A note then says that Metal1 and the contacts are not checked, and the last line reads
``POWER PATH PASS`` or ``POWER PATH FAIL``.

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

What is not checked
-------------------

- Metal1 below the port layer and the contacts. They belong to the kit's device PCells.
- Metal above the port layer, and polygons of the net on the port layer that carry no label.
- Labels inside subcells of the checked cell.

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
