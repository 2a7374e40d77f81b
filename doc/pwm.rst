PWM modulator
=============

The cell ``pwm`` turns the control voltage VC into the bridge's PWM input. It gates the clock with
EN, makes a sawtooth whose span is a fixed fraction of VDDA, compares the sawtooth with the lower of
VC and the soft-start level SS, and holds the result in a latch. It is drawn in schematic only
(``cells/pwm/pwm.sch``), and its rows are measured on the schematic until the layout exists.

.. list-table:: Ports, in the order of the schematic
   :header-rows: 1

   * - port
     - function
   * - CLK
     - 100 MHz clock, 1.2 V CMOS
   * - EN
     - high runs the modulator, low is power-down
   * - VC
     - control voltage from the error amp
   * - SS
     - soft-start level, the second input of the comparator
   * - IBIAS
     - 10 uA into the cell, from the bias cell later and from a bench source now
   * - VDDA
     - 1.2 V controller rail
   * - VSS
     - ground
   * - PWM
     - high turns the bridge's high side on

Circuit
-------

The cell holds 79 kit devices: 35 sg13_lv_nmos, 35 sg13_lv_pmos, 5 cap_cmim and 4 rppd.

- **Clock gate and one-shot.** CLK and EN meet in a NAND, so that nothing after it toggles in
  power-down. An inverter and an rppd into a small cap_cmim delay the gated clock, and a NOR of the
  two gives the reset pulse P of 0.27 to 0.47 ns from each rising edge.
- **Sawtooth.** A PMOS charges Cramp (10 units of 0.05 pF), and P discharges it through a 12 um NMOS.
  The charging current is set by a switched-capacitor servo. A second, matched PMOS charges node X,
  which holds Cf (3 pF), and Cs (14 units) is switched onto X for the whole period and discharged
  during P. An OTA drives the gates of both PMOS until X averages VDDA/3 from three equal rppd
  units, so the current is Cs VDDA/3 fclk divided by the ripple term below. The span is
  ``k VDDA (Cs/Cramp)/(1 - a/2)`` with k = 1/3 and a = Cs/(Cs + Cf), which is 0.5 VDDA for the drawn
  values, and it moves neither with the rail nor with the R and C corners. The OTA's compensation
  capacitor Ch (2 pF) sits between the gate node and VDDA.
- **Comparator.** A PMOS input pair compares the ramp with VC and SS. VC and SS sit on two parallel
  devices of the same side, so the lower of the two carries the current and the trip is at the
  lower of the two, with no clamp current in the duty path. Diode loads feed a mirror output stage
  and an inverter with a low threshold.
- **Latch.** A NAND latch is set during a window of about 1.2 to 1.9 ns from the clock edge and
  reset by the comparator, and reset wins. The set window covers the comparator's recovery after
  the ramp's reset, so the PWM rises when the comparator releases and never while VC is below the
  valley. A skewed inverter on the ramp (threshold 0.63 V at ss_cold, above the ramp's peak at every
  corner) resets the latch too, so that a stopped clock lets the ramp run to its ceiling and holds
  PWM low even with VC at its top.
- **Power-down.** EN low pulls IBIAS and the PMOS bias off, opens the divider, pulls the servo's gate
  node to ground and pulls the comparator's output stage high, which resets the latch.

Three behaviours of the cell are worth knowing.

- The latch output is not gated by P, so VC above the ramp's peak gives a duty of 1 and the high
  side stays on. The shortest off time below that is the comparator's recovery. The maximum duty of
  at least 0.95 ("plugrid architecture", Normal operation) is met with room.
- After EN rises, the servo starts from its gate at ground, which gives too steep a ramp and too
  little duty. The OTA slews the gate to its operating point in about 1.7 us (a probe from the
  power-down state at tt, ss_cold and ff_hot, before the benches were written). The soft-start cell
  has to allow for it.
- Below about a tenth of the span the comparator does not recover within the set window, and the
  duty is 0. The error amp's output does not reach that low in regulation.

Benches
-------

