Extracted netlists of the switches and the bridge
=================================================

Magic extracts every 20 um finger of a switch as its own device, 342 in hs_switch and 104 in
ls_switch, and its netlist with parasitics "c" has no wiring resistance. We therefore sign off both
switches, and the bridge that holds them, on a netlist of our own, ``build/merged/CELL.spice``,
named by ``extracted =`` in ``signoff/buck_phase.toml``. It holds one instance per group of parallel fingers with ``m`` set to their count,
every capacitor of Magic's "c" netlist, and one lumped series resistor per terminal taken from
Magic's "rc" netlist of the same layout.

How it is made
--------------

``make build`` runs three steps for each switch and for the bridge. None of them starts ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - writes
   * - Magic with parasitics "c"
     - ``signoff extract signoff/extract_magic.toml``
     - ``build/extracted/CELL.spice``
   * - Magic with parasitics "rc"
     - the same with ``-D parasitics=rc --to build/extracted_rc``
     - ``build/extracted_rc/CELL.spice``
   * - merge and lumped wiring
     - ``python -m plugrid.sim.extracted``
     - ``build/merged/CELL.spice``

``signoff/extract_magic.toml`` exists only for these extractions. ``buck_phase.toml`` cannot
serve, because signoff refuses to extract a cell whose ``extracted =`` file does not exist yet.
Each extraction has its own log folder under ``build/extract/`` so that parallel make jobs keep
apart.

Merging the fingers
-------------------

MOS instances merge when they have the same model, w, l and all other parameters but ad, as, pd, ps
and m, and their gate, bulk and unordered pair of drain and source are the same nets. The merged
instance takes the drain from the net of the pair that comes first in the port list, so the
schematic's order comes back. Each finger is turned to that drain before its geometry is read, so
a finger written S G D B gives its as and ps to the merged drain.

The merged instance keeps the per-finger w and takes ``m`` as the sum of the fingers' ``m``.
Its ad, as, pd and ps are the m-weighted means of the fingers' values. Magic gives the end fingers
of each row more source or drain area than the inner ones, so the values differ, and the mean keeps
every junction's total area and perimeter. Summing w into one ``ng=N`` device would not. The
Simulation budget section of "plugrid architecture" gives 6.95 pF of drain capacitance for that
form of hs_switch against 7.85 pF for the unmerged one.

The merge keeps every capacitor and resistor line and every instance of another model unchanged. It
refuses a line it cannot read, such as an instance with a parameter that is no ``key=value``, a
MOS instance without four nodes or a value that is no number, and a netlist with no subcircuit or
no MOS instance.

The kit's mismatch model scales the threshold and mobility draws of an instance by
1/sqrt(m w l), as for independent fingers, and draws w and l once for the whole instance.

Lumped wiring
-------------

Magic's "rc" netlist names the pieces of a net NET__*. For each terminal of each merged instance we
take the resistors of that terminal's net and reduce them to one resistor between the port and the
fingers. Each finger draws an equal share of 1 A from the port, and the lumped value is the mean
voltage at the fingers' taps, which dissipates the same power as the network under those currents.
The series resistor sits between the port net and a new node NET__XMn at the merged instance.
Magic's capacitors stay on the port nets, as the "c" netlist places them.

A net that no port feeds, such as a driver's output with the switch gates it drives or the node
between a stacked pull-down and its foot, carries its current from one set of fingers to another and
never through the node that Magic names after it. Reduced from that node, each lump would count the
way to the named node, and the shared wiring would count twice. For such a net we take instead the
resistance between every pair of merged instances that tap it, each finger drawing an equal share of
1 A from the one set and returning it at the other. Two instances share the resistance between them
equally, the T model of a uniform wire. Three or more take the least-squares fit of the lumps to
every pair, which is exact where the wiring is a star. The net's capacitors stay on the named node,
which becomes the star point.

The equal split replaced a split in the ratio of the two instances' lumps from the named node,
because Magic puts that node at a different place from one extraction of the same layout to the
next. In six rc extractions of the bridge on 2026-12-21 (two ``make build`` runs and four runs of
``signoff extract`` alone) it moved on xdeadtime_delay2_r and xdriver_hs_foot. On the first the old
split gave 7.47 and 8.19 ohm in four of them and 0 and 15.67 ohm in two, and in those two the node
xdeadtime_delay2_r__XM5, which the converter decks probe, was missing. The equal split gives 7.833
ohm to both instances from all six, the same to 0.01%. The figures of the other notes come from
builds with the earlier split.

