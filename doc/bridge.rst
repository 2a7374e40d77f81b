Bridge
======

The cell ``bridge`` is the converter's power stage. It holds the high-side switch, the low-side
switch, a tapered driver for each gate and the dead-time cell, and it is signed off on the project's
extracted netlist like the switches (see the note on extracted netlists).

.. list-table:: Ports, in the order of the schematic
   :header-rows: 1

   * - port
     - function
   * - VIN
     - 1.2 V rail, source and well of the high side, supply of both drivers and the dead-time cell
   * - VSS
     - ground, source and substrate of the low side
   * - LX
     - switch node, both drains
   * - PWM
     - high turns the high side on
   * - EN
     - low holds both switches off, with LX at high impedance

Design
------

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - contents
   * - hs_switch
     - sg13_lv_pmos, 6840 um in 342 fingers of 20 um, three rows
   * - ls_switch
     - sg13_lv_nmos, 2080 um in 104 fingers of 20 um, two rows
   * - driver_hs
     - six inverters, NMOS 2, 6, 20, 60, 200 and 660 um, each PMOS twice its NMOS, and a 660 um NMOS
       foot in series under the last pull-down, its gate ARM
   * - driver_ls
     - five inverters, NMOS 2, 6, 20, 70 and 240 um, each PMOS twice its NMOS, the last stage's input
       brought out as PRE
   * - deadtime
     - the non-overlap logic with one rppd and MOS-gate delay element

The switch widths are the bridge sizing's optimum (see the sizing note). The drivers come from its
driver model: a 2 um first stage, the smallest template unit, and the taper that the stage count
gives, 3.20 for the high side and 3.29 for the low side, drawn by the Driver primitive's width rule.
The stage counts are fixed at six and five. The high-side chain then does not invert, since the
PMOS switch is on with its gate low, and the low-side chain does.

The dead time is asymmetric, short on the rising edge and longer on the falling one.

- **Rising edge** (low side off, then high side on). Once the low side is off, LX floats, and the
  falling gates' coupling and the valley current pull it below ground until the low side's reverse
  conduction clamps it. The high side then sees VIN plus that drop. Both last driver stages are
  therefore launched from one edge. PRE, the input of the low side's last stage, also drives the
  gate of the foot under the high side's last pull-down, so the high side's gate cannot start to
  fall before the low side's gate does. The rising dead time is the difference of the two last
  stages, whatever the chains before them do, as long as the high side's chain arrives first.
- **Falling edge** (high side off, then low side on). The high side turns off through its chain, and
  the low side turns on after an rppd bar into a MOS gate. The upper end of this window falls as one
  over the peak current, and its lower end is set by the high side's gate, which lags its driver
  node through the gate wiring.

The dead-time cell ANDs PWM with EN, then makes a fast copy of it through two inverters and a
delayed copy through an inverter, an rppd bar into a 4 um2 NMOS gate, and a second inverter. An
inverter of the fast copy drives the high-side chain, so the high side's last-stage input rises
well before PRE at every corner and the foot sets the edge. The low side turns on when both copies
are low and EN is high (a NOR2 and a NAND2 into the inverting chain).

The delay is an rppd resistor into a MOS gate because that product hardly moves with the corner.
The rppd sheet rises by 11% at the wcs corner while the NMOS gate charge per area falls by 10% at ss,
so their product stays within 1%, where a chain of inverters slows by 36% at ss_hot (a probe of a
fan-out-of-four chain at the five corners).

Two other schemes were measured in the review and not taken. A fixed delay on the rising edge
cannot hold a window of about 20 ps, because the high-side chain runs 74 to 123 ps behind the
low-side chain over the corners. Sensing the low-side switch gate is too slow, since the high side's
last stage alone takes 82 to 113 ps, and sense chains built on the bridge gave 169 to 370 ps and
1.68 to 1.83 V.

Layout
~~~~~~

