Design review
=============

The plan of buck_phase went through one review round before any design work, with three readers
hunting faults of ordinary operation, of limits and mode changes, and of budgets. A later review
added the cases R2.1 and R2.2, a round on the revised budget, bench windows and error amp added
R3.1 to R3.3, and a round on the asymmetric dead time added R4.1 to R4.6. Every finding changed the plan, and no limit was eased. This table keeps, for each
finding, the case that fails, its severity, the fix, and the test or run that covers it. Where
that test belongs to a cell not drawn yet, the row names the cell, and the open item stands in
``signoff/pending``.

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
     - The sizing takes the ramp as half of VDDA, so VIN over the ramp is 2 at every corner
       (``tests/test_sizing_report.py``), and the pwm cell's gain holds within 5% of its tt value
       (``pwm_gain``). The converter benches start every state node from a settled table of their
       corner and load and print the drift (``tests/test_converter.py``,
       ``tests/test_converter_start.py``). The droop reads 18.5 to 21.6 mV at every corner, and
       load_step settles 0.5 us before its step (the converter note).
   * - O2
     - Steady duty at ss and 100 mA of 0.88 to 0.89 against a maximum of 0.90.
     - medium
     - Maximum duty of at least 0.95, reset one-shot of 0.5 ns or less, 9000 um high side.
     - The bridge sizing prints the latch duty at every corner and load and picks 6840 um with a
       margin of 0.060 at ss_hot and 100 mA with its 30 mohm wiring allowance
       (``tests/test_bridge_sizing.py``). The bridge measured 134 and 236 mohm of wiring, which
       left 0.050 at the drawn widths; since the switches' Metal2 rails it is 144 and 267 mohm (``tests/test_bridge_bench.py``, the bridge note,
       ``plugrid:sizing:bridge_wiring``). The steady bench prints the latch duty and its margin,
       0.071 at ss_hot and 100 mA, and the modulator's largest duty is 1 (``pwm_max_duty``).
   * - O3
     - Error-amp GBW falls to 76 to 78 MHz at the ss corners.
     - medium
     - Size for the wcs corner, 110 MHz nominal, Cc near 1.0 pF, gm2 near 3 mS.
     - The error-amp sizing sets Cc to 1.119 pF for 110 MHz at tt and refuses a GBW under 80 MHz at
       any corner. It gives 90.3 MHz at ss_hot (``tests/test_erramp_sizing.py``). The drawn erramp
       reads 92.5 to 148 MHz on erramp_ac with Cc of 0.80 pF and a nulling resistor
       (``erramp_gbw``, the error amp note).
   * - O4
     - Error-amp wake cannot meet 200 ns while the bias needs 200 ns to start.
     - medium
     - PTAT core stays on in power-down, only the mirrors are gated.
     - bias and erramp cells, erramp_wake bench (``plugrid:stretch:erramp_wake``).
   * - O5
     - VIN decap and the rail's 0.2 nH ring near 750 to 920 MHz, so devices see up to 1.9 V.
     - medium
     - Damped cap_cmim decap beside the direct part, and the binding device_stress row.
     - The bridge bench runs with the rail's 0.2 nH and 20 mohm and the planned decap, 50 pF direct
       and 150 pF through 1 ohm, and VIN stays within 1.04 and 1.40 V at every corner (``make
       bridge_bench``, the bridge note). Its stress figure, 1.41 to 1.60 V since the common launch,
       is held to 1.65 V at every corner by ``bridge_stress``. The converter's row on the steady
       bench, with the decap as bench capacitors, misses at ss_cold and ss_hot (1.754 and 1.672 V)
       on the falling edge (``buck_phase:spec:device_stress/schematic``).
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
     - The bridge gates PWM with EN at the dead-time cell's first gate. With EN low and PWM running
       the bridge draws 0.17 uA at tt and 10.7 uA of leakage at ff_hot (``make bridge_bench``). The
       pwm cell and the powerdown bench come later (``buck_phase:spec:powerdown_current``).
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
     - ``make build`` writes the project's extracted netlists of both switches and of the bridge with
       the fingers merged (``tests/test_extracted.py``, ``tests/test_switch_bench.py``). ``make
       budget`` measures the switches' cost and ``make bridge_bench`` the bridge's, 66 to 93 s per
       simulated us at the bench's 10 ps step and 33 to 40 at the budget's 100 ps step on one core.
   * - B2
     - Even at 40 s/us, CI on 2 cores needs 80 to 130 minutes.
     - high
     - Simulated time cut below 100 us, per-corner initial states, budget against 60 minutes.
     - The measured cost in the simulation budget note; the converter benches come later.
   * - B3
     - load_step steps inside its own settling time.
     - medium
     - As O1, with a proven settle before the step.
     - load_step settles 0.5 us before its step, and its drift over the 100 ns before the step is
       at most 0.16 mV at every corner (``recovery``, the converter note).
   * - B4
     - The shoot-through fault fails row 2 only at the fast corners.
     - medium
     - Efficiency under the fault printed and tracked at every corner, the bridge never weakened.
     - The deadtime cell exists and its dead time is measured at every corner (``make bridge_bench``).
       On the converter's steady bench the overlap fault costs 11 to 13 points and leaves 72.2 to
       78.3%, above 65% at every corner, a listed miss (``plugrid:fault:deadtime_overlap``, the
       converter note).
   * - B5
     - Four times the emitters on one ABBA unit moves VOUT by only 28 mV at -40 C.
     - medium
     - The fault gives every unit of one side four times its emitters.
     - The error-amp sizing prints the fault's shift of VOUT, 42 to 64 mV
       (``tests/test_erramp_sizing.py``). The drawn erramp has eight Nx 1 units a side, and the
       patch gives all eight INN units Nx 4, which moves VOUT by 42 to 68 mV (fault
       ``npn_emitters`` on ``vout_low/schematic``).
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
   * - R3.1
     - 76 us at 100 s/us is 7,600 core-seconds, 63 minutes on 2 cores before the rest of
       ``make test``, and the run table summed to 72.3 us.
     - high
     - Run table re-added to 87 us, 10 minutes kept for the rest of ``make test``, ceilings of
       70 s/us on 2 cores and 275 s/us on 8, reset from the measured wall time of ``make test`` on
       the top.
     - ``make budget`` measures the switches with one transient a run (simulation budget note).
       The cost of the assembled top and the wall time of its ``make test`` come with the top
       (``plugrid:budget:top_cost``).
   * - R3.2
     - 0.2 us of settling is about one time constant of the closed loop, so a 0.9% duty error in the
       initial state passes a 1 mV drift check and moves efficiency by about a point.
     - high
     - Drift limit 0.2 mV, efficiency corrected for the stored energy, mismatch samples settled
       0.5 us, fine-step check extended to input power.
     - The steady bench prints the drift (at most 0.16 mV on the nominal runs) and the efficiency
       with the stored energy taken out (``tests/test_converter_efficiency.py``).
       ``make converter_check`` compares each converter bench with its own 10 ps run, input power
       included (``tests/test_converter_check.py``). The mismatch samples settle 0.4 us, not 0.5,
       for CI's 60 minutes, and drift up to 2.08 mV (``plugrid:bench:steady_mc_settling``).
   * - R3.3
     - Eight units a side at 2.5 uA leave a VCE of 0.12 to 0.14 V at ss_hot with 0.50 V collectors,
       which caps the first stage's gain at 39 to 44 dB.
     - medium
     - Nx 1 units, collectors at 0.60 V or more at ss_hot (load VSG at most 0.54 V at 1.14 V), node
       table redone at 2.5 uA a unit.
     - The error-amp sizing refuses a VCE under 0.25 V at any corner and keeps 24 mV above it at
       ss_hot (``tests/test_erramp_sizing.py``). The drawn erramp holds both collectors at 0.605 V or
       more and the load's VSG at 0.511 V or less at every corner (``erramp_collector_a``,
       ``erramp_collector_b``, ``erramp_load_vsg``), and its gain is 73.0 to 76.3 dB
       (``erramp_gain``).

   * - R4.1
     - Released under load, the bridge finishes the inductor current in a body diode: 1.72 to 1.85 V
       across the high side at 36 and 165 mA, 1.72 V across the low side at 20 mA.
     - high
     - EN falling acts at the end of a high-side on-phase, the low side stays on until a zero-current
       compare, then both release; a damping switch from LX is considered with the soft-start cell.
     - The bridge holds both switches off with EN low at every corner (rows
       ``bridge_powerdown_high_side_off`` and ``bridge_powerdown_low_side_off``). The entry run under
       load comes with the power-down and soft-start cells (``plugrid:bench:powerdown_entry``).
   * - R4.2
     - The rising window was taken at ff, but ss_cold is the stress corner, and no fixed delay holds
       10 ps at ff_cold and the 1.65 V point at ss_cold.
     - high
     - Both last driver stages launched from one edge, the low side's last-stage input gating a foot
       under the high side's last pull-down; the window measured per corner and current.
     - Rows ``bridge_rise_window`` and ``bridge_stress`` at every corner under ``signoff run``;
       the window sweep at the five corners and at sf and fs (``make window_sweep``, the bridge note).
   * - R4.3
     - The falling window shrinks as one over the current, to about 121 to 133 ps at the wake's 225 mA
       peak, and no bench read the stress of wake or load steps.
     - high
     - Delay set at the peak current of ss_cold and ff_cold, short gate wiring on the high side, the
       stress printed by load_step and wake.
     - Row ``bridge_fall_window`` at every corner and the bridge bench's 225 mA figures
       (``stress_fall_225ma_v``, the bridge note). The load_step and wake figures come with those
       benches (``buck_phase:spec:droop``, ``buck_phase:spec:wake_peak_current``).
   * - R4.4
     - The merged netlist reads the rising dead time about 16 ps short of Magic's rc netlist, which
       hides some 70 mV of stress.
     - high
     - The merged netlist's wiring on nets that no port feeds corrected until the two agree within
       5 ps, the rising window held on the rc netlist at tt and ss_cold.
     - Internal nets share the resistance between their instances (``tests/test_extracted.py``, the
       note on extracted netlists). The comparison at tt and ss_cold stands in the bridge note, and
       what it leaves open in ``plugrid:check:merged_timing``.
   * - R4.5
     - The overlap fault fails row 2 at the fast corners only, and inverting a 10 to 20 ps rising
       dead time gives too little overlap to matter.
     - low
     - The fault inverts both edges into overlap by about the falling dead time, its loss is measured
       on the new cell, and the entry names the corners that catch it.
     - Fault ``deadtime_overlap`` fails ``bridge_deadtime_rise`` at all five corners under ``signoff
       run``, and ``tests/test_overlap_fault.py`` applies its patch to a copy and reads both dead times
       negative. Its loss at every corner, 17.7 to 21.4 mW against about 10 mW, is in the bridge note.
       Row 2 waits for the steady bench (``plugrid:fault:deadtime_overlap``).
   * - R4.6
     - At 20 mA a -44 mA valley lifts LX by at most 0.3 V in a 10 to 50 ps rising dead time, so the
       high side never turns on at zero voltage.
     - low
     - The claim dropped, the switch-node loss at 20 mA counted as hard switching.
     - The bridge bench prints LX and the stress of each edge at 20 mA (``lx_max_rise_20ma_v``). The
       sizing still credits a negative valley with part of its swing over a 150 ps dead time
       (``plugrid:sizing:hard_switching``).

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
