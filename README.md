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

The process kit is sky130A under the folder that `PDK_ROOT` names, which must be set.

## 3 Commands

The main job builds every layout and netlist from source and then signs them off.

    make

The own tests of the layout library run with the command below. It prints one closing line, `N passed, N failed`, and fails on any failure that is not listed in `tests/known_misses.txt`.

    make test

The pair-balance check compares the nets of each matched pair in the extracted netlist of puf_sa within 2% (`doc/pair_balance.rst`). The command below has signoff extract puf_sa and then runs the check on that netlist, with the hold-latch nets, the NOR2 stack nodes and the buffer outputs compared as point images. It fails when any item is more than 2% apart.

    make balance

`make layout` builds only the GDS files, which is the build step of a planted fault. `.ci/run` runs `make test`, then `make`, then `make balance`, prints `signoff/pending`, and fails unless the sign-off verdict is PASS or OPEN and the pair balance passes. It runs with an empty HOME.

## 4 The block

The ports of `puf_sa` are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| BL, BLB | analog in | bitline pair of one column |
| RST | in | high: bitlines and latch reset |
| SAE | in | high: latch evaluates |
| Q | out | the bit, held until the next evaluation; at most 10 fF of load |
| VDD, VSS | supply | 1.8 V nominal; VSS is also the substrate tap |

The load on Q covers the input of a scan flip-flop and its wire. The offset, decision, idle and power-up benches carry this load, and the array bench will carry it when it is built. The latch outputs (LA, LB) and the input-pair drains (DA, DB) are labelled in the top cell for the benches.

The layout is one half cell and the same half turned by 180 degrees about the centre of the latch, so that each net of a matched pair is the exact point image of its partner (`doc/layout.rst`). The PMOS devices of both halves lie in one n-well band across the centre, enclosed by an n+ ring. The NMOS devices lie in two bands outside it, each enclosed by a p+ ring, and a metal4 strap on the axis joins the two p rings. The rings are the only taps of the block. The input pair is a common-centroid ABBA row of the diffpair primitive in each half, with end dummies tied to TAIL, which gives ABBA over BAAB for the whole block. Each side of both cross-coupled pairs has its units in their own diffusion. The turned half holds a copy of the output buffer, driven by HQ with its output open, which balances the load of the hold latch.

The bank `puf_sa_bank` places 16 columns of `puf_sa` side by side at a pitch of 10.99 um, so that neighbours share the sides of their rings, with RST and SAE on metal5 straps across the bank. It is 176.63 um by 32.67 um, 5770.5 um2 in the sign-off run that the library manual gives in Section 6.3, and the manual describes the bank in Section 9 (`doc/library.rst`).

## 5 Repository

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| lib/ | the Magic Tcl primitive library (`lib/mildlatch.tcl` loads it) |
| layout/ | one Magic Tcl build script per cell, and the batch wrapper `build.tcl` |
| benches/ | the ngspice decks of the offset, decision, idle and power-up rows, which signoff runs |
| model/ | the B-source model of the soft-breakdown cell, its Tcl package, and the batch ngspice runner that it and the bench tests share |
| check/ | the pair-balance check of the extracted netlist and its ngspice AC comparison |
| xschem/ | symbols and schematics of puf_sa, the 16-column bank puf_sa_bank and the primitives, `make_views.tcl`, which writes the views of the bank and of the tile test instances, and `netlist.sh` |
| signoff/ | the configuration, the locked limits copy, the pending list, and the configuration of the crossings run that CI does not run |
| doc/ | the design review record, the bench report, the layout and sizing report, the crossings report, the library manual and the pair-balance check |
| tests/ | own tests, tests/cases (inputs written here) and tests/faults (planted patches); files taken from elsewhere will go to tests/fixtures |

The behavioural model and the LEF views will get the folders verilog/ and lef/ when they are built. Everything under `build/` is generated and is never committed, nor are GDS files, waveforms or extraction output.
