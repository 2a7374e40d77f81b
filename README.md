# plugrid

plugrid is a Python library of placed-and-routed analog primitives for IHP SG13G2. It places the
kit's PCells as laygo2 templates on fixed grids, falls back to klayout.db where laygo2 cannot do a
step, and proves itself on one block, `buck_phase`: a 100 MHz single-phase buck from the 1.2 V rail
to 0.9 V, signed off over corners and mismatch after extraction.

## Set-up and the two commands

On a fresh machine, from the repository's root:

```
make buck_phase     # the main job: builds every GDS and netlist, then signs off buck_phase
make test           # pytest, then signoff on the primitives and on buck_phase, then the open items
```

Both make the Python environment in `.venv` from `pyproject.toml` on first use (laygo2, numpy,
PyYAML, klayout, matplotlib for laygo2's plotting module, and pytest). `.ci/run` checks the
machine's tools and runs `make test`.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| KLayout | freezing the SG13_dev PCells into templates (`klayout -zz -r`) |
| xschem | the LVS schematics of the cells |
| ngspice 45 | benches and the cost measurement |
| Magic and Netgen | called by `signoff` |
| the ihp-sg13g2 kit under `PDK_ROOT` | PCells, rule table, layer map, models |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, which lists every row, cell, view and fault of the
specification not built yet.

## Other targets

| command | does |
|---|---|
| `make templates` | freezes the PCells into `plugrid/tech/sg13g2_templates.yaml` and `sg13g2_grids.yaml` |
| `make build` | GDS, schematic netlists and the project's extracted netlists of every cell, and the example switch; it may run `signoff extract`, never `signoff run` |
| `make budget` | times one transient of each netlist of the switch pair on one core, and compares the merged switches with Magic's netlists |
| `make bridge_bench` | runs the bridge benches on the extracted bridge at the five corners and the skewed sf and fs corners, and times 400 ns of switching on one core |
| `make pwm_cost` | counts the PWM modulator's devices and times 400 ns of switching of the extracted bridge with and without the modulator in front, on one core |
| `make pwm_check` | compares the PWM modulator's gain, duty and comparator delay at tt with a hand calculation and a 10 ps step run |
| `make erramp_check` | compares the error amp's DC gain and GBW at tt with the sizing's hand figures for the drawn devices, and the sigma of its 40 offset samples with the plan's probe of the input pair alone |
| `make converter_check` | runs steady at 60 mA and load_step at tt, and copies of them at a 10 ps maximum step, and compares their output, inductor current and input power, droop and recovery with the loop model of the drawn Type III network and the measured error amp, and the efficiency with the sizing's loss table |
| `make converter_start` | remakes the committed start table `benches/converter_start.inc` from 2 us settled runs of the converter at the five corners and three loads, eight at a time |
| `make converter_stress` | writes the bridge's VGS and VDS node pairs from its merged netlist into the steady and load_step decks |
| `make converter_cost` | counts the closed loop's devices and times 300 ns of the steady deck at tt and 60 mA on one core |
| `make converter_settled` | remakes `tests/cases/converter_settled_tt_60ma.txt`, 3 us of the steady deck's circuit at tt and 60 mA from a rough start, which the start table's entry is held to |
| `make window_sweep` | feeds the extracted bridge's driver inputs apart and sweeps each dead time at the five corners and at sf and fs, for the window between overlap and the 1.65 V stress point |
| `plugrid prim switch --dev sg13_lv_nmos --wtotal 4000 --fingers 200 --straps M3,M4 -o build/sw.gds` | one switch to GDS and SPICE |
| `plugrid prim driver --stages 6 --taper 3.196 --first 2 -o build/driver.gds` | one tapered inverter chain to GDS and SPICE |
| `python -m plugrid.checks.power_path build/gds/bridge.gds --cell bridge --net VIN=0.165 --window VIN=X0,Y0,X1,Y1 ...` | the current densities of a cell's power path, from the SG13G2 Process Specification; a net gets one window for each switch it conducts through |
| `plugrid size buck_phase` | prints the sizing tables: bridge widths, duty and losses, Type III values, error-amp currents |
| `make sizing` | the same, and writes them to `doc/sizing_report.rst` |
| `make devices` | remakes the committed device table `plugrid/sizing/device_table.csv` with ngspice at the five corners |
| `make inductor` | remakes the committed inductor ladder `models/inductor_20n.spice` |

The benches of the PWM modulator, the error amp and the converter are ngspice decks in `benches/`,
with the kit's `.spiceinit` beside them. The notes in `doc/` describe the primitives, the dead-time
cell's layout, the bridge and its figures, the PWM modulator, the error amp, the converter, the
power-path check, the extracted netlists, the measured simulation cost, the sizing and the design
review.
