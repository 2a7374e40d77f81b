Bridge
======

Benches
-------

The bridge benches live in ``plugrid.sim.bridge_bench``. They measure the cell ``bridge`` (ports
VIN, VSS, LX, PWM, EN) on its own, without the inductor and the output capacitor, in four plain
ngspice decks. Each deck has a title line, runs its one analysis from the control block, ends
that block with ``quit`` and gives a maximum step, and the script refuses a log with anything but
one "Doing analysis". Each deck runs in its own folder with the kit's ``.spiceinit`` and one
ngspice thread.

The same module serves two callers.

- Under sign-off it is a command bench. It takes the models from ``$SIGNOFF_HEADER``, the cells
  from ``$SIGNOFF_NETLIST`` and the rail from ``SIGNOFF_VDD``, writes its decks under
  ``$SIGNOFF_DIR`` and prints each figure once as ``name = number``.
- Standalone, ``python -m plugrid.sim.bridge_bench --netlist PATH --corners ... --report PATH``
  runs the named corners of the limits file, three at a time, and writes a table of figures by
  corner with the netlist and the date. ``--skewed`` adds sf and fs at 27 C and 1.2 V, -40 C and
  1.26 V, and 85 C and 1.14 V, with res, cap and hbt typical, for the dead times only.

The netlist may be flat, as the merged extraction gives it, or hierarchical, as xschem writes it.
The script expands the subcircuits itself to list every MOS device with its terminal nets, and
refuses a netlist with no MOS device or with a line it cannot read. It probes the gates as
``v(xdut.hs_gate)`` and ``v(xdut.ls_gate)``, names that both netlists hold.

Bench parts
~~~~~~~~~~~

All parts are ideal bench elements at the corner's rail VDD.

.. list-table::
   :header-rows: 1

   * - part
     - switching deck
     - other decks
   * - rail
     - VDD through 0.2 nH and 20 mohm to VIN
     - VDD directly on VIN
   * - VIN decap
     - 50 pF direct, and 150 pF in series with 1 ohm
     - none
   * - PWM
     - 100 MHz, 0 to VDD, 50 ps edges, high for 8 ns between the half-rail points
     - the same, held high or low in the on-resistance deck
   * - EN
     - VDD
     - VDD, and 0 V in the power-down deck
   * - LX
     - triangular current out of LX, see below
     - a 100 mA source, a forced voltage or 0 V, see below

The switching load stands in for the inductor. It rises from its valley at each rising PWM edge to
its peak at the falling edge and falls back over the low phase. Its average is 100 mA and its
ripple is (VDD - 0.9) D / (L f) with D = 0.9 / VDD, L = 20 nH and f = 100 MHz, the ripple of the
steady converter at that rail.

Decks and figures
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - deck
     - analysis
     - figures
   * - switching
     - transient over four periods, measured over the last two
     - deadtime_rise_ps, deadtime_fall_ps, stress_v, vin_min_v, vin_max_v, lx_min_v, lx_max_v
   * - on_resistance
     - operating point
     - ron_high_mohm, ron_low_mohm
   * - gate_charge
     - transient, integrated over one whole period
     - gate_charge_pc
   * - powerdown
     - transient over three periods, averaged over the last two
     - powerdown_ua

The figures are defined as follows.

- The dead times are taken at the switch gates where they cross half of VDD. On a rising PWM edge,
  deadtime_rise_ps runs from ls_gate falling to hs_gate falling. On a falling edge,
  deadtime_fall_ps runs from hs_gate rising to ls_gate rising. Each is the mean over the two edges
  of its kind in the window, and an overlap comes out negative.
- stress_v is the largest magnitude of VGS or VDS of any MOS device of the bridge over the window.
  The report names the device and the terminal that set it.
- vin_min_v, vin_max_v, lx_min_v and lx_max_v are the extremes of VIN and LX over the window.
- ron_high_mohm is (V(VIN) - V(LX)) / 0.1 A with EN and PWM high and 100 mA pulled out of LX.
  ron_low_mohm is V(LX) / 0.1 A with PWM low and 100 mA pushed into LX. One operating point holds
  both cases as two instances of the bridge. Both figures include whatever wiring resistance the
  netlist carries between the ports.
- gate_charge_pc is the charge drawn from VIN over one whole period of switching. A voltage source
  forces LX from 0 to VDD in the middle of the rising dead time and back in the middle of the
  falling one, with 20 ps edges placed from the crossings of the switching deck. No switch then
  conducts, and the charge is that of both switch gates, both driver chains and the dead-time
  cell.
- powerdown_ua is the average current from VIN with EN low, PWM running and LX held at 0 V, which
  gives the high side its largest VDS. The average runs over whole periods after the first.

The transients use a 5 ps step with a 10 ps maximum. The switching deck was compared once at tt on
the schematic with a run at a 2 ps maximum step and reltol 1e-4. The sharp dip of LX in the dead
time is the slowest figure to converge, so the maximum step is set by lx_min_v and stress_v. The
report gives the cost of the switching deck in wall seconds per simulated microsecond on one core,
ngspice's start included.
