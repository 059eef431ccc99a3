# snofloor-prims

snofloor-prims is a Tcl library of Magic layout generators for SKY130 (sky130A) and, built only from them, a chopper-stabilised two-stage OTA for resistive sensor bridges. Each generator draws one Magic cell with its devices inside a closed guard ring and labels every port on metal. Every layout and netlist is built from source, and the sign-off command `signoff` judges the result.

The library holds the generators `guard_ring`, `mos_array`, `mos_block`, `pair_cc`, `mirror_cascode`, `chopper`, `clock_driver`, `cap_mim_array` and `res_xhigh_array`, the wiring procedures `wire` and `via`, three signed-off pair cells (`pair_ota`, `pair_small`, `pair_nmos`), two mirrors (`mirror_ota`, `mirror_ratio4`), two choppers (`chopper_in`, `chopper_out`), the clock driver (`clock_driver`) and four passive cells (`cap_miller`, `cap_ratio`, `res_ratio39`, `res_unit`). The chopper OTA has a schematic (`cells/ota/ota.spice`, typed out from `cells/ota/design.tcl`) on the schematics of its primitives, a hand analysis, its static and chopped benches, and a layout (`cells/ota/layout.tcl`) built from the library's generators, on whose extraction with merged fingers it is signed off. `signoff/pending` lists every item that is still open.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A tech files under `$PDK_ROOT` | running the generators and writing GDS |
| Netgen, KLayout, ngspice | run by `signoff` for DRC, LVS, extraction and benches; KLayout's Python module (`$PYTHON_EXE`) for the guard-ring check; ngspice for the kit reference of the pair check and for a test of the simulator's resistor model |
| tclsh 8.6, GNU make, patch | the build, the tests and the fault patches |
| xschem | the OTA's symbol and loop testbench, netlisted in a test |
| `unshare` (util-linux) | the in-band noise bench: each of its records runs ngspice in a new process-id namespace, since ngspice-45 seeds `trnoise` with its process id |
| ImageMagick `convert` with the DejaVu fonts | only for `doc/ota_noise_plot.tcl` and `doc/ota_datasheet_plots.tcl`, which redraw the documents' plots (through `doc/plot.tcl`) and which CI runs only as far as the drawing |
| `signoff` | the project's sign-off: its last line `SIGNOFF PASS` is the only signed-off verdict (`SIGNOFF OPEN` means every failure stands in `signoff/pending`) |

`.ci/run` installs a missing tool from Debian and the klayout module from PyPI. `signoff` and the process kit come with the machine.

## Commands

On a fresh machine, from the repository root:

```
make
make test
```

`make` builds every primitive's layout from its parameter file (`build/gds/`) and the OTA's from `cells/ota/layout.tcl` (`build/ota/ota.gds`), types out the generated netlists and the OTA's sizing report, writes the extraction of `pair_ota`, `mirror_ota`, `chopper_in` and `ota` with their parallel fingers merged (`make merged`: `signoff extract`, then `cells/merge_fingers.tcl`, into `build/merged/`), on which those cells are signed off, and runs `signoff run signoff/prims.toml` and `signoff run signoff/ota.toml`. `make test` runs the project's own tests and ends with `N passed, N failed`. `make check-rings` runs the guard-ring check on every built GDS. After `make`, `make check-pair` compares the pair's characterisation with a Pelgrom estimate and with the kit's own device, `make check-passives` compares the passive cells' capacitance, resistance and ratio sigma with hand figures from the kit, `make check-switches` compares the choppers' on-resistance and the mirrors' ratio sigma with hand figures, `make check-injection` compares the charge that `chopper_in`'s switches release with their channel and overlap charge and its input bias with one simulated edge of the extracted cell, `make check-clock` compares the clock driver's gap, edge time and phase widths with a lumped model of its stages, `make check-res-tc` simulates the temperature slope of the extracted `res_unit` at the three corners of its row with the kit's `libs.tech/ngspice` library, compares it with a hand figure from that library's coefficients and reports it against the row's band, `make compare-merged` simulates the rows of those three cells at tt on the merged extraction and on `signoff`'s own unmerged one with the same seeds and compares them (`checks/merge_compare.tcl`), and `make check-sizing` runs the OTA's benches on its schematic at tt and at the own corner `fs_hot_lv` (`signoff sim --schematic`) and compares its hand analysis, the headroom of its first stage included, with them. `tclsh checks/net_wiring.tcl build/merged/ota.spice NET ...` sums the extracted wiring capacitance of nets, and `$PYTHON_EXE doc/layout_view.py GDS PNG --table RST` draws a layout and lists its placed cells. `make offset-terms` runs the study of the OTA's offset terms (`bench/offset_terms.tcl`: a source in series with one gate of each matched group, in a copy of the netlist, at -5 mV to +5 mV, at tt, ss_cold_lv and `fs_hot_lv`) and fits each group's linear and square coefficient (`checks/offset_fit.tcl`); `make check-sizing TERMS=build/offset_terms/runs.csv` then also holds the hand analysis's square coefficient of the load to the study's, and `tclsh bench/offset_waves.tcl build/offset_terms/tt/load.5` prints the waveforms of one of its runs. The OTA's `inband` bench (`bench/inband.tcl`, a command of `signoff/ota.toml` at tt) gives the in-band noise and NEF of the chopped block from `trnoise` sources sized on its `.noise` fit; run directly, with the variables that `signoff` sets for a command (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_TEMP`) and `--held`, it keeps the chopper in phase 1 and sets its figure beside the `.noise` density, and `tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv PNG` draws the spectra that it writes (`doc/ota_noise.rst`).

