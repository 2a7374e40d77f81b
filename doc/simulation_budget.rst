Simulation budget
=================

The plan, "plugrid architecture", counts simulation cost in seconds per simulated microsecond on
one core (section Simulation budget). We measure it on the two power switches, hs_switch (9000 um
of sg13_lv_pmos in 450 fingers of 20 um) and ls_switch (2000 um of sg13_lv_nmos in 100 fingers),
as drawn by ``make build``, in four netlists.

.. list-table:: Netlists of the switch pair
   :header-rows: 1

   * - netlist
     - source
     - MOS instances, hs_switch and ls_switch
     - capacitors and resistors, hs_switch and ls_switch
   * - unmerged
     - Magic's netlist with parasitics "c", ``build/extracted/``
     - 450 and 100
     - 12 and 6
   * - fingers merged
     - the same with the fingers merged and no wiring resistance, ``build/budget/fingers_merged/``
     - 1 and 1
     - 12 and 6
   * - merged
     - the project's netlist that signoff signs off, ``build/merged/``
     - 1 and 1
     - 16 and 10
   * - schematic
     - the xschem netlist, one device with ``ng`` fingers
     - 1 and 1
     - 0 and 0

The merged netlist adds four lumped wiring resistors to each switch. The note on the extracted
netlists describes how both merged netlists are made.

How it was run
--------------

``make budget`` runs ``python -m plugrid.sim.cost`` on the four netlists, one transient of 200 ns
a run, one run after the other, each in its own folder under ``build/budget/`` with a copy of the
kit's ``.spiceinit`` plus ``set num_threads=1``. The deck has no control block, so ngspice runs its
``.tran`` once, and the script refuses a log with anything but one "Doing analysis". It reads the
accepted time points from ngspice's statistics (``.options acct``).

The deck ties the high side from an ideal 1.2 V source to LX and the low side from LX to ground,
each driven by a 100 MHz pulse with 50 ps edges and 150 ps between one switch turning off and the
other turning on. LX feeds 20 nH with 0.15 ohm into 100 nF with 10 mohm of ESR, loaded by 60 mA,
starting from 0.9 V and 60 mA, with the tt models at 27 C. Averages are taken over the last
100 ns, ten whole periods.

Each netlist runs at two step settings.

- default: ``.tran 10p 200n uic``, where ngspice's maximum step is 10 ps.
- budget: ``.tran 10p 200n 0 100p uic`` with ``.options trtol=1``, the plan's setting for every
  converter bench.

The merged netlist also runs with the fine step, ``.tran 10p 200n uic`` with
``.options reltol=1e-4``, as the reference for both settings.

The figures below are from one run of ``make budget`` on 2026-12-19 on an 8-core machine, written
to ``build/budget/cost.txt``. Only short pytest runs of ours shared the machine while it ran.

Cost
----

.. list-table:: One transient of 200 ns on one core
   :header-rows: 1

   * - netlist
     - step
     - time points
     - wall time
     - seconds per simulated us
   * - unmerged
     - default
     - 21,214
     - 131.0 s
     - 655
   * - unmerged
     - budget
     - 5,451
     - 42.1 s
     - 210
   * - fingers merged
     - default
     - 21,530
     - 0.8 s
     - 4.2
   * - fingers merged
     - budget
     - 6,127
     - 0.4 s
     - 2.0
   * - merged
     - default
     - 21,293
     - 0.8 s
     - 3.8
   * - merged
     - budget
     - 6,387
     - 0.5 s
     - 2.6
   * - schematic
     - default
     - 21,568
     - 0.8 s
     - 4.0
   * - schematic
     - budget
     - 6,456
     - 0.6 s
     - 2.8

This note first gave 1643 s/us for the unmerged pair and 6 s/us for the schematic. Those figures
counted two transients, because that deck's control block ran the analysis and ngspice then ran the
netlist's ``.tran`` again. The table above replaces them.

Merging the fingers takes the pair from 550 PSP instances to 2 and one simulated microsecond from
655 s to 4 s at the default step. The budget step takes 3.3 to 3.9 times fewer time points and
saves another factor of 1.4 to 3.1. About 0.15 s of each merged or schematic run goes into loading
the models, which is a third or more of a budget-step run, so their per-microsecond figures
overstate the cost of a longer run. The switches are no longer a noticeable part of the plan's
ceiling of 70 s/us on 2 cores. The controller is, at about 1.5 s/us per instance.

Accuracy of the step
--------------------

.. list-table:: Merged netlist against its fine-step run
   :header-rows: 1

   * - step
     - output average
     - inductor current average
     - LX minimum
     - input power
   * - default
     - +0.043 mV
     - +0.028 mA
     - +25.2 mV
     - +0.028 mW
   * - budget
     - +0.002 mV
     - +0.002 mA
     - +0.27 mV
     - +0.002 mW

The budget step keeps the output within 0.01 mV, the inductor current within 0.01 mA and the
switch-node minimum within 2 mV of the fine step, as the plan expects, and the input power within
0.002 mW of 40.9 mW. The default step misses the LX minimum by 25 mV. Its trtol of 7, ngspice's
default, allows seven times the truncation error of the budget setting, and its 10 ps maximum step
does not make up for that.

Merging against the unmerged netlist
------------------------------------

The fingers-merged netlist reproduces the unmerged one. At the default step the output averages
agree to 0.01 mV (0.89195 V both) and the inductor current to 0.01 mA (50.084 and 50.094 mA).
At the budget step they agree to 0.01 mV and 0.011 mA, and the LX minimum to 1.9 mV (-0.3670 and
-0.3689 V). At the default step the LX minimum differs by 13 mV, within that step's own error
against the fine step.

The merged netlist, with its wiring resistance, gives 0.8712 V and 43.3 mA where the unmerged one
gives 0.8919 V and 50.1 mA. The open-loop deck holds the duty fixed, so the wiring's 0.59 ohm in
hs_switch and 0.55 ohm in ls_switch lower the output by about 21 mV. The note on the extracted
netlists gives those resistances.

The schematic's LX dips to -0.564 V, against -0.367 V on the unmerged netlist. Its single device
with ``ng=450`` takes its drain and source areas from the kit model's formula and not from the
drawn fingers, so the schematic is no reference for the switch node.
