Sizing of buck_phase
====================

The sizing code in ``plugrid/sizing/`` turns the specification and the kit's device data into the
numbers the cells of buck_phase are drawn to. It replaces the first cuts of the plan's sections
Normal operation, Error amp and its headroom, Loop, and Losses and bridge size. The tables at the
end of this note come from one command, run on 2026-12-19 against the committed device table::

   plugrid size buck_phase --report doc/sizing_report.rst

``make sizing`` runs the same command, and ``tests/test_sizing_report.py`` fails when the committed
report no longer matches the code.

.. list-table::
   :header-rows: 1

   * - module
     - does
   * - ``devices``
     - characterises the kit at the five corners and reads the cached table
   * - ``bridge``
     - loss terms, latch duty and leakage of a pair of switch widths, the driver model, the optimum
   * - ``loop``
     - Type III placement, phase margin, droop and recovery of the small-signal loop
   * - ``erramp``
     - tail and second-stage currents, Cc, and the headroom of every node at every corner
   * - ``inductor``
     - the two-branch ladder of the off-die inductor and ``models/inductor_20n.spice``
   * - ``buck_phase``
     - ties them together and writes the report

Device data
-----------

``make devices`` runs ``python -m plugrid.sizing.devices``, which writes
``plugrid/sizing/device_table.csv``. It uses four ngspice runs a corner, each on one thread with
the kit's ``.spiceinit`` beside the deck, and the corners of ``signoff/buck_phase.limits.toml``.

- One 20 um finger of each switch at L = 0.13 um gives the on-resistance times width at full gate
  drive and 50 mV, the off-state leakage at the corner's rail, the drop in reverse conduction with
  the gate off from 1 to 300 uA/um, the gate charge from 0 V to the rail with drain and source
  grounded, and the drain charge and stored energy from 0 V to the rail with the gate off.
- Analog units of 4 um width give the gate voltage, gm and gds at 0.5 to 50 uA and 0.5 V of drain
  voltage, for sg13_lv_pmos at L = 0.13, 0.5 and 1 um and sg13_lv_nmos at 0.5, 1 and 2 um.
- One npn13G2 of Nx 1 gives VBE at 0.5 to 20 uA with 0.4 V on the collector, and the output
  conductance at 2.5 uA from 0.15 to 0.6 V of VCE. Self-heating is off, because with it the sweep's
  milliampere end does not converge at ff_hot.
- One rppd bar and one cap_cmim square give the sheet resistance and the capacitance per um2 that
  scale the compnet and Cc at each corner.

``tests/test_sizing_devices.py`` measures each kind of figure again by another method at tt. The
gate and drain charges agree within 3% with the small-signal capacitance integrated over bias.
The on-resistance agrees within 2% with the channel of the extracted ls_switch. The leakage at
ff_hot agrees within 5% with a device of 8000 um in 400 fingers. The reverse drop agrees within
3 mV with the current forced. VBE, gm and gds agree with operating-point and AC runs at the tabled
bias. The test also reruns tt and requires the table to match it.

The figures agree with the plan's probes where those exist. The exception is the gate charge,
2.03 fC/um for sg13_lv_nmos and 1.71 fC/um for sg13_lv_pmos at tt against the plan's 1.41 and
1.34. We measure with drain and source at the same voltage, where the channel holds its full
charge, because both switches end their turn-on there. The higher charge, with the drains of the
drivers' stages, raises the gate-drive loss of the first cut from 2.4 to 3.85 mW.

Bridge
------

For a pair of widths the bridge model finds the switch duty from the mean of LX over a period.
The high side conducts for the switch duty, both dead times hold LX at the reverse-conduction drop
of the peak and valley currents, and the low side conducts for the rest. A negative valley current
charges LX towards VIN instead, fully or in part. The duty and the ripple depend on each other and
are solved by half steps until the duty moves by less than 1e-9. The latch duty adds the dead
time and a turn-on delay. The loss terms are these.

- Conduction, the rms current of each interval, ripple included, in each switch's resistance.
- Gate drive of each switch and its tapered driver, at the corner's rail.
- Reverse conduction in both dead times. A negative valley current first swings LX and then
  flows through the high side.