The low side sits at the origin and the high side above it, left aligned. Each driver sits left of
its switch, and its output strap joins the switch's gate spine through a Metal2 block, with a
Metal2 strap and Via1 along the whole spine. Further left run two TopMetal1 supply spines, VIN and
VSS, each fed by one source band of its switch, with a via stack as wide as the spine down to every
Metal1 rail. The dead-time cell sits left of the spines; its HS output climbs on Metal3 to the
high-side driver and its LS output runs on Metal2 to the low-side driver. The cell is 215 by 120 um,
25,735 um2 (sign-off's area figure), inside the 30,000 um2 that the area budget gives the bridge.

The foot of the high-side driver sits right of its OUT strap, under the space that the driver's
PMOS row leaves free, and the OUT strap joins the gate spine on Metal2 above it. A Metal3 bus over
the NMOS rows joins the last stage's sources to the foot's drains through short Metal2 pads, each
with a Via1 and a Via2, because a Metal2 strip between the drain strips would break M2.e. The
foot's gate bar carries Metal2 and Metal3 bars with a cut on every inner source column, and a
Metal4 strap 6 um wide climbs from PRE, the low-side driver's Metal2 bar into its last stage, to
them, on via arrays at both ends. Each driver's Metal1 rails carry Metal2 and Metal3 along their
length, and Metal2 on their way from the spines, since the last stages' currents cross the whole
rail.

The switches are drawn with their bands in pairs, S D D S, so that the two drain bands of a row join
and each row's last source band faces the next row's first. Over every Metal4 band a Metal5 band
sits on a full Via4 array, and TopMetal1 covers each group of neighbouring bands of one net,
1.64 um clear of its neighbours. Three TopMetal2 straps, 11 um wide, cross the TopMetal1 bands: VIN
over the high side and VSS over the low side in one column, and LX beside them over both. Each
strap is a port. The well taps of the high side and the substrate taps of the low side reach their
source bands through a Metal2 extension and Via1 on the tap spine.

Power path
~~~~~~~~~~

The project's power-path check (see the note on it) reads the straps, via arrays, Metal1 strips and
contacts of VIN, LX and VSS at the sizing's highest peak current at 100 mA of load,
``plugrid.sizing.bridge.peak_current()``, 160.26 mA at ff_cold. LX is checked twice, once with the
high side and once with the low side, because only one switch conducts at a time. Each window
starts 2 um left of the switches, so the supply branches of the drivers and the dead-time cell,
which carry microamperes on average, stay out of the via shares. ``tests/test_bridge.py`` runs it
on a freshly drawn bridge. Every Metal1 strip and every contact array passes since the switches'
Metal2 became rails of one track with Via1 along each strip. The low side's Metal3 drain stripes
still need 3.43 mA where their 1.44 um carries 2.88 mA, because the Metal2 rails spread the drain
current over the whole finger while the Metal4 bands take it in their middle half. The test keeps
that verdict as a listed miss, and ``signoff/pending`` holds it as
``plugrid:layout:bridge_metal3_current``. The tightest passing items are the low side's Via2 on LX
(420 vias for 168 mA), the TopMetal2 straps (176 mA) and the low side's Metal2 rails on LX (0.84 mA
against 0.96 mA).

Sign-off
~~~~~~~~

``signoff run signoff/buck_phase.toml`` (2026-12-20 05:13 UTC) passes drc, lvs and pex for hs_switch,
ls_switch, driver_hs, driver_ls, deadtime and bridge. LVS of the bridge matches 51 devices and 5
ports. Two faults are caught.

- ``driver_short``, a Metal1 short from the first drain column of the high-side driver's last stage
  to that stage's gate bar, added to the built GDS by ``tests/faults/driver_short.py``, fails lvs.
- ``deadtime_overlap``, the patch ``tests/faults/deadtime_overlap.patch`` applied to a copy and
  rebuilt with ``make build``, fails ``bridge_deadtime_rise`` at all five corners (-96 to -59 ps).

The project rows of the bridge are these. All but ``bridge_fall_window`` pass at every corner in
that run; the falling dead time reads 71 and 80 ps at ff_cold and ff_hot, under the row's 100 ps
(see Dead-time windows).

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - bridge_deadtime_rise, bridge_deadtime_fall
     - deadtime_rise_ps, deadtime_fall_ps
     - 0 to 200 ps, the first dead-time cell's bound
   * - bridge_rise_window
     - deadtime_rise_ps
     - 0 to 21 ps
   * - bridge_fall_window
     - deadtime_fall_ps
     - 100 to 165 ps
   * - bridge_stress
     - stress_v
     - at most 1.65 V
   * - bridge_powerdown_current
     - powerdown_ua
     - at most 14 uA, the bridge's and drivers' share of row 6 at ff_hot
   * - bridge_powerdown_high_side_off
     - powerdown_hs_vgs_min_v
     - at least -50 mV
   * - bridge_powerdown_low_side_off
     - powerdown_ls_gate_max_v
     - within 50 mV of ground

