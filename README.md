# mild-latch

mild-latch is the read path of a soft-breakdown PUF array on SKY130 1.8 V devices, together with the Magic Tcl library of layout primitives that draws it. Its one block, `puf_sa`, is the sense amplifier of a column. It integrates the cell currents of a bitline pair on the bitline capacitance and resolves the difference into a bit with a PMOS-input StrongARM latch and a NOR2 hold latch. It has no bias, no reference and no static current path, so it is ready as soon as its supply is up and draws only leakage between reads.

## 1 Sign-off

The project is judged by the `signoff` command, which must be on PATH. It checks DRC, LVS and extraction of every listed layout, runs the benches of the specification at every corner on the extracted netlists, and plants the project's faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failing items, each of which stands on `signoff/pending` with its reason.

The specification's limits are locked in `signoff/puf_sa.limits.toml`, a copy of the shared lock that is never edited here. `signoff/puf_sa.toml` includes it and names the layouts, schematics, benches and faults.

## 2 Tools

The tools below are used. The machine image provides every one of them, and `.ci/run` installs the small Debian packages (make, Tcl with tcllib, patch) where they are missing.

| Tool | Use |
|---|---|
| signoff | sign-off of layouts, figures and faults |
| Magic 8.3 | layout generation through the kit's device generator, DRC and extraction |
| netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, and layout pictures |
| xschem | symbols, schematics and their netlists |
| ngspice | the benches |
| Tcl 8.6 with tcllib | the layout library and the own tests (tcltest) |
| GNU make | the build |
| OpenROAD | one read of the LEF views with the kit's technology LEF |
| Icarus Verilog | the behavioural model and its comparison with the array read |
| Python 3 with matplotlib | the datasheet table and its pictures |

The process kit is sky130A under the folder that `PDK_ROOT` names, which must be set.

## 3 Commands

The main job builds every layout and netlist from source and then signs them off.

    make

The own tests of the layout library run with the command below. It prints one closing line, `N passed, N failed`, and fails on any failure that is not listed in `tests/known_misses.txt`.

    make test

The pair-balance check compares the nets of each matched pair in the extracted netlist of puf_sa within 2% (`doc/pair_balance.rst`). The command below has signoff extract puf_sa and then runs the check on that netlist, with the hold-latch nets, the NOR2 stack nodes and the buffer outputs compared as point images. It fails when any item is more than 2% apart.

    make balance

signoff applies no wiring-capacitance corner to the netlist that Magic extracts, so the command bench `decision_wiring` scales every wiring capacitor of that netlist by factors taken from the kit's OpenRCX max and min rule files and runs the decision deck on the copy. The project's row `decision_time_wiring` holds it to the decision-time limit (layout report, Section 6). At tt the factor is 1.0, so that row must read exactly as `decision_time`. The project's row `decision_time_sae_edge` runs the same bench at ss and -40 C with SAE rising as a linear ramp of 1.25 ns, which is 1.0 ns from 10% to 90%, the slowest SAE edge that the datasheet allows (datasheet Section 3.1). The command below checks that decision_time_wiring reads as decision_time at tt on the values of the last full sign-off run and then prints the factors per layer and per net.

    make wiring

`make lef` writes the LEF views of puf_sa and the bank into `build/lef/` from the built GDS, and the sign-off run compares them with the committed copies in `lef/`. `make verilog` runs the committed pattern of the model array through the behavioural bank model in Icarus Verilog and compares every Q and every Q edge with the array bench's read at tt in the last sign-off run. `make datasheet` writes the specification table from the last sign-off run into `build/datasheet/` and fails if it differs from the table in `doc/datasheet.rst`. A figure alone in its cell may differ by one unit of its last decimal, because the project CI run of the release views printed a bank rail drop of 0.8106 % where the sign-off run behind the datasheet printed 0.8107 % (array report, Section 8); every other difference fails. `make pictures` draws the datasheet pictures into `build/datasheet/pictures/` with matplotlib from a virtual environment under `build/venv/`, and `make pictures PICTURES=doc/pictures` renews the committed copies.

