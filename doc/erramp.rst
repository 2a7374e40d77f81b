Error amp
=========

The cell ``erramp`` is the converter's error amplifier. An npn13G2 input pair with an sg13_lv_pmos
mirror load drives a PMOS common-source second stage, compensated by a Miller capacitor with a
nulling resistor. Its inputs are the lifted VREF and the lifted FB of "plugrid architecture",
section Error amp and its headroom, and its output VC drives the PWM modulator. It is drawn in
schematic only (``cells/erramp/erramp.sch``), and its rows are measured on the schematic until the
layout exists. The Type III network around it is the cell ``compnet``.

.. list-table:: Ports, in the order of the schematic
   :header-rows: 1

   * - port
     - function
   * - INP
     - non-inverting input, the lifted VREF
   * - INN
     - inverting input, the lifted FB, and the compnet's summing node
   * - EN
     - high runs the amplifier, low is power-down
   * - IBIAS
     - 10 uA at tt into the cell, sunk by an NMOS diode, from the bias cell later
   * - VDDA
     - 1.2 V controller rail
   * - VSS
     - ground
   * - VC
     - control voltage to the PWM modulator

Circuit
-------

- **Input pair.** Eight npn13G2 instances of Nx 1 a side, drawn as separate units so that their
  mismatch averages and the planted emitter fault fits. XQA1 to XQA8 take INN with collector ca,
  XQB1 to XQB8 take INP with collector o1, and all emitters meet at e.
- **Tail and bias.** IBIAS feeds an NMOS diode of one 4/1 um unit. The tail XMT is four such units,
  40 uA, so each side runs 20 uA, 2.5 uA a unit.
- **Load.** XMLA and XMLB are four 4 by 0.5 um sg13_lv_pmos units a side, the diode on ca.
- **Second stage.** XM2 is 40 units of 4 by 0.5 um sg13_lv_pmos with its gate on o1. The sink XMS is
  18 units of 4/1 um from the same bias, 180 uA by ratio.
- **Compensation.** The rppd XRZ (1 by 5.9 um, about 1.6 kohm) runs from o1 to z, and the cap_cmim
  XCC (23 by 23 um, about 0.80 pF) from z to VC.
- **Power-down.** EN low pulls IBIAS to ground, pulls o1 to VDDA so XM2 is off, and pulls VC low.

Sizing and what changed
-----------------------

The amplifier started from the sizing of "Sizing of buck_phase", section Error amp. The pair, tail
and load are drawn as sized. Two parts changed in the prototype runs with plain ngspice on this
netlist, before the benches were written.

.. list-table::
   :header-rows: 1

   * - part
     - sizing
     - drawn
   * - second stage
     - 17 units of 4 by 0.13 um, 171 uA at tt
     - 40 units of 4 by 0.5 um, 180 uA by ratio
   * - Miller capacitor
     - 1.119 pF
     - 0.80 pF with a 1.6 kohm nulling resistor

- The short second-stage devices needed a larger VSG at ss_cold, which put collector o1 at 0.54 V,
  under the 0.60 V the plan asks. Longer units carry the same current at a VSG near the load's.
- With the smaller Cc, the nulling resistor places its zero near the second pole. The GBW at the
  ss corners rose from about 57 to 84 MHz.

Benches
-------

Both decks are in ``benches/`` and take their bias from a stand-in of the bias cell, VT ln 8 across
an rppd bar of 0.5 by 10.31 um, copied one to one into IBIAS. It gives 10.0 uA at tt, 7.1 uA at
ss_cold, 10.8 uA at ss_hot, 8.7 uA at ff_cold and 13.1 uA at ff_hot (an operating-point probe of
the erramp_dc deck at each corner). INP sits at the lifted common mode (0.9 + 0.5 VDDA)/1.5.