The overlap fault
~~~~~~~~~~~~~~~~~

The patch of ``deadtime_overlap`` turns the high side's inverter into a NOR2 of the fast and the
delayed copy, and LO into a NAND2, so the high side turns on early and off late and the low side the
other way round. It also ties the foot's gate to VIN, since the common launch would otherwise keep the
rising edge from overlapping. ``tests/test_overlap_fault.py`` applies the patch to a copy of
``cells/`` and reads both dead times on its schematic: negative with the patch and positive without.
We built the patched copy once with ``make build`` and ran the bridge bench's switching deck on its
merged netlist at each corner (2026-12-20, 05:15 UTC).

.. list-table:: The overlap fault at 100 mA
   :header-rows: 1

   * - corner
     - rise, ps
     - fall, ps
     - loss, mW
     - loss of the clean bridge, mW
   * - tt
     - -73.6
     - -240.8
     - 19.42
     - 10.39
   * - ss_cold
     - -78.3
     - -292.5
     - 17.65
     - 11.27
   * - ss_hot
     - -96.5
     - -275.3
     - 18.43
     - 11.61
   * - ff_cold
     - -59.2
     - -215.1
     - 20.72
     - 9.74
   * - ff_hot
     - -69.8
     - -200.5
     - 21.39
     - 10.18

The fault costs 6.4 to 11.2 mW at 100 mA, most at the ff corners. Its rising dead time is negative
at all five corners, so ``bridge_deadtime_rise`` catches it everywhere. Whether it fails row 2 waits
for the converter's steady bench (``plugrid:fault:deadtime_overlap``).

Benches
-------

The bridge benches live in ``plugrid.sim.bridge_bench``. They measure the cell ``bridge`` (ports
VIN, VSS, LX, PWM, EN) on its own, without the inductor and the output capacitor, in seven plain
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
refuses a netlist with no MOS device or with a line it cannot read. Besides subcircuits, kit
devices, R and C it reads ideal B sources and lossless T lines, which only the tests' stand-in
bridge holds. It probes the gates as ``v(xdut.hs_gate)`` and ``v(xdut.ls_gate)``, names that both
netlists hold.

Bench parts
~~~~~~~~~~~

All parts are ideal bench elements at the corner's rail VDD.

.. list-table::
   :header-rows: 1

   * - part
     - switching decks
     - other decks
   * - rail
     - VDD through 0.2 nH and 20 mohm to VIN (the rail model), or VDD directly on VIN (the stiff rail)
     - VDD directly on VIN
   * - VIN decap
     - with the rail model, 50 pF direct, and 150 pF in series with 1 ohm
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
its peak at the falling edge and falls back over the low phase. Its ripple is
(VDD - 0.9) D / (L f) with D = 0.9 / VDD, L = 20 nH and f = 100 MHz, the ripple of the steady
converter at that rail. Four switching decks differ in their load and rail.

.. list-table:: Switching decks
   :header-rows: 1

   * - deck
     - rail
     - load
     - edges read
     - figure suffix
   * - switching
     - rail model
     - 100 mA average
     - both
     - none
   * - switching_stiff
     - stiff
     - 100 mA average
     - both
     - ``_stiff``
   * - switching_20ma
     - rail model
     - 20 mA average, its valley negative
     - both
     - ``_20ma``
   * - switching_225ma
     - rail model
     - 225 mA peak, the wake's inductor peak, its average 225 mA less half the ripple
     - falling
     - ``_225ma``

Decks and figures
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - deck
     - analysis
     - figures
   * - switching
     - transient over four periods, measured over the last two
     - deadtime_rise_ps, deadtime_fall_ps, vin_min_v, vin_max_v, lx_min_v, lx_max_v, loss_mw,
       stress_rise_v, stress_fall_v, lx_min_rise_v, lx_min_fall_v, and with switching_20ma, stress_v
   * - switching_stiff
     - the same
     - stress_rise_stiff_v, stress_fall_stiff_v, lx_min_rise_stiff_v, lx_min_fall_stiff_v
   * - switching_20ma
     - the same
     - stress_rise_20ma_v, stress_fall_20ma_v, lx_min_rise_20ma_v, lx_min_fall_20ma_v,
       lx_max_rise_20ma_v, lx_max_fall_20ma_v
   * - switching_225ma
     - the same
     - stress_fall_225ma_v, lx_min_fall_225ma_v
   * - on_resistance
     - operating point
     - ron_high_mohm, ron_low_mohm
   * - gate_charge
     - transient, integrated over one whole period
     - gate_charge_pc
   * - powerdown
     - transient over three periods, averaged over the last two
     - powerdown_ua, powerdown_hs_gate_min_v, powerdown_hs_vgs_min_v, powerdown_ls_gate_max_v