Four benches run outside CI. `make resolution` finds the current resolution of puf_sa at tt and ss by bisection over 40 mismatch samples (`doc/resolution.rst`), and `make input_cap` measures the input capacitance of BL, BLB, RST and SAE at tt (`doc/hand/input_cap.rst`). `make bank_input_cap` measures that of the bank's RST and SAE pins on the extracted bank at tt, ss and ff (`doc/hand/bank_input_cap.rst`), and `make sae_edge` drives the bank's SAE pin from two sky130_fd_sc_hd__buf_16 at ss and -40 C with the wiring capacitors at the kit's high side and prints the SAE edge at the columns (`doc/hand/sae_edge.rst`). The crossings of the supply, temperature, process and passives ranges run with `signoff run signoff/crossings.toml` (`doc/crossings.rst`).

`make layout` builds only the GDS files. The build step of a planted fault makes only the GDS files that its check reads, for example `make -j4 build/gds/puf_sa.gds`. `.ci/run` runs `make`, then `make balance`, `make wiring`, `make verilog`, `make datasheet` and `make pictures`, then `make test`, prints `signoff/pending`, and fails unless the sign-off verdict is PASS or OPEN, every check passes and the own tests pass with no case skipped. The own tests run last because the cases on the extracted puf_sa need the build. It runs with an empty HOME.

`make array` rebuilds the 16x16 model array from its seed into `build/model/` and fails if it differs from the committed copy in `model/`. The command below reads the array of another seed with the same bench at one corner and prints its bit errors. It is a score of the design and not a gate, so CI does not run it.

    make draw SEED=7 CORNER=tt

## 4 The block

The ports of `puf_sa` are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | analog in | bitline pair of one column |
| RST | in | high: bitlines and latch reset |
| SAE | in | high: latch evaluates |
| Q | out | the bit, held until the next evaluation; at most 10 fF of load |
| VDD, VSS | supply | 1.8 V nominal; VSS is also the substrate tap |

The load on Q covers the input of a scan flip-flop and its wire. The offset, decision, idle, power-up and array benches carry this load. The latch outputs (LA, LB) and the input-pair drains (DA, DB) are labelled in the top cell for the benches.

The layout is one half cell and the same half turned by 180 degrees about the centre of the latch, so that each net of a matched pair is the exact point image of its partner (`doc/layout.rst`). The PMOS devices of both halves lie in one n-well band across the centre, enclosed by an n+ ring. The NMOS devices lie in two bands outside it, each enclosed by a p+ ring, and a metal4 strap on the axis joins the two p rings. The rings are the only taps of the block. The input pair is a common-centroid ABBA row of the diffpair primitive in each half, with end dummies tied to TAIL, which gives ABBA over BAAB for the whole block. Each side of both cross-coupled pairs has its units in their own diffusion. The turned half holds a copy of the output buffer, driven by HQ with its output open, which balances the load of the hold latch.

The bank `puf_sa_bank` places 16 columns of `puf_sa` side by side at a pitch of 10.39 um, so that neighbours share the sides of their rings, with RST and SAE on metal5 straps across the bank. VDD and VSS run on metal5 straps between the control straps, VDD on the centre line and VSS above and below it, and the bank's supply pins are those straps. VDD reaches the n rings through via stacks on the shared ring sides, and VSS reaches the metal4 strap on the axis of each column, which joins its p rings. It is 167.03 um by 32.67 um, 5456.87 um2 in the sign-off run that the library manual gives in Section 6.3, and the manual describes the bank in Section 9 (`doc/library.rst`).

## 5 Array testbench

