# Warpipe

Warpipe is a sizing tool in Tcl 8.6. It reads a converter specification and writes sized xschem schematics and Magic layout scripts for the continuous-time first stage of a pipeline ADC on SKY130: a 4-bit flash sub-ADC, a 16-level unary DAC, an RC-lattice delay and an active-RC residue filter with a gain of 8, for an 80 MHz clock, a 10 MHz band and 1 Vppd full scale. Every block it builds is laid out, checked in DRC and LVS, extracted and simulated again over corners and mismatch by the sign-off command.

The blocks built so far are the stage without its flash (cell `stage1`): the RC lattice (cell `delay_lattice`), the residue filter (cell `residue_filter`), a fully differential Tow-Thomas biquad with a gain of 8 from the source, its two-stage Miller op-amp (cell `opamp`), the bias cell that mirrors the stage's one bias current into each op-amp (cell `bias`), and the 16-level unary DAC (cell `dac`) of thirty unit switches (cell `dac_switch`) and unit resistors. Until the flash exists, the DAC unit drives are ports of the stage. The sizing derives the op-amp's load and unity-gain requirement from the filter, so a specification with another band or gain gives another filter and another op-amp. The cells not built yet stand in signoff/pending.

## Use

    make          # gm/ID tables, sizes, schematics, netlists and layouts from spec/stage1.spec
    make test     # Tcl and Python tests, own checks and signoff run signoff/stage1.toml

`make` runs, in order:

| step | command | writes |
|---|---|---|
| gm/ID tables | `bin/warpipe tables` | build/tables/nfet_01v8.csv, pfet_01v8.csv |
| sizing | `bin/warpipe size spec/stage1.spec` | build/size/stage1.tcl, build/size/predictions.json, build/size/benches.spice (bench parameters), build/size/switch/ (the DAC switch probes), printed predictions and resistor compositions |
| schematic | `bin/warpipe schematic` | build/xschem/CELL.sch and CELL.sym for each cell of the size file (opamp, bias, residue_filter, delay_lattice, dac_switch, dac, stage1) |
| netlist | `tclsh scripts/netlist.tcl` | build/netlist/CELL.spice for each cell, with the cells it instances |
| layout | `bin/warpipe layout` | build/layout/CELL.tcl for each cell with a placement |
| GDS | Magic runs build/layout/CELL.tcl | build/gds/CELL.gds |

The drawing procedures of the layout generator are in lib/warpipe/magic.tcl, and the placement of each cell (its block rows, centre blocks, common-centroid arrays, twins, quiet nets, wide nets and rails, or for an assembly such as the residue filter or the DAC its subcells, resistor line or stacked lines of unit resistors and capacitor arrays) is in lib/warpipe/CELL_layout.tcl, which lib/warpipe/warpipe.tcl loads. The residue filter's GDS is built after the op-amp's and the bias cell's, and the DAC's after the unit switch's, which they place as subcells. `bin/warpipe layout` writes build/layout/CELL.tcl for every cell of the size file that has such a placement, so a cell is laid out by adding its placement file.

The schematics in xschem/ and the layout scripts in layout/ are generated, committed copies of build/xschem and build/layout. After a change that moves them, `make views` copies the new ones, and sign-off fails while the committed and the built views differ.

A specification is a Tcl dict file. Keys that the sizing derives (the filter's f0 and Q, the op-amp's unity-gain frequency and load) are refused by name. An unknown, missing or duplicated key, a value that is not a plain decimal number, a value out of its range or an inconsistent set (for example an OSR that does not equal the clock over twice the band) stops the tool with a message naming the key, and no output file is replaced.

## Sign-off

`signoff run signoff/stage1.toml`, called by `make test`, is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every unmet figure and every cell, fault and check not built yet.

## Tools

| tool | version |
|---|---|
| tclsh with tcllib | 8.6 |
| ngspice | 45 |
| xschem | 3.4 |
| Magic | 8.3 |
| netgen | 1.5 |
| python3 with numpy, scipy and pytest | 3.11 |
| signoff | the machine's sign-off command |

The SKY130 kit is read from $PDK_ROOT/sky130A. `.ci/run` installs the Python packages into build/venv, creates $HOME/.xschem, runs `make test` and prints signoff/pending.

## Documents

| document | contents |
|---|---|
| doc/stage1.rst | the stage: lattice, DAC, DAC layout, benches, figures and faults |
| doc/residue_filter.rst | the residue filter: circuit, sizing, unit strips, layout, benches, figures and faults |
| doc/opamp.rst | the op-amp cell: circuit, sizing, layout, benches and signed-off figures |
| doc/bias.rst | the bias cell: circuit, sizing, layout, bench and figures |
| doc/design_review.rst | design review findings and the test or run that covers each |
| doc/ci_budget.rst | measured time of each CI step |