The figures are defined as follows.

- The dead times are taken in the switching deck at the switch gates where they cross half of VDD.
  On a rising PWM edge, deadtime_rise_ps runs from ls_gate falling to hs_gate falling. On a falling
  edge, deadtime_fall_ps runs from hs_gate rising to ls_gate rising. Each is the mean over the two
  edges of its kind in the window, and an overlap comes out negative.
- The stress of a device is the magnitude of its VGS or VDS. The window is cut into half-periods,
  the rising edge's from a rising PWM edge to the next falling one and the falling edge's from a
  falling PWM edge to the next rising one. stress_rise_v and stress_fall_v are the largest stress
  of any MOS device of the bridge over the half-periods of that edge, and lx_min_rise_v,
  lx_min_fall_v, lx_max_rise_20ma_v and lx_max_fall_20ma_v the extremes of LX over them. The
  suffix names the deck.
- stress_v is the largest of stress_rise_v, stress_fall_v, stress_rise_20ma_v and
  stress_fall_20ma_v, both edges at 100 and 20 mA with the rail model. It is the figure that the
  device stress limit of 1.65 V applies to. The stiff rail and the wake peak are printed beside
  it and do not enter it.
- For each stress figure the report, and the command under sign-off, adds a plain line (not
  ``name = number``) that names the device and terminal that set it with the device's model and
  nodes, since a merged netlist numbers its devices anew, and the instant and its delay after the
  PWM edge. For each LX extreme the line gives the instant. stress_v's line also names
  the per-edge figure it came from.
- loss_mw is the power drawn from the rail source less the power that the load takes at LX, both
  averaged over the window's whole periods. It holds conduction, gate drive, the dead-time diodes,
  the switch node and any overlap. A 0 V source in series with the load reads its current.
- vin_min_v, vin_max_v, lx_min_v and lx_max_v are the extremes of VIN and LX over the whole window
  of the switching deck.
- ron_high_mohm is (V(VIN) - V(LX)) / 0.1 A with EN and PWM high and 100 mA pulled out of LX.
  ron_low_mohm is V(LX) / 0.1 A with PWM low and 100 mA pushed into LX. One operating point holds
  both cases as two instances of the bridge. Both figures include whatever wiring resistance the
  netlist carries between the ports.
- gate_charge_pc is the charge drawn from VIN over one whole period of switching. A voltage source
  forces LX from 0 to VDD as the low side's gate falls through half the rail, and back to 0 so that
  it arrives as that gate rises through half the rail, with 20 ps edges placed from the crossings
  of the switching deck. The high side never conducts, and the charge from VIN is that of both
  switch gates, both driver chains and the dead-time cell.
- powerdown_ua is the average current from VIN with EN low, PWM running and LX held at 0 V, which
  gives the high side its largest VDS. The average runs over whole periods after the first.
- powerdown_hs_gate_min_v and powerdown_ls_gate_max_v are the lowest high-side gate and the highest
  low-side gate over the same window, which show that EN low holds both switches off.
  powerdown_hs_vgs_min_v is the lowest high-side gate less VIN over that window. The high side is
  off while it stays at -0.05 V or above.

The transients use a 5 ps step with a 10 ps maximum. The switching deck was compared once at tt on
the schematic with a run at a 2 ps maximum step and reltol 1e-4. The sharp dip of LX in the dead
time is the slowest figure to converge, so the maximum step is set by lx_min_v and the stress of
that deck. The other switching decks keep the same steps and were not compared. The report gives
the cost of the switching deck (100 mA, rail model) in wall seconds per simulated microsecond on
one core, ngspice's start included.