The decks are in ``benches/``, each one transient from uic with the servo's gate started at 0.55 V,
which settles within the 1.2 us before the first window. They take a 100 ps maximum step with
trtol=1, and IBIAS is a 10 uA bench source.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
   * - pwm_transfer
     - duty at VC of a quarter, a half and three quarters of the span (0.125, 0.25 and 0.375 VDDA),
       below the valley and above the peak, runt_below_v, valley_v, peak_v, span_v, and gain, which is
       VDDA times the duty's slope between half and three quarters of the span
   * - pwm_dmax
     - dmax with VC at 0.75 VDDA, and stopped_pwm_max_v, the highest PWM from 100 ns after CLK stops
   * - pwm_delay
     - comparator_delay_ns from the ramp crossing VC (0.25 VDDA) to PWM falling, clock_delay_ns from
       the CLK edge to PWM rising, reset_pulse_ns
   * - pwm_softstart
     - duty_softstart with SS at 0.25 VDDA under a high VC, duty_control with VC at that level and SS
       high, softstart_error their difference
   * - pwm_powerdown
     - supply_ua, the VDDA current with EN low and CLK running, from 200 to 300 ns

The gain is taken between half and three quarters of the span because the converter's duty lies
there (0.71 to 0.88). Between a quarter and three quarters the ff_hot figure reads 10% high, because
the comparator's offset grows at low common mode.

Figures
-------

From ``signoff sim signoff/buck_phase.toml BENCH --corner C --schematic`` of 2026-12-20, one run per
bench and corner. The gain and power-down figures come from the decks as committed; the gain column
is recomputed from the printed duties with the committed formula.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - row
   * - gain
     - 2.062
     - 2.097
     - 2.042
     - 2.051
     - 2.047
     - pwm_gain, 1.959 to 2.165
   * - duty at half the span
     - 0.574
     - 0.608
     - 0.607
     - 0.553
     - 0.523
     -
   * - valley, V
     - -0.009
     - -0.007
     - -0.006
     - -0.013
     - -0.012
     -
   * - peak, V
     - 0.566
     - 0.534
     - 0.527
     - 0.602
     - 0.613
     -
   * - dmax
     - 1
     - 1
     - 1
     - 1
     - 1
     - pwm_max_duty, at least 0.95
   * - PWM after CLK stops, uV
     - 0.06
     - 0.002
     - 0.10
     - 0.05
     - 4.7
     - pwm_clock_stop, at most 50 mV
   * - comparator delay, ns
     - 0.645
     - 1.014
     - 0.976
     - 0.421
     - 0.255
     - pwm_comparator_delay, at most 1
   * - CLK edge to PWM rising, ns
     - 0.653
     - 0.835
     - 0.867
     - 0.500
     - 0.542
     -
   * - reset pulse, ns
     - 0.350
     - 0.474
     - 0.463
     - 0.267
     - 0.271
     - pwm_reset_pulse, at most 0.5
   * - softstart_error
     - 0.0001
     - 0.011
     - 0.010
     - 0.0001
     - 0.0000
     -

With VC 0.05 V below the valley the duty is 0 and PWM stays under 1.2 mV at every corner. Above the
peak it is 1.

The power-down current read 0.18 uA at ss_hot and 0.39 uA at ff_hot over the committed window. An
earlier window of 50 to 100 ns read up to 10.6 uA at ss_hot, because the servo's capacitors were
still charging, so the window was moved.

Open items
----------

- The comparator delay is 1.014 ns at ss_cold, over the 1 ns of ``pwm_comparator_delay``, and
  0.976 ns at ss_hot. It stands in signoff/pending. About 0.17 ns of it at ss_cold is the
  comparator's static offset (the trip is 10 mV late there), the rest the slow overdrive of a
  60 mV/ns ramp into the output node.
- The layout of ``pwm`` is a later issue, and every pwm row stands in signoff/pending for it.

Second computations
-------------------

``make pwm_check`` runs pwm_transfer and pwm_delay at tt and ``plugrid.sim.pwm_check`` compares the
gain with the hand calculation from the drawn Cs, Cramp, Cf and divider, the duty at half the span
with (VC - valley)/(peak - valley) from the same run, and the comparator delay with a run of the
same deck at a 10 ps maximum step, each within 5% or 0.05 ns. Its run of 2026-12-20 gave the
following.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second computation
     - difference
   * - gain
     - 2.061
     - 1.938 by hand
     - +6.4%, a miss
   * - duty at half the span
     - 0.5737
     - 0.5377 from the ramp's valley and peak
     - +6.7%, a miss
   * - comparator delay
     - 0.645 ns
     - 0.646 ns at a 10 ps step
     - -0.001 ns

The hand gain leaves out the MOS capacitance on the ramp node (the reset switch, the comparator's
input and the ceiling inverter), which makes the real ramp shallower. The duty from the ramp leaves
out the comparator's delay and the ramp's late start after the reset pulse, about 0.1 ns for each
1% of duty. Both misses stand in signoff/pending.