.. list-table::
   :header-rows: 1

   * - bench
     - set-up
     - figures
   * - erramp_dc
     - operating point in unity feedback, VC tied to INN
     - offset_mv (VC less INP), collector_a_v and collector_b_v (ca and o1), load_vsg_v (VDDA less
       ca), tail_drain_v (e), supply_ua (all the current from VDDA, the bias stand-in's copy included)
   * - erramp_ac
     - open loop from 10 Hz to 1 GHz at 50 points a decade, AC on INP. VC reaches INN through a
       level shift and 1 Mohm, INN sits on 1 F, so the loop is closed at DC only, and VC sits near
       0.45 V, where the converter holds it, rather than at the common mode. A compnet loads VC
       with its INN pin held at the lifted level, FB at 0.9 V and PU at VDDA, so that VC sees C2
       and R2 with C1 to an AC ground
     - gain_db at 10 Hz, gbw_mhz where the gain falls through 1, pole2_mhz where the phase reaches
       -135 deg, phase_at_gbw_deg

Every run prints one warning of the kit's HBT model, "The temperature limiting function received
NaN", during the dynamic gmin stepping of the operating point. The operating point converges after
it, and the figures agree with the prototype's.

Figures
-------

The DC figures are from ``signoff sim signoff/buck_phase.toml erramp_dc erramp_ac --corner C
--schematic --samples 0 -j 1 --out build/scratch/ea_C`` of 2026-12-20, one run per corner. The AC
figures are from ``signoff sim signoff/buck_phase.toml erramp_ac --corner C --schematic --samples 0
--out build/scratch/eac_C`` of the same day, after the servo was changed to hold VC near 0.45 V.
With the first servo, which left VC at the common mode, the gain read 63.59 dB at ss_hot and
69.98 dB at ff_hot, because XM2 then had 0.16 to 0.20 V across it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - row
   * - offset, mV
     - -0.080
     - -0.093
     - -0.091
     - -0.084
     - -0.064
     -
   * - collector ca, V
     - 0.732
     - 0.629
     - 0.646
     - 0.826
     - 0.842
     - erramp_collector_a, at least 0.6
   * - collector o1, V
     - 0.713
     - 0.605
     - 0.626
     - 0.807
     - 0.831
     - erramp_collector_b, at least 0.6
   * - load VSG, V
     - 0.468
     - 0.511
     - 0.494
     - 0.434
     - 0.418
     - erramp_load_vsg, at most 0.54
   * - tail drain, V
     - 0.311
     - 0.208
     - 0.357
     - 0.253
     - 0.406
     -
   * - supply, uA
     - 278.7
     - 199.5
     - 290.2
     - 253.0
     - 362.3
     -
   * - DC gain, dB
     - 74.75
     - 76.28
     - 74.19
     - 75.22
     - 72.98
     - erramp_gain, at least 70 (stretch)
   * - GBW, MHz
     - 120.2
     - 92.5
     - 104.1
     - 137.4
     - 148.3
     - erramp_gbw, at least 80 (stretch)
   * - phase reaches -135 deg, MHz
     - 193.6
     - 177.9
     - 178.7
     - 206.3
     - 209.4
     -
   * - phase at the GBW, deg
     - -114.1
     - -108.4
     - -110.7
     - -117.8
     - -119.4
     -

The load VSG row holds at every corner, where the plan asks it only at ss_hot and 1.14 V. Collector
o1 at ss_cold has the least room, 5 mV.

The second stage draws more than its 180 uA by ratio, 230 uA at tt (an operating-point probe of
the erramp_dc deck). The sink's drain sits at VC, 1.0 V in unity feedback, where its diode sits at
0.35 V.

Mismatch
--------

``make erramp_check`` of 2026-12-20 ran erramp_dc at tt with 40 fixed-seed samples
(``signoff sim signoff/buck_phase.toml erramp_dc --corner tt --schematic --samples 40``). The
offset has a sample sigma of 1.215 mV about a mean of -0.272 mV, and the largest magnitude is
2.862 mV (sample 31), inside the 5 mV of ``erramp_offset_mc``.

Second computations
-------------------

``make erramp_check`` runs erramp_ac at tt and the 40 samples above, and ``plugrid.sim.erramp_check``
compares them with second figures. The hand gain and GBW come from the node table of the sizing's
``erramp`` module, given the drawn devices: four load units, 40 second-stage units of 4 by 0.5 um
at 180 uA, Cc of 0.80 pF and the compnet's C2 of 0.997 pF. The offset sigma is held against the
plan's probe of the pair alone, 1.3 mV for eight units a side. A relative difference is taken over
the smaller of the two figures, so the order does not matter. Its run of 2026-12-20 gave the
following.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second computation
     - difference
     - allowed
   * - DC gain
     - 74.75 dB
     - 75.12 dB by hand
     - -0.37 dB
     - 3 dB
   * - GBW
     - 120.2 MHz
     - 153.8 MHz by hand
     - 28.0%, a miss
     - 20%
   * - offset sigma
     - 1.215 mV
     - 1.3 mV for the pair alone
     - 7.0%
     - 30%

The first run, with VC at the common mode, read 71.01 dB against the same hand figure, 4.11 dB
apart. XM2 then had 0.20 V across it and 123 uS of output conductance, where the hand table takes
28 uS at 0.5 V. That probe led to the servo above.

The GBW stays a miss. The hand figure gm1/(2 pi Cc) takes the second stage's gain as large at the
crossover. A probe of the first deck read a gain VC/o1 of 7.7 at 10 MHz and 2.0 at 100 MHz, from
XM2's own output conductance with the compnet's R2 branch and C2 on VC, and the nulling resistor's
zero near the second pole moves the crossover again. The miss stands in signoff/pending.

Open items
----------

- The loop model of "Sizing of buck_phase", section Loop, takes the amplifier as one pole with the
  sizing's gain and GBW. The measured figures above are not in it yet.
- The bias current comes from a stand-in until the bias cell exists.
- The layout of ``erramp`` is a later issue, and every erramp row stands in signoff/pending for it.
