# egret

egret is a standard-cell library for the IHP SG13G2 PDK, together with KLayout QA decks for cells that carry bias nets and ratioed stages, which the PDK's own DRC and LVS decks do not cover. The decks are proven on MOS-NDR Muller C-elements taken from "Fast and Area Efficient Multi-Input Muller C-Element Based on MOS-NDR" (Núñez, Quintana and Avedillo), re-sized for 1.2 V sg13_lv devices, and on plain cells that are set beside the nearest cells of sg13g2_stdcell.

Every cell is generated from its schematic and recipe by the egret tool, which places and routes the transistors by solving constraint models with the CP-SAT solver of OR-Tools. The library is signed off by the command `signoff`.

## Build and test

On a fresh machine, run these from the repository root:

```
make          # build the library
make test     # run the tests
```

`make` creates the venv, builds the tool, generates every cell in cells/ into build/, extracts the cells with `signoff extract`, characterises them at tt and ss with `egret char` (build/lib/) and writes their Verilog models with `egret verilog` (build/verilog/). `make test` runs `cargo test`, builds the library from source, runs the QA decks (`make qa` and `make qa-kit`), characterises the PDK's nearest cells for the comparison (`make compare`) and then runs `signoff run signoff/egret.toml`. It fails when any of these fail, and prints signoff/pending at the end.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, and `SIGNOFF FAIL` means that at least one is not. After a change to a cell, a deck or the characteriser, run `make views` to copy the built LEF, Liberty and Verilog files and the reports into lef/, lib/, verilog/ and reports/, and commit them, because the sign-off holds the committed copies equal to the rebuilt ones. doc/characterisation.rst describes the characterisation. `make char-next` characterises the cells in cells/next on their schematics into build/lib/next/, scratch Liberty files that are not committed. `make block` places and routes the block in block/ with the OpenROAD flow and checks its netlist and pin access, described in doc/block.rst. `make loadline` runs the load-line study of the MOS-NDR schematics into build/reports/loadline.md, described in doc/loadline.rst.

`make qa` runs the project's KLayout QA decks (decks/) through `egret qa` on every built cell and on the copied cells in tests/cases/, each of which breaks or just keeps one rule. `make qa-kit` runs the abutment deck on every cell of sg13g2_stdcell and writes the markers with their reasons into build/reports/qa_kit.md. doc/qa.rst describes the rules. doc/generator.rst describes the cell generator, its routing grid and the limits of its model, and doc/cpsat.rst the CP-SAT process boundary.

## Requirements

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine |
| KLayout, Magic, Netgen, ngspice | DRC, extraction, LVS and simulation, run by `signoff`; KLayout also runs the QA decks and ngspice the characterisation |
| Icarus Verilog | the tests of the generated Verilog models |
| OpenROAD, Yosys | the routed block and the Liberty checks of `signoff` |
| Rust and cargo | the egret tool |
| Python 3 with venv | the venv in .venv/ |
| OR-Tools CP-SAT | from the ortools package on PyPI, pinned in requirements.txt and installed into .venv/, for the placement and routing models (doc/cpsat.rst); it replaced z3, which placed the cells until the placement model moved to CP-SAT |
| matplotlib | from PyPI, pinned in requirements.txt and installed into .venv/, for the load-line plot |

CP-SAT runs under .venv/bin/python through tools/cpsat_solve.py, and the generator and the script refuse any ortools release other than the pinned one, because search order changes between releases and another release can give a different layout from the same source.

The PDK is found through `$PDK_ROOT/ihp-sg13g2`. CI runs `.ci/run`, which installs the packages, the venv and the Rust crates before it runs `make test`.

## Repository

| path | contents |
|---|---|
| Cargo.toml, src/ | the egret tool: the cell generator (`egret gen`), the QA deck driver (`egret qa`), the characteriser (`egret char`), the Verilog writer (`egret verilog`) and the PDK comparison (`egret compare`) |
| tools/ | cpsat_solve.py, the CP-SAT process that the generator runs (doc/cpsat.rst) |
| decks/ | KLayout QA decks |
| tech/sg13g2.toml | template, layers and the rule values that the generator uses |
| cells/ | schematic (NAME.spice) and recipe (NAME.toml) of each cell; cells/next holds cells that the generator cannot build yet |
| lef/, lib/, verilog/ | committed LEF, Liberty (tt and ss) and Verilog views, copies of the built ones |
| signoff/ | egret.toml, egret.limits.toml (the locked specification, never edited) and pending |
| doc/ | user guide and design review |
| reports/ | short reports: the cell report from the generator, the abutment deck on the PDK's cells and the comparison with the PDK's cells |
| tests/cases/, tests/fixtures/, tests/faults/ | own test inputs, inputs taken from elsewhere and deliberate-bug patches |
| benches/ | ngspice benches that the sign-off runs at every corner, and the PDK cells and table points of the comparison |
| block/ | the routed block: netlist, flow configuration, hooks and picture script (doc/block.rst) |