- Switch-node capacitance at the hard turn-on of the high side. It takes the charge of the low
  side's drain from VIN and dissipates the energy of the high side's drain. A negative valley
  current pre-charges LX and shrinks the loss with the square of the swing left.
- Inductor DC loss in Rdc, and the ripple's harmonics in the ladder's resistance at each harmonic.
- The controller, 1 mA from the rail.

The driver model sizes each chain at tt from a first stage of 2 um NMOS, the smallest drawn unit,
to the switch's gate charge, with six stages for the high side and five for the low side. The
dead-time cell's logic fixes these counts, since the high-side chain must not invert and the
low-side chain must, and the taper follows from them: 3.20 and 3.29, within the limit of 4. The
PMOS of every stage is the square root of the on-resistance ratio wider than its NMOS. The chains add
the charge of their own gates and of their stage outputs' drains to the gate-drive loss, and their
off devices to the power-down leakage.

The optimiser searches the high side from 4000 to 14000 um and the low side from 800 to 4000 um.
It picks the pair with the highest efficiency at 60 mA at the worst corner, among pairs with a
duty margin of at least 0.06 below the maximum duty of 0.95 at every corner and load. The
leakage at ff_hot must stay within 9 uA for the high side and 5 uA for the drivers, the row 6
budget lines of the plan.

The model rests on four values that no bench has measured yet. The bridge benches will replace them.

.. list-table::
   :header-rows: 1

   * - value
     - used
     - reason
   * - dead time
     - 150 ps at tt and ff, 200 ps at ss
     - the deadtime cell's nominal and its allowed growth at ss
   * - turn-on delay
     - 50 ps
     - allowance for the gate passing through threshold
   * - wiring of each switch
     - 30 mohm
     - a budget for the straps and vias of the bridge
   * - driver taper
     - at most 4
     - the plan's tapered drivers

The optimum is 6840 um of sg13_lv_pmos and 2080 um of sg13_lv_nmos, the widths that the cells
draw (``DRAWN_WIDTHS`` in the sizing code, held to the optimum by a test). Its binding limit is the
duty margin at ss_hot and 100 mA. The worst efficiency at 60 mA, 84.2% at ff_hot, is bounded by the
gate drive, which grows with the width, so a wider high side only buys duty margin. The first cut
of 9000 um keeps 0.068 of margin and passes every check, but its worst efficiency is 83.3%.

The model reproduces the plan's first-cut loss table at tt and 60 mA within 5% in total.

.. list-table::
   :header-rows: 1

   * - term at tt, 60 mA, 9000 and 2000 um
     - plan, mW
     - model, mW
   * - switch conduction
     - 1.3
     - 1.35
   * - gate drive
     - 2.4
     - 3.85
   * - inductor DC
     - 0.5
     - 0.54
   * - inductor AC
     - 2.0
     - 1.30
   * - switch-node capacitance
     - 1.0
     - 0.59
   * - dead-time conduction
     - 1.2
     - 1.03
   * - controller
     - 1.2
     - 1.20
   * - total
     - 9.6
     - 9.87

The model sums the ripple's harmonics in the ladder's resistance, which levels off at Rdc plus R2,
2.36 ohm, a few hundred MHz up. That gives a lower inductor AC loss than the plan's estimate.

The bridge issue measured two of the four allowances on the extracted bridge (see the bridge note).

- The dead time was 149 and 152 ps at tt when this was written. Since the common launch it is 15 to
  20 ps on the rising edge and 71 to 132 ps on the falling one (the bridge note), against the
  sizing's 150 ps at tt, 200 ps at ss and 150 ps at ff on both.
- The wiring was 134 mohm in the high side and 236 mohm in the low side, not 30 mohm, and is 144 and
  267 mohm since the switches' Metal2 rails. With the earlier values the sizing finds no pair of widths that passes the duty margin within the leakage budget,
  and the drawn widths keep a margin of 0.050. ``signoff/pending`` lists this as
  ``plugrid:sizing:bridge_wiring``.