The tests run the switching deck at tt on a stand-in bridge whose gates are ideal sources fed from
PWM through two lossless lines, so that its dead times are the lines' delays. With 120 ps for the
rising and 170 ps for the falling dead time, and with the two exchanged, the deck reads each
within 3 ps, so a swapped edge shows.

Figures
-------

``make bridge_bench`` (2026-12-20 05:34 UTC, the extracted netlist ``build/merged/bridge.spice``)
gave these figures. The skewed corners run the dead times only.

.. list-table:: Bridge figures at the five corners
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - deadtime_rise_ps
     - 16.55
     - 20.36
     - 18.4
     - 15.93
     - 14.99
   * - deadtime_fall_ps
     - 101.4
     - 124
     - 131.5
     - 71.39
     - 79.6
   * - stress_v
     - 1.413
     - 1.595
     - 1.534
     - 1.501
     - 1.47
   * - stress_rise_v
     - 1.343
     - 1.509
     - 1.38
     - 1.4
     - 1.347
   * - stress_fall_v
     - 1.413
     - 1.595
     - 1.534
     - 1.501
     - 1.47
   * - stress_rise_stiff_v
     - 1.369
     - 1.528
     - 1.406
     - 1.393
     - 1.345
   * - stress_fall_stiff_v
     - 1.337
     - 1.59
     - 1.533
     - 1.382
     - 1.35
   * - stress_rise_20ma_v
     - 1.322
     - 1.27
     - 1.254
     - 1.393
     - 1.339
   * - stress_fall_20ma_v
     - 1.367
     - 1.293
     - 1.282
     - 1.453
     - 1.42
   * - stress_fall_225ma_v
     - 1.684
     - 1.991
     - 1.911
     - 1.542
     - 1.55
   * - lx_min_rise_v
     - -0.2116
     - -0.4393
     - -0.3097
     - -0.1483
     - -0.0761
   * - lx_min_fall_v
     - -0.129
     - -0.4349
     - -0.3652
     - -0.0679
     - -0.07312
   * - lx_max_rise_20ma_v
     - 1.264
     - 1.192
     - 1.192
     - 1.334
     - 1.336
   * - loss_mw
     - 10.39
     - 11.27
     - 11.61
     - 9.739
     - 10.18
   * - ron_high_mohm
     - 491.2
     - 562.1
     - 617.9
     - 384.2
     - 415.8
   * - ron_low_mohm
     - 542.5
     - 545.8
     - 620.4
     - 498.1
     - 567.4
   * - gate_charge_pc
     - 27.97
     - 25.84
     - 25.69
     - 30.69
     - 31.26
   * - powerdown_ua
     - 1.354
     - 0.06336
     - 1.125
     - 1.434
     - 8.444
   * - vin_min_v
     - 1.087
     - 1.04
     - 1.038
     - 1.137
     - 1.137
   * - vin_max_v
     - 1.326
     - 1.248
     - 1.247
     - 1.404
     - 1.404

.. list-table:: Dead times at the skewed corners, ps
   :header-rows: 1

   * - corner
     - rise
     - fall
   * - sf, 27 C, 1.2 V
     - 17.97
     - 93.66
   * - sf, -40 C, 1.26 V
     - 17.43
     - 80.83
   * - sf, 85 C, 1.14 V
     - 19.17
     - 107.4
   * - fs, 27 C, 1.2 V
     - 15.26
     - 106.5
   * - fs, -40 C, 1.26 V
     - 14.93
     - 94.19
   * - fs, 85 C, 1.14 V
     - 16.13
     - 118.7

The rising dead time is 15.0 to 20.4 ps at the five corners and 14.9 to 19.2 ps at the skewed ones,
the difference of the two last driver stages that the common launch leaves. The falling dead time is
71 to 132 ps. Its spread over the corners lies in the gates of the delay path, since the rppd bar is
0.5 um, the shortest drawn, and the two driver chains after the cell differ by at most 11 ps.

The largest stress is 1.41 to 1.60 V at 100 and 20 mA, under the 1.65 V of ``bridge_stress`` at
every corner. At the ss corners it is the high side's VDS on the falling edge, and at tt and the ff corners the high side's
last-stage NMOS, whose drain follows the switch gate over VIN while the foot holds its source at
ground. With a stiff rail the rising stress reads up to 26 mV more. At 20 mA, with a negative valley,
LX rises at most 76 mV over the rail in the rising dead time. At the wake's 225 mA peak the falling
edge reads 1.91 and 1.99 V at ss_hot and ss_cold, a printed figure; the wake bench will print a
real wake's.