The array testbench `xschem/array_tb.sch` holds the model array `puf_array16` (the symbol of the generated netlist `model/puf_array16.spice`), 16 single instances of `puf_sa`, 10 fF on each Q, one supply source at `{vdd}` that feeds every `puf_sa`, and the word-line, RST and SAE sources of the read cycle. Its checker in a code block compares each Q with the expected words that the array netlist carries and prints `bit_errors`, `supply_v` and `energy_fj`. `make` writes its netlist to `build/bench/array_tb.spice`, and signoff runs that netlist on the extracted `puf_sa` as the bench `array` at every corner. The array report (`doc/array.rst`) describes the bench and its results.

A designer opens and runs the bench in xschem from the project's root with the command below. The netlist then holds the schematic of `puf_sa` and the kit's tt models, in place of the extracted netlist and the corner models that signoff supplies. Netlist and Simulate in the xschem window run ngspice on it, and the checker prints its figures in the ngspice console. For another corner, change the `.lib` corner and `vdd` in the setup code block and add a `.temp` line there. The committed schematic holds no `.temp`, because signoff sets the temperature and supply of each corner itself. `PDK_ROOT` must name the folder that holds sky130A, and `PDK` must be sky130A.

    XSCHEM_USER_LIBRARY_PATH=$PWD/xschem xschem --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc xschem/array_tb.sch

## 6 Repository

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| lib/ | the Magic Tcl primitive library (`lib/mildlatch.tcl` loads it) |
| layout/ | one Magic Tcl build script per cell, and the batch wrapper `build.tcl` |
| benches/ | the ngspice decks of the offset, decision, idle and power-up rows, the resolution and input-capacitance decks, and the command benches `bank_rail.tcl` of the bank's rail drop and `decision_wiring.tcl`, which runs the decision, offset or idle deck at the kit's wiring corners, all of which signoff runs |
| model/ | the B-source model of the soft-breakdown cell, its Tcl package, the batch ngspice runner that it and the bench tests share, the array generator `puf_array.tcl`, and the generated array `puf_array16.spice` with its expected bits `puf_array16.map` |
| check/ | the pair-balance check of the extracted netlist and its ngspice AC comparison, the wiring factors of the kit's capacitance corners, the check that the wiring bench at factor 1.0 reads as the decision row, and the comparison of the behavioural model with the array read |
| verilog/ | the behavioural models of puf_sa and the bank |
| lef/ | the committed LEF views, which `layout/lef.tcl` writes |
| xschem/ | symbols and schematics of puf_sa, the 16-column bank puf_sa_bank and the primitives, the array testbench `array_tb.sch` and the array symbol `puf_array16.sym`, `make_views.tcl`, which writes the views of the bank, of the tile test instances and of the array testbench, and `netlist.sh` |
| signoff/ | the configuration, the locked limits copy, the pending list, and the configuration of the crossings run that CI does not run |
| doc/ | the datasheet with its script `datasheet.py` and its pictures, the design review record, the bench report, the layout and sizing report, the array report, the crossings report, the resolution report, the library manual, the pair-balance check and the hand checks under `doc/hand/` |
| tests/ | own tests, tests/cases (inputs written here), tests/fixtures (files taken from a run, such as the array bench log of the model comparison) and tests/faults (planted patches) |

Everything under `build/` is generated and is never committed, nor are GDS files, waveforms or extraction output.

## 7 Plan and releases

The work follows the order of mild-latch architecture, Section 5. The steps still open are the release one views (LEF, behavioural Verilog model and datasheet, with the crossings and wiring-scaled runs of every bench), the scan-chain read-out of release two with its read of the key through SO, and the uniqueness and reliability study over many simulated dies. Each of these stands on `signoff/pending` until it is built and met.

The rival mirror-input sense amplifier, built with the mirror primitive after the soft-breakdown thesis (Highly Reliable Physically Unclonable Functions, Section 4.3.2) and simulated on the puf_sa benches, is the project's own later study. It is no row of the specification, so it is named here and not on the pending list.

A release is tagged only when `signoff/pending` is empty, or holds only rows that analysis and three recorded attempts show out of reach, each printed with its best figure. A row whose reason starts with 'tool:' also holds the tag while signoff cannot serve it.
