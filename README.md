# fusref

fusref sizes the reference buffer and on-chip decoupling of a 10-bit, 1 MS/s SAR ADC on SKY130 against the code-dependent load of its capacitor DAC, compiles the DAC and decoupling arrays from cap_mim_m3_1 units, and proves the laid-out block in ngspice. The tool is a Python 3.11 package. The blocks it writes are signed off at transistor level after extraction.

## Set-up

On a fresh clone two commands do all the set-up.

| Command | Result |
|---|---|
| `make` | compiles `mim_unit`, `cdac8`, `cdac10` and `decap` into `build/gds`, `build/cells` and `build/lef`, and prints each array's report |
| `make test` | runs the tests with pytest, then `signoff run signoff/fusref.toml` on what `make` built |

`make views` copies the fresh SPICE and LEF views over the committed ones in `cells/` and `lef/` after a change to the compiler. Sign-off fails while a committed view differs from a fresh build.

`make coupling` extracts `cdac8` and `cdac10` with `signoff extract` and prints, for each bit, the extracted capacitance from its routing to the top plate and the DNL and INL that the weights give. It is a study of the layout and gates nothing.

## Tools the project needs

The machine provides `signoff`, Magic, Netgen, KLayout and ngspice with the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in `signoff/pending`, which are not met yet. The Python packages are klayout and pytest. `.ci/run` installs them and the Debian packages that CI uses.

## Open rows

`signoff/pending` lists every row, cell, fault and study of the specification that is not met or built yet, with its reason. `signoff/met` lists the rows that have been met. CI fails when `signoff/pending` names a row of `signoff/met`, so a met row cannot fall back to open.

## Documents

| Document | Contents |
|---|---|
| `doc/arrays.rst` | the array compiler and the cells `mim_unit`, `cdac8`, `cdac10` and `decap` |
| `doc/design_review.rst` | the findings of the design review, with the test or run that covers each |