With EN low and PWM running, the high side's gate stays within 7.3 uV of VIN and the low side's within
3 uV of ground. The power-down current is 8.4 uA at ff_hot with LX at 0 V, inside the 14 uA of
``bridge_powerdown_current``. The sizing predicts 11.4 uA; the bridge before the common launch read
10.7 uA, and the difference is not traced (a listed miss in ``tests/test_bridge_bench.py``).

The bridge's loss at 100 mA is 9.7 to 11.6 mW: conduction, gate drive, the dead-time diodes and the
switch node.

Dead-time windows
-----------------

``plugrid.sim.window_sweep`` measures the window of each dead time on the flat merged bridge, with
the two driver inputs fed apart by the bench instead of by the dead-time cell. Below a window's lower
edge both switches conduct together, above its upper edge LX falls below ground until the low side's
body diode clamps it and the high side sees more than the stress limit.

The sweep cuts the dead-time cell's output stages from the netlist: every MOS of the bridge whose
drain or source is ``hs_in`` or ``ls_in``, or one of their lumped nodes such as ``hs_in__XM14``, and
the lump resistors then left alone on the cut devices' nodes. It refuses, with one line and exit 2,
a netlist without both nets or with nothing cut on either of them, a hierarchical netlist among them.
Two PWL sources then drive ``xdut.hs_in`` and ``xdut.ls_in`` from 0 to the corner's VDD with 50 ps
edges. The rest of each deck is the bridge bench's switching deck (rail, decaps, PWM, EN, the
triangular LX load, 100 MHz, duty 0.8, the window of the last two periods, the stress pairs, one
analysis, a 10 ps maximum step, one ngspice thread and a folder per run). PWM still runs what is left
of the dead-time cell, so its supply current stays in the input current at every point.

.. list-table:: The two sweeps
   :header-rows: 1

   * - edge
     - first input, at the PWM edge
     - second input, a skew later
     - skews, ps
   * - rising
     - ls_in rises, low side off
     - hs_in falls, high side on
     - -150, -100, -50, -25, 0, 25, 50, 75, 100, 150
   * - falling
     - hs_in rises, high side off
     - ls_in falls, low side on
     - -90, -40, 0, 40, 80, 120, 160, 200, 240, 300

The edge that is not swept keeps a rest skew, 0 ps on the rising edge and 240 ps on the falling
one. Each point gives the swept edge's dead time at the switch gates (half-rail crossings of
``hs_gate`` and ``ls_gate``, as the bridge bench takes them), the largest VGS or VDS of any bridge
device over that edge's half periods, the LX minimum over them, and the peak input current from the
rail source over the 1 ns after the first input moves.

We define the two edges of each window from these points, interpolating linearly between them.

- The overlap edge is the dead time at which the input current peak first exceeds its value at the
  longest swept dead time by 50 mA, going to shorter dead times.
- The stress edge is the dead time at which the largest stress first reaches 1.65 V, the
  device_stress row of the limits file, going to longer dead times from the least stressed point.
  Starting there keeps out deep overlap, where the rail rings after shoot-through and the stress
  passes 1.65 V at the ff corners.
- An edge the sweep does not reach has no number. The report says "not reached within the sweep",
  or "reached at every dead time swept" for a stress edge below the sweep.

Each corner runs three loads, the bench's triangle moved as a whole: 100 mA average for both edges,
a 117 mA valley for the rising edge, and a 225 mA peak for the falling edge.

Results
~~~~~~~

We ran the sweep once at the seven corners, as ``make window_sweep`` runs it with five jobs, on a copy
of ``build/merged/bridge.spice`` written 2026-12-20 04:37 UTC. It ran from 04:54 to 05:16 UTC, 287 runs
of about 23 s each on one thread, five at a time on a shared machine.