The driver leakage of the optimum, 4.84 uA, leaves 0.2 uA of its 5 uA line for the controller.

Loop
----

The plant is the LC filter with a current-source load, the power path's mean resistance at 60 mA
(switch duty times each switch's resistance plus the inductor's Rdc), the 10 mohm ESR and a 1 ns
comparator and latch delay. The sawtooth spans half of VDDA, so VIN over the ramp amplitude is 2 at
every corner, as O1 of the design review asks.

Both zeros sit at 0.7 of the LC resonance, 2.49 MHz, and the poles at 20 and 50 MHz. R1 is
20 kohm, Rpu is R1 over k = 0.5, and R2 is solved so that the loop crosses over at 5 MHz at tt
with an ideal amplifier. At each corner the network's resistors and capacitors move with the rppd
and cap_cmim figures of the device table, and the loop closes through the error amp of the sizing
below, modelled as one pole with its DC gain and GBW. Phase margin comes from the loop gain with
the exact delay. Droop and recovery come from the closed-loop output impedance, a ratio of
polynomials with a first-order Pade delay, summed over its residues for an ideal 60 mA step.

The worst corner for phase margin is ff_cold, with 60.0 degrees. Droop stays near 17 mV at every
corner against 135 mV, and recovery at most 170 ns against 1 us.

The loop model leaves out the second pole of the error amp, the input capacitance at its inverting
node and the 1 ns ramp of the specification's step. ``tests/test_loop.py`` lists one strict
expected failure. The test assumed that a finite amplifier needs a larger R2, but it needs 0.13%
less, since the amplifier turns the noise gain rather than shrinking it.

Error amp
---------

The pair is eight npn13G2 units of Nx 1 a side at 2.5 uA each at tt. The PTAT reference makes
every current follow T over R, so gm1 follows 1 over the rppd corner. Cc is set for 110 MHz at tt
and moves with the cap_cmim corner. The lifted common mode is (VREF + k VDDA)/(1 + k).

- The load takes the fewest 4 by 0.5 um sg13_lv_pmos units that keep VCE at or above 0.25 V at
  every corner. Below that the output conductance of a unit rises steeply at ss_hot.
- The NMOS sink sets the second stage's current, and its sg13_lv_pmos units of 4 by 0.13 um carry
  the current a unit draws at the load's VSG at tt, so the systematic offset stays under 0.2 mV.
  The stage grows until its pole, with the gate capacitance at its input and C2 plus 0.5 pF at its
  output, sits at twice the GBW at every corner.
- A point is refused when the tail drain falls under 0.15 V, when VCE falls under 0.25 V, or when
  the GBW falls under 80 MHz, at any corner.

The result is 4 load units, 17 second-stage units at 171 uA, and Cc = 1.119 pF. The GBW is
90.3 MHz at ss_hot and 92.0 MHz at ss_cold. The smallest tail headroom is 55 mV at ss_cold, and
the smallest VCE headroom 24 mV at ss_hot. The estimated DC gain is 68.4 to 70.1 dB, under the
70 dB stretch row at four corners, so that row stays open for the cell to close. The planted
fault of four times the emitters moves VOUT by 42 to 64 mV against the 22.5 mV of row 1, as B5 of
the design review asks.

Inductor ladder
---------------

``make inductor`` fits the ladder of series Rdc and L1, then L2 in parallel with R2, to 20 nH,
0.15 ohm and Q 10 at 100 MHz, with the corner of the L2 and R2 branch placed at 100 MHz. The fit
gives L1 = 18.24 nH, L2 = 3.52 nH and R2 = 2.21 ohm, and 21.76 nH at DC. ngspice AC on
``models/inductor_20n.spice`` returns 0.150 ohm at 1 kHz, and 20 nH and Q 10 at 100 MHz. Q here is
2 pi f L over Rac with the nominal L. From L and Rac at 200 MHz of the spiral, toroidal and
vertical-spiral inductors in the Comparison Summary of "Through-Silicon-Via Inductor based DC-DC
Converters", the helper gives 5.4, 8.5 and 6.1, the tabled values.

.. include:: sizing_report.rst
