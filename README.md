# fusref

fusref sizes the reference buffer and on-chip decoupling of a 10-bit, 1 MS/s SAR ADC on SKY130 against the code-dependent load of its capacitor DAC, compiles the DAC and decoupling arrays from cap_mim_m3_1 units, and proves the laid-out block in ngspice. The tool is a Python 3.11 package. The blocks it writes are signed off at transistor level after extraction.

## Set-up

On a fresh clone two commands do all the set-up.

| Command | Result |
|---|---|
| `make` | compiles `mim_unit`, `cdac8`, `cdac10` and `decap` into `build/gds`, `build/cells` and `build/lef`, prints each array's report, sizes the reference buffer and decoupling of `designs/sar10.toml` into `build/sizing/refbuf.json`, printing the sizing report, writes the schematics of `refbuf` and `cdac10_sw` into `build/cells` and the stimulus of the `wake`, `sar` and `sine` benches into `build/stimulus`, and runs the schematic's own operating-point and AC characterisation into `build/sizing/calibration.json` |
| `make test` | runs the tests with pytest, then `signoff run signoff/fusref.toml` on what `make` built |

`make views` copies the fresh SPICE and LEF views over the committed ones in `cells/` and `lef/`, and the fresh stimulus over `benches/stimulus/`, after a change to the compiler, the sizing or the netlister. Sign-off fails while a committed view differs from a fresh build.

`make tempco` runs the `wake` and `loop` benches on a copy of `refbuf` whose res_xhigh_po resistors are scaled by the kit's temperature factor at `ss_hot`, `ff_hot` and `ff_cold`, which ngspice leaves out. It stands in for the item `kit:res_xhigh_po:temperature` and gates nothing.

`make crossings` runs the `sar`, `sine`, `wake` and `loop` benches at all fifteen conditions of `designs/sar10.toml`, the five sign-off corners and the ten other crossings and skewed-process conditions that `signoff/crossings.toml` adds to the project's configuration as corners, and `wake` and `sar` again at each on a copy of `refbuf` with its res_xhigh_po scaled by the kit's temperature factor, as `make tempco` does. It then runs the 40 mismatch samples of `wake` at the condition where `enable_time` is worst among those within the sizing's reach, and prints one table of every figure against its limit, a line for each condition and law, with the worst condition of each figure. It runs outside CI and fails while a binding figure misses. What `signoff sim` printed is in `build/crossings/ngspice.txt`, `build/crossings/kit/CONDITION/sim.txt` and `build/crossings/mismatch.txt`.

`make coupling` extracts `cdac8` and `cdac10` with `signoff extract` and prints, for each bit, the extracted capacitance from its routing to the top plate and the DNL and INL that the weights give, and the top-plate parasitic, the routing coupling and the bottom plates' parasitics that the design file takes. It is a study of the layout and gates nothing.

`make speed` times the model against ngspice on the `sar` bench's conversions at `tt`, one `signoff sim` run of the bench, and prints the ratio, with the model's time on a full 1024-conversion ramp and the sizing's time at all fifteen conditions of the design. It is a benchmark, not a test, and gates nothing.

`make tables` characterises nfet_01v8 and pfet_01v8 in one and in two fingers, the DAC's input transmission gate and the buffer's bias block, its constant-gm cell and flat source, in ngspice at every process and temperature of the design's conditions, the kit's skewed corners `sf` and `fs` among them, and writes the committed tables in `tables/`. `make` reads them and never rebuilds them, so it is run only after a change of the conditions or of the kit.

The tool's commands are `python3 -m fusref load`, `model`, `size`, `netlist`, `stimulus`, `calibrate` and `crossings`, each with `--help`. `load` prints the charge that each edge of the DAC draws from `vref` for a ramp or a sine, `model` the worst reference error of the sized buffer at every condition, `size` sizes the DAC's switch bank and the buffer, `netlist` writes the schematics from the sizing result, `stimulus` writes a bench's switch controls from the model's codes, and `calibrate` measures G_m, p2, the gate pole with the mirror's lag, and C_D of the netlisted buffer, which `model --calibration` and the conversion benches' post scripts then take, and `crossings` prints the table of `make crossings` from the runs' `spec/values.csv` and the limits of the specification.

## Tools the project needs

The machine provides `signoff`, Magic, Netgen, KLayout and ngspice with the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in `signoff/pending`, which are not met yet. The Python packages are klayout, numpy, scipy and pytest. `.ci/run` installs them and the Debian packages that CI uses.

## Open rows

`signoff/pending` lists every row, cell, fault and study of the specification that is not met or built yet, with its reason. `signoff/met` lists the rows that have been met. CI fails when `signoff/pending` names a row of `signoff/met`, so a met row cannot fall back to open.

## Documents

| Document | Contents |
|---|---|
| `doc/arrays.rst` | the array compiler and the cells `mim_unit`, `cdac8`, `cdac10` and `decap` |
| `doc/model.rst` | the design file, the load sequence, the device tables, the load model and its comparison with the conversion benches |
| `doc/sizing.rst` | the sizing of the reference buffer and decoupling, with the default design's result |
| `doc/refbuf.rst` | the buffer and switch-bank schematics, the `loop`, `wake`, `sar` and `sine` benches and their figures on the schematic, and the CI budget |
| `doc/design_review.rst` | the findings of the design review, with the test or run that covers each |