Equal finger currents make the lumped value an upper bound. The real currents favour the fingers
near the port, and of all distributions they dissipate the least, so the lumped resistance reads
slightly high. The gap grows with the wiring's share of the on-resistance.

.. list-table:: Lumped wiring resistance, ``make build`` of 2026-12-20 04:54 UTC
   :header-rows: 1

   * - cell
     - drain
     - gate
     - source
     - bulk
   * - hs_switch
     - 0.200 ohm
     - 1.924 ohm
     - 0.299 ohm
     - 0.979 ohm
   * - ls_switch
     - 0.188 ohm
     - 1.496 ohm
     - 0.288 ohm
     - 1.301 ohm
   * - high side in the bridge
     - 0.072 ohm
     - 2.021 ohm
     - 0.072 ohm
     - 0.712 ohm
   * - low side in the bridge
     - 0.121 ohm
     - 1.192 ohm
     - 0.146 ohm
     - 1.334 ohm

The switches' Metal2 became rails of one track in this build (see the note on the primitives), which
raised the standalone drain and source lumps by a few percent. The gates in the bridge now come from
the resistance between the driver's drains and the switch's gates; reduced from the named node as
before, the high side's gate read 5.28 ohm in the first build of the common launch.

A standalone switch takes its current at one port label on a Metal4 strap. In the bridge the
TopMetal2 straps feed the switches through TopMetal1 bands over every pair of Metal4 bands, which
takes the drain and source wiring down by a factor of two to three. The gate net of a switch in the
bridge is no port, so its lumps come from the resistance between the driver's drains and the switch's
gates, as described above, and the two values should be read together.

Benches against Magic's netlists
--------------------------------

``python -m plugrid.sim.switch_bench hs_switch ls_switch``, part of ``make budget``, runs two
benches at tt and 27 C, one thread per ngspice run. The on-resistance bench holds VGS at 1.2 V and
VDS at 50 mV (for hs_switch, the source at 1.2 V, the gate at 0 V and the drain at 1.15 V) and
divides VDS by the drain current. The drain capacitance bench holds the switch off, biases the drain
at 0.6 V and reads the capacitance from the AC current at 1 MHz. The figures are from the run of
``make budget`` on 2026-12-19, written to ``build/budget/switch_bench.txt``. The switches took their Metal2 rails
afterwards, and these two tables were not run again.

.. list-table:: On-resistance at tt
   :header-rows: 1

   * - cell
     - project's netlist
     - Magic's "rc" netlist
     - difference, limit 3%
     - channel alone
     - wiring's share
   * - hs_switch
     - 0.8162 ohm
     - 0.8042 ohm
     - +1.49%
     - 0.3550 ohm
     - 55.9%
   * - ls_switch
     - 0.7148 ohm
     - 0.7001 ohm
     - +2.11%
     - 0.2874 ohm
     - 58.9%

The channel alone is the fingers-merged netlist with no wiring. The wiring's share is one minus
its on-resistance over that of Magic's "rc" netlist. The lumped resistance reads high, as expected
of equal finger currents, and inside the 3% limit. ``tests/test_switch_bench.py`` runs the same
comparison on every ``make test``.

.. list-table:: Off-state drain capacitance at 0.6 V
   :header-rows: 1

   * - cell
     - project's netlist
     - Magic's "c" netlist
     - difference
   * - hs_switch
     - 4.6573 pF
     - 4.6573 pF
     - +0.0001%
   * - ls_switch
     - 1.7463 pF
     - 1.7463 pF
     - +0.0003%

``tests/test_switch_bench.py`` holds ls_switch to 0.1% on every ``make test``.

What the wiring tells
---------------------

More than half of a standalone switch's on-resistance is wiring, because all of its current enters
at one port label. The bridge feeds the switches from above, and their wiring there is 144 mohm
(high side) and 267 mohm (low side) at tt (``make build`` of 2026-12-20 04:54 UTC), against a channel of 355 and 287 mohm. That is still
well over the 30 mohm per switch that the sizing allows; the bridge note says where it goes and what
it costs in duty margin.

Limits of the method
--------------------

- Where two merged instances share a net, each gets its own series resistor, computed as if it
  alone drew current from that net. Shared wiring then counts once for each instance. In the
  bridge this holds for LX, where only one switch conducts at a time, and for each driver output,
  where the last stage's drain and the switch's gate each carry part of the same wiring.
- A net that is not a port is reduced from the node that Magic names after it, wherever that lies.
- The reduction is made at DC. The gate's lumped resistance stands for a distributed RC line, and
  the capacitors are not split along the wiring.
