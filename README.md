# Aroset

Aroset is a sizing tool for low-power analog blocks on SKY130, written in Tcl. It turns design equations and the kit's own device data into sized xschem schematics and Magic layouts. It is being proved on betaref, an all-MOS beta-multiplier voltage reference for 3.3 V on thick-oxide devices, and later on bridgefe, a resistive-bridge front end fed from it.

At present the build carries the whole of betaref (the beta-multiplier core, the op-amp loop with M5 and R1, the output copies into R2 and the VREF port, the start-up and a four-bit temperature trim of R1) through schematic, layout and sign-off, sized by `aroset search`, `aroset tune` and `aroset size`. Aroset's measuring half is built too: gm/ID, Vgs(T) and resistor tables from ngspice sweeps of the kit's combined library, Pelgrom coefficients fitted from the kit's mismatch models, and the zero-drift solve of R1/Rs. The design notes are in doc/betaref.rst and doc/aroset.rst.

## Commands

Both commands set up and run everything on a fresh machine of the project's kind (Debian with the EDA tools and the sky130A kit under PDK_ROOT):

| Command | Does |
|---|---|
| `make` | builds the kit tables, the mismatch fits and the solve, then betaref from the committed sizing file: schematic, netlist, layout and LEF abstract, the check of the LEF's pins and the guard-ring check, and the Verilog-A model compiled by OpenVAF |
| `make test` | the views, the compiled model, the kit tables, the solve and the mismatch fits, CACE in build/cace, the Tcl tests, the sizing written again into build/sizecheck from the committed search and tune results and compared with the committed files, and `signoff run` of both blocks, then prints signoff/pending |

CI runs `bash .ci/run`, which installs the Debian packages it uses and CACE, and calls `make test`.

Other targets: `make tables`, `make mismatch` and `make solve` run one of Aroset's steps each, `make size` reruns the drift search on the tables, the tune on the schematic (both slow) and the sizing, and rewrites designs/betaref/search.tsv, tune.tsv, sizing.tcl, sizing.md and trim_rule.ctl (`JOBS=N` sets how many ngspice runs go at once; the default is the number of cores), `make views` writes the schematic, netlist, layout and LEF abstract from the committed sizing only and checks that the LEF has a PIN for every port of the netlist's subcircuit and no other (every planted fault is built this way), `make ringcheck` runs the guard-ring check on the GDS of the last build, `make headroom` prints the drain-source spans of the core stacks at the supply and temperature extremes, and `make schematic-image` draws xschem/betaref.sch into doc/betaref/schematic.png (it needs xvfb-run and ImageMagick, and is not part of CI). `make model` compiles models/betaref.va with OpenVAF into build/models/betaref.osdi. `make modeldata` writes the model data doc/datasheets/betaref/model.tsv on the extracted netlist of the last `signoff run` (about 9 minutes on 7 cores, outside CI), and `make modelfit` fits the model's coefficients to it (models/betaref_coefficients.va); the betaref design note, section Verilog-A model, says how the model is used and how well it holds.

`make datasheet` writes doc/datasheets/betaref.md, the long-form datasheet: every row of the specification and of signoff/betaref.toml with its limit, worst value, corner, margin and engine, and below the table the supply current at 125 C with the resistors' stated temperature coefficient, on the extracted netlist of the last `signoff run`, with 200 mismatch samples, VREF from -40 to 125 C in 5 C steps at every corner, and plots. It took 15 min 51 s on 8 cores on the netlist of the betaref documents landing (about 2 hours of CPU time) and is not part of CI. `make crossings` runs the op and startup benches at the 40 crossings of process, resistor corner, temperature and supply into build/datasheet/crossings.rst. Both need `make cace`, which installs CACE 2.13.0 (the newest on PyPI when the datasheet was built) from PyPI into build/cace; on Debian its Python needs the package python3-tk, because CACE loads matplotlib's Tk backend. CACE runs the decks, and plain ngspice runs every bench that CACE does not give whole and the command benches; doc/aroset.rst, section Datasheet, says how.

`tclsh bin/aroset solve --paper` prints the zero-drift ratio R1/Rs = 3.255 of the beta-multiplier reference paper, recomputed from the paper's own inputs, and `tclsh bin/aroset` lists every step.

## Sign-off

The project needs the `signoff` command, which judges what the build made (DRC, LVS, extraction, the specification's rows over corners and mismatch, and the planted faults). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list signoff/pending, with its reason.

The specifications are signoff/betaref.limits.toml and signoff/bridgefe.limits.toml, copies of locked files that are never edited here. signoff/betaref.toml adds the project's part: the cell, its views, the benches and the faults.

## Layout of the repository

| Folder | Holds |
|---|---|
| aroset/, bin/ | the tool (`tclsh bin/aroset` lists its steps) |
| designs/ | sweep_plan.tcl (what the tables and mismatch steps sweep), and for betaref the drawn schematic template betaref.sch, design.tcl (targets and choices), search.tsv and tune.tsv (written by `aroset search` and `aroset tune`), and sizing.tcl (every size), sizing.md (the sizing report) and trim_rule.ctl (the trim rule), written by `aroset size` |
| xschem/ | the schematic filled from the template and the symbol, both written by `aroset schematic` |
| layout/ | the Magic layout generator and the guard-ring check |
| lef/ | the LEF abstract of betaref, written by `make views`: its seven pins on met3 and one obstruction a layer |
| benches/ | ngspice decks that signoff runs |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| models/ | the Verilog-A model of betaref, betaref.va, and its coefficient file, which `aroset model` writes |
| doc/ | design notes, the design-review table, doc/betaref (the picture of the schematic) and doc/datasheets (the datasheet of each block with its plots) |
| tests/ | Tcl tests; tests/cases holds own inputs, tests/faults the planted test bugs, tests/misses the listed misses |