.. list-table:: Window edges in ps of dead time at the switch gates
   :header-rows: 1

   * - corner
     - rising stress, 100 mA
     - rising stress, 117 mA valley
     - falling overlap, 100 mA
     - falling overlap, 225 mA peak
     - falling stress, 100 mA
     - falling stress, 225 mA peak
   * - tt
     - 74
     - 41
     - -71
     - -80
     - 127
     - 90
   * - ss_cold
     - 45
     - 26
     - -127
     - -134
     - 117
     - 60
   * - ss_hot
     - 90
     - 44
     - -117
     - -125
     - 132
     - 77
   * - ff_cold
     - 64
     - 37
     - -47
     - -56
     - 123
     - 92
   * - ff_hot
     - 118
     - 57
     - -30
     - -48
     - 135
     - 99
   * - sf
     - 69
     - 40
     - -63
     - -75
     - 129
     - 91
   * - fs
     - 87
     - 43
     - -76
     - -85
     - 126
     - 83

- The rising overlap edge is not reached at any corner or load. The interlock holds the rising dead
  time at 11 to 17 ps however early hs_in falls, and the input current stays flat there.
- The rising window therefore has only its stress edge, lowest at 26 ps, at ss_cold with the 117 mA
  valley. The bridge's own 15.0 to 20.4 ps (Figures) lie below it at every corner, and so does the
  row ``bridge_rise_window``'s 21 ps.
- The falling window at 100 mA runs from the overlap edge, below zero at every corner, to the stress
  edge, lowest at 117 ps at ss_cold. The bridge's own falling dead time, 71 to 132 ps, lies inside it
  at tt and the ff corners and 7 and 15 ps above it at ss_cold and ss_hot. There the bench's own stress
  reads 1.595 and 1.534 V, under 1.65 V, so the sweep's stress edge, taken with ideal driver inputs,
  sits some 10 ps below what the cell itself gives. ``bridge_fall_window`` holds the sweep's bound and
  stays open at the two ss corners.
- At the 225 mA peak the falling window closes to 60 ps at ss_cold, and none of the bridge's falling
  dead times at ss fits. The bench's 225 mA figures read 1.91 and 1.99 V at ss_hot and ss_cold. The
  delay is set at the 100 mA peak, as planned, and the wake bench will print the stress of a real wake.
- The overlap edges of the falling edge are negative. The rail's 0.2 nH and the decaps carry the
  shoot-through, so the rail source sees 50 mA more only after 30 to 134 ps of overlap, and the
  definition admits that much. A second look at the bridge's own current came from the merged
  netlist's lumped source resistor of the high side at ff_cold: with 72 ps of falling dead time its
  current does not rise above the 147 mA it carries before the edge, so the high side does not
  conduct with the low side there.
- At ff_cold and ff_hot, the deepest falling overlaps swept, 219 to 243 ps, lift the stress to
  1.70 to 1.78 V through the ringing rail. This is the stress the stress edge's starting point keeps out.

The sweep cuts the dead-time cell's output stages, so its windows belong to the drivers and switches
alone. They were unchanged between the netlist swept and the one signed off, which differ only in the
dead-time cell's rppd bar. We ran neither Magic's full "rc" netlist nor the schematic through the
sweep, and the rest skews stay the same at every corner.

Comparison with the sizing
--------------------------

``tests/test_bridge_bench.py`` runs every deck at tt on the schematic and on the extracted netlist
and compares them with the bridge sizing. The sizing's on-resistance is the device table's channel
plus a wiring allowance of 30 mohm per switch. Its gate charge counts both switch gates, both chains'
gates and drains, and the foot's gate, 1.34 pC, which the test adds to the sizing's own sum.

.. list-table:: tt, extracted bridge of 2026-12-20 05:34 UTC against the sizing (a 10% limit)
   :header-rows: 1

   * - figure
     - bridge
     - sizing
     - difference
   * - high side on-resistance, channel only (less the lumped wiring of 144 mohm)
     - 347 mohm
     - 355 mohm
     - -2.3%
   * - low side on-resistance, channel only (less 267 mohm)
     - 276 mohm
     - 287 mohm
     - -4.0%
   * - high side on-resistance
     - 491 mohm
     - 385 mohm
     - +28%
   * - low side on-resistance
     - 543 mohm
     - 317 mohm
     - +71%
   * - gate charge per period
     - 28.0 pC
     - 27.9 pC
     - +0.2%
   * - loss at 100 mA (a 25% limit), against conduction, gate drive, dead-time diodes and switch node
     - 10.4 mW
     - 9.4 mW
     - +11%

The channel, the gate charge and the loss agree. The two whole on-resistances miss and stay in the
tests as listed misses.

