Design review
=============

The plan of buck_phase went through one review round before any design work, with three readers
hunting faults of ordinary operation, of limits and mode changes, and of budgets. A second review
of the plan added two cases. Every finding changed the plan, and no limit was eased. This table
keeps, for each finding, the case that fails, its severity, the fix, and the test or run that
covers it. Where that test belongs to a cell not drawn yet, the row names the cell, and the open
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - A ramp charged through rppd moves about 20% with R times C, so ff benches start 16 to 18 mV
       low and the load step reads a negative droop.
     - high
     - Ramp amplitude as a ratio of VDDA set by matched elements, per-corner initial conditions on
       every state node, 1 us of settling before the step.
     - pwm cell and the load_step bench, whose drift figure flags an unsettled start
       (``buck_phase:spec:droop``).
   * - O2
     - Steady duty at ss and 100 mA of 0.88 to 0.89 against a maximum of 0.90.
     - medium
     - Maximum duty of at least 0.95, reset one-shot of 0.5 ns or less, 9000 um high side.
     - hs_switch is drawn at 9000 um now (``make build``). The duty table of the bridge sizing and
       the margin printed by the steady bench come later (``plugrid:sizing:bridge``).
   * - O3
     - Error-amp GBW falls to 76 to 78 MHz at the ss corners.
     - medium
     - Size for the wcs corner, 110 MHz nominal, Cc near 1.0 pF, gm2 near 3 mS.
     - erramp cell and its erramp_ac bench (``plugrid:stretch:erramp_gbw``).
   * - O4
     - Error-amp wake cannot meet 200 ns while the bias needs 200 ns to start.
     - medium
     - PTAT core stays on in power-down, only the mirrors are gated.
     - bias and erramp cells, erramp_wake bench (``plugrid:stretch:erramp_wake``).
   * - O5
     - VIN decap and the rail's 0.2 nH ring near 750 to 920 MHz, so devices see up to 1.9 V.
     - medium
     - Damped cap_cmim decap beside the direct part, and the binding device_stress row.
     - decap cell and the steady bench (``buck_phase:spec:device_stress``); the bridge bench with
       the planned decap (``plugrid:bench:bridge``).
   * - L1
     - Wake from a charged output or with a late clock pulls 0.6 to 0.8 A through the inductor.
     - high
     - Bridge held off until the soft-start level matches FB, soft-start only after two clock
       edges, peak taken as the largest magnitude, wake from 0 V and from 0.6 V.
     - softstart cell and the wake bench (``buck_phase:spec:wake_peak_current``).
   * - L2
     - ``make buck_phase`` as a fault's build starts signoff inside signoff.
     - high
     - ``make build`` builds only, ``make buck_phase`` is ``make build`` then ``signoff run``.
     - ``tests/test_makefile.py`` reads both recipes with ``make -n``.
   * - L3
     - The soft-start clamp must sink 1.3 to 3.4 mA from the saturated second stage.
     - medium
     - Soft-start level as a second comparator input, anti-windup clamp sized for ff_cold.
     - softstart cell and its bench (``plugrid:bench:softstart``).
   * - L4
     - A free-running clock in power-down costs 126 uA per picofarad toggled.
     - medium
     - CLK gated by EN at the first gate, supply current averaged over whole periods.
     - pwm cell and the powerdown bench (``buck_phase:spec:powerdown_current``).
   * - L5
     - Maximum-duty headroom at ss_hot near 1%.
     - medium
     - As O2.
     - As O2.
   * - B1
     - An extracted netlist with every finger a device runs far slower than 40 s per simulated us.
     - high
     - Measure device count and cost on the first extracted cell, merge parallel fingers in an own
       extracted netlist, keep the controller lean, budget in per-core seconds.
     - ``make budget``, recorded in the simulation budget note. Magic extracts every finger, so the
       merged netlist is open (``plugrid:check:merged_extraction``).
   * - B2
     - Even at 40 s/us, CI on 2 cores needs 80 to 130 minutes.
     - high
     - Simulated time cut below 100 us, per-corner initial states, budget against 60 minutes.
     - The measured cost in the simulation budget note; the converter benches come later.
   * - B3
     - load_step steps inside its own settling time.
     - medium
     - As O1, with a proven settle before the step.
     - load_step bench (``buck_phase:spec:recovery``).
   * - B4
     - The shoot-through fault fails row 2 only at the fast corners.
     - medium
     - Efficiency under the fault printed and tracked at every corner, the bridge never weakened.
     - deadtime cell and its fault (``plugrid:fault:deadtime_overlap``).
   * - B5
     - Four times the emitters on one ABBA unit moves VOUT by only 28 mV at -40 C.
     - medium
     - The fault gives every unit of one side four times its emitters.
     - erramp cell and its fault (``plugrid:fault:npn_emitters``).
   * - R2.1
     - Every bench starts the PTAT core from initial conditions, so a start-up circuit too weak at
       ss_cold or on a slow rail would pass every row and never start on silicon.
     - high
     - A bench ramps VDDA from 0 V, fast and slowly, at every corner with no initial condition on
       the bias nodes, and requires the PTAT current to reach its working value.
     - bias cell and its start-up bench (``plugrid:bench:bias_startup``).
   * - R2.2
     - With 9 ohm the charged-output wake releases the bridge near 0.3 V. With 20 mA (45 ohm) after
       100 ns of power-down the output starts at 0.88 V and the release comes near 0.6 V, where a
       pre-bias comparator may lack headroom at 1.14 V and release at the wrong duty.
     - high
     - Wake runs from 0.9 V with a 45 ohm load at every corner, held to 300 mA and 5 us.
     - softstart cell and the wake bench (``plugrid:bench:wake_from_0p9``).

Rules for cells not drawn yet
-----------------------------

The two cases of the second review bind cells that do not exist yet. They are written here so
that those cells are drawn to them.

- The bias cell starts from an unpowered VDDA. A ramp from 0 V, fast and slow, at every corner and
  with no initial condition on its nodes brings the PTAT current to its working value.
- The pre-bias comparator of the softstart cell works with FB anywhere from 0 V to 0.9 V at 1.14 V
  of supply, so that a wake from 0.9 V with 45 ohm of load starts at the duty of the charged output.

We checked the arithmetic of case R2.2 against the plan. With 9 ohm and 100 nF the output decays
with 0.9 us, and the soft-start level rises about 0.45 V per us in output terms, so they meet near
0.29 V after about 0.66 us. With 45 ohm the time constant is 4.5 us and they meet near 0.6 V after
about 1.6 us. Nothing was simulated for either case, since neither cell exists.
