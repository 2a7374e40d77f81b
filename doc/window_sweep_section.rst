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

We ran the sweep once at the seven corners on a copy of the merged netlist ``build/merged/bridge.spice``
of the main tree, written 2026-12-20 04:37 UTC::

    .venv/bin/python -m plugrid.sim.window_sweep --netlist build/window_sweep_main/bridge.spice \
      --jobs 5 --folder build/window_sweep_main/runs --report build/window_sweep_main/report.txt

It ran from 04:54 to 05:16 UTC on 2026-12-20, 287 runs of about 23 s each on one thread, five at a
time on a shared machine. The bench columns are the bridge bench's switching deck on the unchanged
netlist at 100 mA, run by the same command.

.. list-table:: Window edges in ps of dead time at the switch gates, and the bridge bench's own dead times
   :header-rows: 1

   * - corner
     - rising stress, 100 mA
     - rising stress, 117 mA valley
     - falling overlap, 100 mA
     - falling overlap, 225 mA peak
     - falling stress, 100 mA
     - falling stress, 225 mA peak
     - bench rise
     - bench fall
   * - tt
     - 74
     - 41
     - -71
     - -80
     - 127
     - 90
     - 16
     - 189
   * - ss_cold
     - 45
     - 26
     - -127
     - -134
     - 117
     - 60
     - 18
     - 222
   * - ss_hot
     - 90
     - 44
     - -117
     - -125
     - 132
     - 77
     - 17
     - 218
   * - ff_cold
     - 64
     - 37
     - -47
     - -56
     - 123
     - 92
     - 16
     - 168
   * - ff_hot
     - 118
     - 57
     - -30
     - -48
     - 135
     - 99
     - 15
     - 173
   * - sf
     - 69
     - 40
     - -63
     - -75
     - 129
     - 91
     - 17
     - 193
   * - fs
     - 87
     - 43
     - -76
     - -85
     - 126
     - 83
     - 15
     - 185

- The rising overlap edge is not reached at any corner or load. The interlock holds the rising dead
  time at 11 to 17 ps however early hs_in falls, and the input current stays flat there.
- The rising window therefore has only its stress edge, lowest at 26 ps, at ss_cold with the 117 mA
  valley. The bridge's own 15 to 18 ps lie below it at every corner.
- The falling window is -30 to 60 ps over all corners and loads, from the overlap edge at ff_hot
  and 100 mA to the stress edge at ss_cold and the 225 mA peak. The bridge's own falling dead time,
  168 to 222 ps, lies above the stress edge at every corner and both loads, where the sweep gives
  a stress of 1.9 to 2.1 V.
- The overlap edges of the falling edge are negative. The rail's 0.2 nH and the decaps carry the
  shoot-through, so the rail source sees 50 mA more only after 30 to 134 ps of overlap, and the
  definition admits that much. We did not try a definition on the bridge's own VIN current.
- At ff_cold and ff_hot, the deepest falling overlaps swept, 219 to 243 ps, lift the stress to
  1.70 to 1.78 V through the ringing rail. This is the stress the stress edge's starting point keeps out.

We ran neither Magic's full "rc" netlist nor the schematic, and the rest skews stay the same at
every corner.