- The wiring is 144 mohm in the high side and 267 mohm in the low side, against the 30 mohm that the
  sizing allows. Magic's extraction rules count 9 ohm for each of Via1 to Via4, 2.2 ohm for TopVia1
  and 1.1 ohm for TopVia2. The switches' Metal2 rails, which let every Metal1 strip pass the
  power-path check, carry fewer Via2 than the earlier bands (420 against 798 on the low side's LX),
  and the low side's wiring rose from 236 mohm. At 100 mA that costs the low side about 0.06 mW.
- With the measured wiring the sizing finds no pair of widths that keeps the 0.06 duty margin at
  ss_hot and 100 mA within the leakage budget. At the drawn widths, with the earlier 134 and 236
  mohm, the margin was 0.050 and the worst efficiency at 60 mA 83.5%, from the sizing code with each
  switch's table resistance raised by its measured wiring; it was not run again with the new
  figures. This stands in ``signoff/pending`` as ``plugrid:sizing:bridge_wiring``.

Magic's full rc netlist
-----------------------

We ran the switching deck at tt and ss_cold on Magic's rc netlist of the bridge, every finger its own
device with its wiring resistors, and on the merged netlist of the same build in both forms of its
wiring on nets that no port feeds: reduced from the node that Magic names after the net, as before,
and shared between the instances that tap the net, as now (see the note on extracted netlists).
The decks are the bridge bench's, run from a scratch script with a longer time-out.

.. list-table:: First build of the common launch (single cuts at the foot's gate, rails on Metal1 alone,
                a 6.75 um bar), 2026-12-20 04:11 UTC
   :header-rows: 1

   * - figure
     - rc
     - merged, from the named node
     - merged, shared
   * - deadtime_rise_ps at tt
     - 60.2
     - 74.0
     - 55.2
   * - deadtime_rise_ps at ss_cold
     - 65.4
     - 79.0
     - 58.3
   * - deadtime_fall_ps at tt
     - 211.7
     - 203.8
     - 182.7
   * - deadtime_fall_ps at ss_cold
     - 210.9
     - 230.8
     - 201.5

On that build the shared form read the rising dead time 5.0 and 7.1 ps short of the rc netlist, where
the named-node form read it 13.8 and 13.6 ps long. The falling dead time came out 29 ps short at tt
and 9 ps short at ss_cold in the shared form.

.. list-table:: Signed-off build, 2026-12-20 04:54 UTC, merged netlist
   :header-rows: 1

   * - figure
     - merged, from the named node
     - merged, shared
   * - deadtime_rise_ps at tt
     - 39.3
     - 16.6
   * - deadtime_rise_ps at ss_cold
     - 43.6
     - 20.4
   * - deadtime_fall_ps at tt
     - 91.9
     - 101.4
   * - deadtime_fall_ps at ss_cold
     - 131.6
     - 124.0
   * - rising stress at ss_cold, V
     - 1.656
     - 1.518

The rc netlist of the signed-off build did not give its figures in this session. Two runs of the
bench's full switching deck at tt and ss_cold passed their two-hour time-out, and two runs with
the dead-time measures alone were still going after 80 minutes.

The two forms differ by 23 ps on the rising edge of the signed-off build, and at ss_cold the
named-node form puts the rising stress 6 mV over 1.65 V. The rising window is therefore not yet held
on the rc netlist, and ``signoff/pending`` keeps ``plugrid:check:merged_timing`` open. The switches'
Metal2 rails tripled the rc netlist to 50,940 resistors, and one 40 ns switching deck on it runs for
more than an hour on one core.

Cost
----

``make bridge_bench`` times 400 ns of the switching deck at tt on the merged netlist, one thread,
after the corner runs. The run of 2026-12-20 05:34 UTC gave 158.8 s per simulated us at the bench's
10 ps maximum step and 67.7 s at the budget step of 100 ps with trtol=1, while two runs of
Magic's full rc netlist shared the machine. The bridge before the common launch gave 66.3 and 33.4 s
on a quiet machine at 00:27 UTC, and 93.1 and 40.0 s at 00:02 UTC, so these figures carry a spread of
some tens of percent from run to run and the load of the later run. The merged netlist grew by one
device group and the foot's wiring; the cost was not measured again on a quiet machine. Each corner
of the bench now runs four switching decks of 40 ns, which read 111 to 154 s per simulated us in that
run, ngspice's start included and three corners at a time.
