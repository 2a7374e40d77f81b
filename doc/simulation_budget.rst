Simulation budget
=================

The plan asks whether Magic extracts a many-finger switch as one device or as one device per
finger, and what one simulated microsecond of the extracted switches costs on one core. We
measured both on hs_switch (9000 um of sg13_lv_pmos in 450 fingers of 20 um) and ls_switch
(2000 um of sg13_lv_nmos in 100 fingers), as drawn by ``make build``.

How it was run
--------------

``make budget`` runs ``signoff extract signoff/buck_phase.toml hs_switch ls_switch``, which writes
the netlists that signoff characterises (``build/extracted/``), and then
``python -m plugrid.sim.cost --report build/budget/cost.txt``. The cost script counts the devices
of each netlist and runs one ngspice 45 transient of the two switches for 200 ns, once on the
extracted netlists and once on the xschem netlists, one after the other. Each run has its own
folder with a copy of the kit's ``.spiceinit`` plus ``set num_threads=1``, the tt models
(``cornerMOSlv.lib``, ``mos_tt``) at 27 C, and an LTE-controlled step (``.tran 10p 200n uic``).

The deck ties the high side from a 1.2 V source to LX and the low side from LX to ground, each
driven by an ideal 100 MHz pulse with 50 ps edges and 150 ps between one switch turning off and the
other turning on. LX feeds 20 nH with 0.15 ohm into 100 nF with 10 mohm of ESR, loaded by 60 mA,
starting from 0.9 V and 60 mA. We ran it twice on 2026-12-19 on an 8-core machine. The table
gives the second run, during which nothing else of ours was running. The first run shared the
machine with pytest and signoff on other cores and took 372.4 s for the extracted netlists, 13%
more.

Results
-------

.. list-table:: Run of ``make budget``, build/budget/cost.txt
   :header-rows: 1

   * - netlist
     - hs_switch devices
     - ls_switch devices
     - wall time for 200 ns
     - seconds per simulated us
   * - extracted by Magic
     - 450
     - 100
     - 328.7 s
     - 1643
   * - xschem schematic
     - 1
     - 1
     - 1.3 s
     - 6

Magic extracts every 20 um finger as its own device, so the extracted pair is 550 PSP instances
against 2 in the schematic, and one simulated microsecond costs about 250 times more. The device
count equals the finger count of each cell. The extracted netlists hold only 12 and 6 lumped
capacitors and resistors (``parasitics = "c"``), so the cost is the device count and not the
wiring. ngspice's own elapsed time in the extracted run's log was 328.6 s, against the 328.7 s that
the script measured around it, and its analysis time was 327.1 s, so loading the netlist and the
models is a small part.

The cost per instance is about 3 s per simulated us, above the plan's estimate of 0.5 to 2 s. At
1643 s/us the two switches alone are nine times over the plan's ceiling of 180 s/us for the whole
extracted converter on 8 cores and 36 times over the 45 s/us that closes CI on 2 cores. The
converter cannot be signed off on Magic's netlist as it stands. Merging parallel fingers on
identical nets into one instance, with every capacitor kept, is the work of the bridge issue and
stands in ``signoff/pending`` as ``plugrid:check:merged_extraction``. The schematic run's 6 s/us
shows roughly what the merged pair should cost.

The averages over the second 100 ns are a plausibility check of the deck and not a figure of the
converter, since the LC filter rings at 3.56 MHz and 200 ns does not settle it. The output sat at
0.892 V on the extracted netlists and 0.890 V on the schematic, with 50 mA and 49 mA of inductor
current. LX dipped to -0.34 V in the dead time on the extracted netlist and to -0.56 V on the
schematic. The schematic's device takes its drain and source areas from the kit model's formula in
ng, while Magic gives each finger its drawn areas. We did not trace that difference further.