The OTA's sign-off ends `SIGNOFF PASS`: every row holds on its extracted netlist at every corner, and the in-band rows `noise_inband` and `nef`, stretch rows, are printed at tt. The sign-off of the primitives ends `SIGNOFF OPEN` while the row `res_unit_tc` stands in `signoff/pending`: with the continuous models that `signoff` includes, ngspice drops the temperature coefficients of the xhigh_po body. `make check-res-tc` shows the drift with the kit's `libs.tech/ngspice` library, which applies them, but that library gives the 0p69 body a tc1 of -1.47e-3/K, and the cell reads about -1340 ppm/K, outside the row as well.

## Using the OTA

The block is the subcircuit `ota` with the pins `inp inn out ibias clk vdd vss`. Its signed-off netlist is the merged extraction `build/merged/ota.spice` that `make merged` writes; `cells/ota/ota.spice` is its schematic. It runs from 1.62 V to 1.98 V between `vdd` and `vss`, takes 5 uA into `ibias` from a source tied to `vdd`, and chops at half the frequency of `clk` (200 kHz for the plan's 100 kHz); it drives 10 pF with its inputs at VDD/2. For xschem, `cells/ota/ota.sym` is its symbol (a primitive that leaves the subcircuit to the included netlist), and `cells/ota/ota_loop_tb.sch` is the testbench of the unity-gain loop, netlisted by `xschem --rcfile cells/ota/xschemrc -n -s -q -x`, whose `.include under_test.spice` names the kit header and the netlist under test (`tests/xschem.test.tcl` compares it with the loop bench). The datasheet is `doc/ota_datasheet.rst`: pins, operating conditions, every row of `signoff/ota.toml` with its least, typical and greatest figure, and plots drawn by `doc/ota_datasheet_plots.tcl` from a run of `signoff run signoff/ota.toml`.

## Layout

| Path | Contents |
|---|---|
| `lib/snofloor/` | Tcl package `snofloor`: one Magic script for each generator and `common.tcl` |
| `cells/prims/` | a parameter file (`NAME.params`) and a schematic (`NAME.spice`) for each signed-off cell, hand-written or, for the resistor cells, typed out by `res_schematics.tcl`; `cells/build.tcl` runs a generator in Magic; `cells/merge_fingers.tcl` merges the parallel fingers of an extracted netlist |
| `cells/ota/` | `design.tcl` (device sizes), `layout.tcl` (the block's layout), `netlist.tcl` and the schematic it types out, `sizing.tcl` (hand analysis), `crossings.tcl` (the skewed crossings that the hand analysis covers), `gm_id_tables.tcl` and the tables it writes, the xschem symbol `ota.sym`, the loop testbench `ota_loop_tb.sch` and its `xschemrc` |
| `bench/` | ngspice decks, `two_states.tcl`, which runs a static OTA bench in both divider states, and `expand_fingers.tcl`, which writes each kit device of m=N as N one-finger devices (the finger-expanded stand-in of the cost table in `ci.rst`), and `offset_terms.tcl` and `offset_waves.tcl`, the offset-terms study, `inband.tcl`, the in-band noise bench, with `noise_fit.tcl` (its fit, spectra and integrals) and `ngspice.tcl` (the procedures of the command benches, which `two_states.tcl` shares) |
| `checks/` | the guard-ring check, the characterisation checks of the pair, the passive cells, the choppers, the mirrors and the clock driver, the resistor's drift with the kit's ngspice library, the sizing check of the OTA, the comparison of two values files of the merged and unmerged extraction, the fit of the offset terms, and the sum of a netlist's wiring capacitance by net |
| `signoff/` | `prims.toml`, `ota.toml`, the locked limits copied from the lock, and `pending` |
| `tests/` | `run.tcl`, the test files `*.test.tcl`, `cases/` (inputs made here), `faults/` (deliberate test bug patches), `fixtures/` (files taken from elsewhere), `misses` (known failing cases, if any) |
| `doc/` | reference manual: `prims.rst`, `ota.rst` with `ota_floorplan.rst` and `ota_layout.png` (generated by `layout_view.py`), `ota_sizing.rst` (generated), `ota_offset.rst`, `ota_noise.rst` with `ota_noise.png` (drawn by `ota_noise_plot.tcl`), `ota_datasheet.rst` with its plots and `ota_datasheet_table.rst` (written by `ota_datasheet_plots.tcl`), `ci.rst`, `crossings.rst`, `design_review.rst` |

The documents are in `doc/`: the generators and their characterisation in `prims.rst`, the OTA in `ota.rst` with its hand analysis in `ota_sizing.rst` and its chopped offset in `ota_offset.rst`, its in-band noise and NEF in `ota_noise.rst`, its datasheet in `ota_datasheet.rst`, the CI time in `ci.rst`, the corner crossings in `crossings.rst`, the design review in `design_review.rst`.
