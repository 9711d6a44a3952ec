# Mutrim

Mutrim is a library of pass-transistor and gate-diffusion-input (GDI) standard cells for two-phase
micropipelines on SKY130 (sky130A), and the Tcl tool that sizes and builds them inside Magic 8.3 in
batch mode. The cells sit in the rows of sky130_fd_sc_hd and abut its cells in every flip. The
circuits come from "Micropipelines" (Sutherland, Turing Award lecture, 1989). The plan is "Mutrim
architecture" and its review "Design review of the Mutrim plan".

This step of the library holds the five central cells, drawn, with their schematics, Verilog
models and LEF views, a cell bench at the five locked corners and a long-hold check, both on the
netlists that `signoff extract` writes, the swing bench of the GDI select, Mutrim's DRC frame, the
one-session corner switch, `mutrim views`, which characterises each cell and writes its CDL, LEF,
Liberty, Verilog views and one-page datasheet, and a bench of the held-input disturbance. It also
holds fifo4, the routed proof block that uses every cell, with its master clear, its matched
delays and its handshake test. Sizing (`mutrim size`) and fifo4's margin bench are not built yet.
signoff/pending lists everything that is still open.

## The two commands

You need a machine where Magic 8.3, ngspice 45, Netgen, KLayout, OpenROAD with OpenSTA (`sta`),
Icarus Verilog 13, Python 3.11, the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME` and the sign-off command `signoff` are installed, and `$PYTHON_EXE` names a Python
that imports KLayout's `klayout` module, which draws the layout pictures.

| command | what it does |
|---|---|
| `make lib` | the main job: builds and extracts every cell in cells/, measures the held-input disturbance, writes each cell's views and datasheet with `mutrim views` and copies them to lib/ and doc/datasheets/ |
| `make ci` | the tests: every stage below, each timed, ending with a whole signoff run |

Both start with `make setup`, which installs the Debian packages `tcl` when tclsh is missing and
`patch` when patch is missing, the tool that the tests plant their faults with, and checks that
`tcltest` loads. The handshake test's Python packages go into build/venv from PyPI,
pinned in fifo4/requirements.txt (cocotb 2.1.0 and pytest 9.2.0 with their dependencies), by
`make fifo4-setup`, which `make fifo4-test` runs; pip keeps no cache, so an empty HOME serves.
CI runs `bash .ci/run`, which installs `make` when it is missing and then runs `make ci`.
`make ci` runs these stages:

| stage | what it runs |
|---|---|
| setup | `make setup` |
| tools | checks that magic, ngspice, netgen, klayout, signoff, tclsh, openroad, sta, iverilog, vvp, stdbuf, python3, the kit's Magic rc file, `$FLOW_HOME` and `$PYTHON_EXE` with the `klayout` module are there |
| build | `make build`: every cell into build/ only, each checked in the DRC frame, so that signoff compares lib/ with a fresh build |
| extract | `make extract`: `signoff extract signoff/mutrim.toml` writes build/extracted/CELL.spice, the netlists that the benches run on |
| disturb | `tclsh benches/disturb/run.tcl`: the held-input disturbance at tt_025C_1v80 and ss_100C_1v60 on the extracted netlists, which the datasheets read |
| views | `make views-all`: `mutrim views` for every cell, as many cells and runs of each at once as there are processors, and the merged Liberty in build/lib, which signoff's liberty, arcs and rebuilt checks read |
| fifo4 | `make fifo4`: fifo4 placed and routed by ORFS into build/fifo4, with the block's picture |
| handshake | `make fifo4-test`: the reference FIFO's tests, the SDF at tt and ss, and the handshake test at each |
| delays | `make fifo4-delays MODE=check`: the matched delays as routed, at the five corners |
| clear | `make fifo4-clear`: the master clear from four power-up states at ss_100C_1v60 |
| test | `make test`: the project's own tcltest cases |
| bench | `tclsh benches/cells/run.tcl`: the cell bench at the five locked corners, on the extracted netlists and the schematics |
| hold | `tclsh benches/hold/run.tcl`: the long-hold check at ss_100C_1v60 and sf_025C_1v80 on the extracted netlists |
| signoff | `signoff run signoff/mutrim.toml`, whole |
| pending | prints signoff/pending |

On two processors (`taskset -c 0,1`) with an empty HOME, the CI run of 2026-12-21 12:18 UTC on a
clean clone at commit 04aeb3a took 21 min 48 s:

| stage | s | stage | s | stage | s |
|---|---|---|---|---|---|
| setup, tools | 0 | fifo4 | 53 | test | 291 |
| build | 32 | handshake | 8 | bench | 125 |
| extract | 4 | delays | 124 | hold | 84 |
| disturb | 55 | clear | 16 | signoff | 158 |
| views | 362 | | | | |

`make test` runs every tests/*.test in a process of its own and ends with the line
`N passed, N failed`. It exits 1 when a test fails, when a test file stops before it reports its
totals, and when no test runs. The fifo4 bench tests run OpenROAD on the routed block in
build/fifo4, so you run `make test` after `make fifo4`.

## Sign-off

The project's sign-off is the command `signoff`, which the project needs and does not contain.
`make signoff` runs it whole on what was just built. Only a last line of `SIGNOFF PASS` is signed
off. While signoff/pending holds rows the verdict is at best `SIGNOFF OPEN`, and no release is cut.
signoff/mutrim.limits.toml is the specification's part and is locked: you never edit it. It is
refreshed only from the specification's locked copy, and `signoff lock` (and every `signoff run`)
compares the two.

## Cells

| cell | function | size (um) | devices |
|---|---|---|---|
| mu_c2_1 | two-input Muller C-element: Y copies A and B when they agree and holds while they differ | 6.44 x 2.72 (14 sites) | 16 |
| mu_c2b_1 | C-element with a bubbled input B: Y copies A when A differs from B and holds while A = B | 6.44 x 2.72 (14 sites) | 16 |
| mu_exor2_1 | event XOR: Y = A ^ B, so an event on either input is an event on Y | 3.68 x 2.72 (8 sites) | 8 |
| mu_cplat_1 | capture-pass latch (Figure 12): transparent while C = P, holds while they differ, with two state bits | 8.74 x 5.44 (19 sites of unithddbl) | 30 |
| mu_gdimux2_1 | two-transistor GDI select: Y = S ? B : A, with a stated swing and no restoring inverter | 1.38 x 2.72 (3 sites) | 2 |

The cells are characterised and signed off at the five locked corners only: tt_025C_1v80,
ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80. No supply or temperature between
them is specified. Between them, at -40 C and 1.6 V, mu_gdimux2_1's high level falls below its
low level, so the select fails there (see "Matched delays" under fifo4).

mu_c2_1, mu_c2b_1 and mu_exor2_1 have the same pins, in the kit's order:

| pin | direction | layer |
|---|---|---|
| A | input | li1 |
| B | input | li1 |
| VGND | ground | met1 rail |
| VNB | p-well body | pwell label |
| VPB | n-well body | nwell |
| VPWR | power | met1 rail |
| Y | output | li1 |

**mu_c2_1** drives its storage node X through one of two transmission gates, selected by the
input B: while B = 1 the gate passes NOR(A, Y), and while B = 0 it passes NAND(A, Y). The output
inverter gives Y = !X, and a fourth inverter makes BN = !B for the gates. Whenever the element
must hold, the selected input already equals X, so no input edge reaches X unless both inputs
agree. This is the form that the second review of the plan suggests. It replaces the plan's first
form, which copied A onto X while A = B and lost its state when A fell alone with a fast edge, and
a first drawing selected by the state itself, which was four to eight times slower. Both figures
come from the cell bench's schematic studies of those forms.

The select reaches the two transmission gates over a poly strip. B's pin pad sits on the gate
of the B inverter, and that gate's poly runs 1.29 um along the channel to the gate of MNT1 and
MPT0, under the BN and NR wiring. BN reaches MNT0 and MPT1 through a pad above their
standard-Vt diffusion.

**mu_exor2_1** passes X = A ? B : !B through a transmission gate (on while A = 1) and a pair whose
sources are A and !A (on while A = 0), and restores it with an output inverter. AN reaches the
gate of MPT through a pad above its standard-Vt diffusion.

**mu_c2b_1** is mu_c2_1 with B's sense inverted, Y = C(A, !B) (Figure 8 of "Micropipelines").
The same devices on the same gates pass the other source: while B = 1 the gate MNT1, MPT1 passes
NAND(A, Y) onto X, and while B = 0 the gate MNT0, MPT0 passes NOR(A, Y). In every hold, with
A = B, the selected source already equals X, so no input edge reaches X unless A differs from B.
The layout is mu_c2_1's with ND and NR exchanged at the transmission gates' diffusion contacts.
ND runs down the gap between the diffusion islands on li1, NR crosses the gap on a met1 bridge,
and X crosses on met1. Because B drives MPT0 directly, X first falls through that standard-Vt
pfet when B falls, before BN turns MNT0 on, which makes "B falls" the cell's slowest arc at
tt_025C_1v80.

**mu_cplat_1** is the dual-latch form of Figure 12 of "Micropipelines". Latch U follows D while
C = 0 and holds while C = 1. Latch L follows D while C = 1 and holds while C = 0. Each latch
drives its storage node (U, L) through a transmission gate from D, and in the hold through a
second transmission gate from its own feedback (UF = !UB, where UB = !U), so no storage node
floats. C and CN = !C select both gates, so the source of every storage node is chosen by an
input, never by the stored state. Two transmission gates selected by P and PN = !P pass UB or
LB onto M, and the output inverter gives Q = !M = P ? L : U. The cell is therefore transparent
while C = P and holds while they differ. In two-phase use an event on C captures D in the latch
that Q shows, and an event on P passes the other latch, which has been following D, to Q.

Cd = !CN and Pd = !PN are C and P amplified by the cell's own inverter pairs, drawn now because
fifo4 takes stage k's pass control from stage k+1's Cd ("Mutrim architecture", section 6). Cd is
driven from CN, the net that switches the capture gates, so it moves one inverter delay after
them, whatever wire or buffer the router puts on the capture net outside the cell. That is the
order the hold margin relies on. Each output has its own inverter, so a load on Cd or Pd does not
slow the cell's own gates. Cd is no completion signal: it does not wait for the storage node to
settle, and the margin bench will measure by how much the order holds.

| mu_cplat_1 pin | direction | layer | use |
|---|---|---|---|
| C | input | li1 | capture control: latch U is open while C = 0, latch L while C = 1 |
| D | input | li1 | data |
| P | input | li1 | pass control: Q shows latch U while P = 0 and latch L while P = 1 |
| VGND | ground | met1 rails at 0 and 5.44 um | |
| VNB | p-well body | pwell label | |
| VPB | n-well body | nwell | |
| VPWR | power | met1 rail at 2.72 um | |
| Cd | output | li1 | C amplified |
| Pd | output | li1 | P amplified |
| Q | output | li1 | Q = P ? L : U |

**mu_gdimux2_1** passes A to Y through the standard-Vt pfet MPA while S = 0, and B through the
nfet MNB while S = 1. It has no restoring inverter, so Y reaches only a stated swing: a 0 passed
by MPA stops near the pfet's threshold, and a 1 passed by MNB stops near vdd less the nfet's
threshold. The locked rows give the swing per corner ("Mutrim architecture", section 1), and the
swing bench below measures it. signoff's logic check judges Y against the cell's levels in
signoff/mutrim.toml, vdd/2 - 0.02 V for the highest 0 and vdd/2 + 0.05 V for the lowest 1, at all
five corners. At 1.8 V these lie outside sf's VOL bound (0.87 V) and fs's VOH bound (0.96 V), so
the levels ask no more than the rows. A and B are diffusion inputs, so the gates that drive them
also drive Y's load. The cell is 3 sites wide, because a device with contacts on both sides,
kept 0.135 um from each edge, needs 0.95 um.

| mu_gdimux2_1 pin | direction | layer | shape (um) |
|---|---|---|---|
| A | input | li1 | 0.17 x 0.83, above MPA's source contact |
| B | input | li1 | 0.17 x 0.575, over MNB's source contact |
| S | input | li1 | 0.425 x 0.465, on the poly contact between the devices |
| VGND | ground | met1 rail | |
| VNB | p-well body | pwell label | |
| VPB | n-well body | nwell | |
| VPWR | power | met1 rail | |
| Y | output | li1 | 0.17 x 2.21, joining both drains |

### Devices

The pass devices carry the signal and are standard-Vt for drive. The rest are static CMOS gates
between the rails, where an off pfet leaks from VPWR, so their pfets are high-Vt.

| cell | pfet | model | job | why this model |
|---|---|---|---|---|
| mu_c2_1 | MPT0, MPT1 | pfet_01v8 | transmission gates onto the storage node X | pass device: it drives X, and its leakage flows only between signal nodes |
| mu_c2_1 | MPI | pfet_01v8_hvt | inverter BN = !B | static gate on VPWR |
| mu_c2_1 | MPNA, MPNY | pfet_01v8_hvt | pull-ups of ND = NAND(A, Y) | ND holds X's level in a hold with B = 0 |
| mu_c2_1 | MPRY, MPRA | pfet_01v8_hvt | pull-up stack of NR = NOR(A, Y) | NR holds X's level in a hold with B = 1 |
| mu_c2_1 | MPO | pfet_01v8_hvt | output inverter Y = !X | static gate on VPWR, and it holds Y |
| mu_exor2_1 | MPT, MPB | pfet_01v8 | pass B and !A onto X | pass devices, as above |
| mu_exor2_1 | MPA | pfet_01v8_hvt | inverter AN = !A | static gate on VPWR |
| mu_exor2_1 | MPO | pfet_01v8_hvt | output inverter Y = !X | static gate on VPWR |
| mu_c2b_1 | MPT0, MPT1 | pfet_01v8 | transmission gates onto the storage node X | pass devices, as in mu_c2_1 |
| mu_c2b_1 | MPI, MPNA, MPNY, MPRY, MPRA, MPO | pfet_01v8_hvt | B inverter, NAND and NOR pull-ups, output inverter | as in mu_c2_1; here ND holds X in a hold with B = 1 and NR with B = 0 |
| mu_cplat_1 | MPUD, MPUF, MPLD, MPLF | pfet_01v8 | transmission gates onto the storage nodes U and L | pass devices, as above |
| mu_cplat_1 | MPMU, MPML | pfet_01v8 | transmission gates of the output select onto M | pass devices, as above |
| mu_cplat_1 | MPCI, MPPI, MPCD, MPPD | pfet_01v8_hvt | inverters CN, PN, Cd and Pd | static gates on VPWR |
| mu_cplat_1 | MPUI, MPLI | pfet_01v8_hvt | inverters UB = !U and LB = !L | they hold a latch's level in a hold and drive the output select |
| mu_cplat_1 | MPUK, MPLK | pfet_01v8_hvt | feedback inverters UF = !UB and LF = !LB | they drive a storage node in a hold |
| mu_cplat_1 | MPO | pfet_01v8_hvt | output inverter Q = !M | static gate on VPWR, and it holds Q |
| mu_gdimux2_1 | MPA | pfet_01v8 | passes A onto Y while S = 0 | pass device: it drives Y from A, and its leakage flows only between signal nodes |

Every nfet is nfet_01v8, L = 0.15 um. The netlists that `signoff extract` writes name the same
models.

### Template

| item | value |
|---|---|
| row | 2.72 um on the 0.46 um site unithd, no taps: place the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 beside the cells |
| rails | met1, 0.48 um wide, centred on the top and bottom edges, with li1 rails beneath |
| n-well | -0.19 to 2.91 um in y, 0.19 um past each side, as in the kit |
| implants | nsdm -0.19 to 1.015 um and psdm 1.355 to 2.91 um across the whole cell, hvtp 1.25 to 2.72 um with a hole over the standard-Vt pfets, drawn as Magic mask hints |
| devices | nfet_01v8, pfet_01v8 (pass pfets) and pfet_01v8_hvt (the rest), L = 0.15 um, start widths 0.42 um |
| pins | li1 |

The hd row carries hvtp from 1.25 um to the top edge across every cell, so a standard-Vt pfet
sits in a hole in hvtp. The hole opens downward through hvtp's lower edge and stays under a strip
of hvtp 0.38 um tall along the whole top edge (2.34 to 2.72 um), so no hvtp edge of the hole meets
the row boundary. A hole that reached the top edge would face the flipped row above, which can sit
at any site offset, and fails hvtp.1 or hvtp.2 at some offsets. The standard-Vt diffusion
therefore lies lower than the high-Vt one:

| item | mu_exor2_1 | mu_c2_1, mu_c2b_1 | mu_gdimux2_1 |
|---|---|---|---|
| hole in hvtp (x, um) | 0 to 1.70, open at the left edge | 1.20 to 2.80 | 0.435 to 0.945 |
| standard-Vt diffusion (y, um) | 1.59 to 2.01 | 1.59 to 2.01 | 1.59 to 2.01 |
| high-Vt pfet diffusion (y, um) | 2.065 to 2.485 | 2.065 to 2.485 | none |

A standard-Vt gate keeps 0.18 um from hvtp (hvtp.4), so it ends at or below 2.16 um. A poly
contact keeps 0.235 um from p-diffusion (licon.9 with psdm.5a). In mu_exor2_1 the pad of B's gate
lies below the standard-Vt diffusion, which puts the diffusion's lower edge at 1.59 um. mu_c2_1
uses the same heights.

### Double-height template

mu_cplat_1 stands on two hd rows, on the kit's site unithddbl (0.46 by 5.44 um, defined in the
kit's technology LEF). Its LEF names SITE unithddbl. OpenROAD places such cells with
`initialize_floorplan -additional_sites unithddbl` (ORFS: ADDITIONAL_SITES).

| item | value |
|---|---|
| rows | the lower row is the hd template, the upper row is its mirror about the middle |
| rails | VGND on both outer edges (0 and 5.44 um), VPWR on the shared middle rail (2.72 um), met1 0.48 um wide. The li1 under the middle rail is cut where signals cross between the rows |
| n-well | one well across the middle, 1.305 to 4.135 um in y, 0.19 um past each side |
| implants | nsdm -0.19 to 1.015 um and 4.425 to 5.63 um, psdm 1.355 to 4.085 um, hvtp 1.25 to 4.19 um with holes over the standard-Vt pfets |
| standard-Vt diffusion (y, um) | lower row 1.59 to 2.01, upper row 3.43 to 3.85 |
| high-Vt pfet diffusion (y, um) | lower row 2.065 to 2.485, upper row 2.955 to 3.375 |
| hvtp holes (x, um) | 1.45 to 3.00 in both rows (the latches' transmission gates), 5.70 to 7.35 in the lower row (the output select) |

Inside the cell the middle is no row boundary, but the holes still stay under hvtp from 2.34 to
3.10 um, as in the single-height cells, and no hole reaches a side edge. C, CN, P and PN each run
in one poly column through all four diffusion rows, so those controls cross the middle without
a contact.

### Stretch handles

Each sizable device carries one stretch handle, which the sizing step will move. A handle is an
rlabel on Magic's `comment` layer, so it makes no geometry, no net and no pin.

| part | convention |
|---|---|
| name | `h.DEVICE.DIR`, where DEVICE is the schematic's device name without its leading X (`h.MNO.n`) |
| box | the 0.005 um strip at the device's inner diffusion edge, which faces the middle of the cell, from the centre of one neighbouring contact to the other (to the diffusion's end where it has no contact) |
| direction | `n` for an nfet, whose edge moves up, and `s` for a pfet, whose edge moves down. A positive change widens the device. In the upper row of a double-height cell, which is mirrored, an nfet's edge moves down (`h.MNCI.s`) and a pfet's up (`h.MPCI.n`) |
| layers moved | diffusion and the transistor channel only (ndiff, pdiff, scnmos, scpmos, scpmoshvt). Contacts, li1, poly and metal stay put, so a stretch never moves a contact off its diffusion or into a rail |

`make layout` checks that every device of the schematic has exactly one handle and every handle
names a device. The stretch itself comes with the sizing step. Until then `make layout` refuses a
sizes file that changes any width.

### Known weaknesses

| cell | weakness | pending row |
|---|---|---|
| mu_c2_1 | MPT0 and MPT1 can widen by 0.105 um at most, to 0.525 um: their lower edge can move from 1.59 um down to 1.485 um, where the n-well's 0.18 um enclosure ends | known:std_vt_width |
| mu_exor2_1 | MPT can widen by 0.105 um at most, like mu_c2_1's. MPB cannot widen, because B's poly pad lies 0.235 um below its diffusion | known:std_vt_width |
| mu_c2b_1 | the standard-Vt pfets are mu_c2_1's, with the same limits | known:std_vt_width |
| mu_cplat_1 | MPUD, MPML and MPMU can widen by 0.105 um at most. MPUF, MPLD and MPLF cannot widen, because the poly pads of CN and C lie 0.235 um from their diffusions | known:std_vt_width:mu_cplat_1 |
| mu_cplat_1 | 47.5 um2 for 30 devices: the breaks between diffusions and the two crossings of the middle (D and LB) cost width; the start layout is not compacted | none: sizing and a later redraw |
| mu_gdimux2_1 | MPA can widen by 0.105 um at most, to 0.525 um | known:gdimux_width |
| mu_gdimux2_1 | when S moves while A = B, neither device conducts and S's edge pushes the floating Y past the rail, up to 0.12 V above VPWR at ff_n40C_1v95; no check bounds it | known:gdimux_overshoot |
| mu_gdimux2_1 | the swing rows pass by 12 to 26 mV only, at start widths | none: the rows pass |

Weaknesses of the checks themselves:

| check | weakness |
|---|---|
| DRC frame | the rows above and below a single-height cell hold only its own copies, and the kit cells stand beside it in N only. Beyond the outer edges of a double-height cell the only single-height neighbour is the kit's inv_1 |
| DRC frame | KLayout runs with no time-out, so a hung KLayout hangs the build |
| benches | ngspice runs have no step or time limit, so a hung run hangs the bench (pending row plan:test:ngspice_crash) |
| benches | an extracted netlist counts as stale only against build/mag/CELL.mag, so an edited cells/CELL.mag that is not built yet goes unseen |
| characterisation | mu_cplat_1's five sessions, with their 3 x 3 setup and hold tables and pulse widths, are most of the views stage's work (pending row known:views_time) |
| characterisation | mu_cplat_1's Q moves only together with Cd when C moves it, so its internal energy from C counts Cd's share too (pending row known:cplat_energy) |
| characterisation | the delay tables are 5 by 5 and the setup and hold tables 3 by 3; signoff's arcs check holds one grid point and each sharp bend, not every point |

## Sources and the build

| path | contents |
|---|---|
| cells/CELL.mag | hand-placed start layout with its stretch handles |
| cells/CELL.spice | schematic, written apart from the layout, widths as parameters |
| cells/CELL.v | behavioural model |
| sizes/CELL.sizes | chosen widths, `DEVICE WIDTH_UM` a line (none yet) |
| build/cells/CELL.spice | the schematic with the widths substituted, by tcl/schematic.tcl |
| bin/mutrim | the Mutrim command: starts Magic in batch mode with tcl/mutrim.tcl, which runs `mutrim views` (tcl/views.tcl, with tcl/cdl.tcl, tcl/lef.tcl, tcl/liberty.tcl and tcl/verilog.tcl) |
| cells/CELL.views | the cell's model for characterisation: its function as a state machine, its Liberty function groups, its leakage pins, its nearest kit cell and, for mu_cplat_1, its setup and hold constraints and storage nodes |
| tcl/model.tcl, tcl/characterise.tcl, tcl/liberty_writer.tcl | the model reader and its walk, the characteriser's session and kit decks, and the Liberty writer |
| benches/kit/ | models of kit cells whose function differs from the cell they stand beside (dlxtp_1) |
| doc/datasheets/CELL.md | committed datasheets, copies that `make lib` makes of build/views/CELL/CELL.md |
| build/mag/CELL.mag, build/lef/CELL.lef, build/gds/CELL.gds | the layout as built, its LEF and its GDS, by tcl/layout.tcl inside Magic |
| build/views/CELL/ | the views that `mutrim views` writes |
| build/lib/ | the merged Liberty a corner, by tcl/merge.tcl |
| lib/lef/CELL.lef | committed LEF, a copy of build/lef made by `make lib` |
| lib/cdl/CELL.cdl, lib/verilog/CELL.v, lib/mutrim__CORNER.lib, lib/mutrim_gdi__CORNER.lib | committed views, copies that `make lib` makes of build/views and build/lib |
| build/extracted/CELL.spice | the netlist that `make extract` extracts from build/mag/CELL.mag; the benches run on it |
| build/frame/CELL/ | the DRC frame of the last build: its GDS, errors and KLayout report |
| tcl/spice.tcl | the ngspice job runner, log reader and judge that the benches share. A run's ngspice.log holds ngspice's standard output, then its standard error, because a note on standard error, such as gmin stepping, split a figure line of the output when both shared the pipe |
| tcl/session.tcl | the one-session corner switch: the session's models, the run-time corner copies and the check of a session's log |
| tcl/frame.tcl, tcl/hints.tcl | the DRC frame, and the checks of mask hints and standard-Vt gates |
| benches/cells/ | the cell bench; reports/cell_bench.md is its last run |
| benches/hold/ | the long-hold check; reports/long_hold.md is its last run, and reports/long_hold_schematic.md its last run on the schematics |
| reports/redraw_arcs.md | the arcs before and after the standard-Vt redraw |
| cells/CELL.views | the cell's function as a small state machine, its one-line summary and its nearest kit cell, which the characteriser walks |
| tcl/model.tcl, tcl/characterise.tcl, tcl/liberty.tcl | the views files' reader and walk, the characteriser and the Liberty writer |
| tcl/datasheet.tcl | the datasheet writer, which mutrim views runs last |
| scripts/layout_picture.py | the datasheets' layout picture, drawn with KLayout's Python module |
| benches/disturb/ | the held-input disturbance; reports/disturbance.md is its last run, and build/disturb/disturbance.dict its figures for the datasheets |
| benches/gdiswing.sp | the swing bench of mu_gdimux2_1, run by signoff for the locked rows gdimux_vol_* and gdimux_voh_* |
| tests/faults/ | the planted faults of the [[fault]] entries in signoff/mutrim.toml, patches whose first lines say they are deliberate test bugs |
| fifo4/fifo4.v, fifo4/config.mk, fifo4/fifo4.sdc, fifo4/keep.tcl | fifo4's netlist, its ORFS settings, its constraints (no clock) and the instance guard that ORFS sources after the power grid |
| fifo4/block.tcl | `make fifo4`'s checks: the cells' views before the flow, the kept instances after it, the block's figures |
| fifo4/sdf.tcl, fifo4/annotation.py, fifo4/fifo4_top.v, fifo4/handshake.py, fifo4/run_handshake.py, fifo4/reference.py | the handshake test: the SDF writer, the annotation proof, the test bench top, the cocotb test, its runner and the reference FIFO |
| tests/test_reference.py, tests/test_annotation.py | the reference FIFO's and the annotation proof's pytest cases, on tests/cases/fifo4 |
| benches/fifo4/ | the routed block's SPICE netlist (netlist.tcl), the matched-delay run (delays.tcl) and the master clear run (clear.tcl), with their shared procedures (fifo4.tcl); their reports go to build/fifo4/delays.md and clear.md |
| build/fifo4/ | the routed block (6_final.odb, .gds, .def, .spef, .v), its picture fifo4.png, the SDFs and the handshake runs; the flow's own files are in build/fifo4/flow |
| doc/design_review.rst | the project's review table |

`make layout CELL=mu_c2_1` builds one cell in about 10 s, most of it the DRC frame below. A
missing cell, a sizes line naming a device the schematic lacks, a width off the 0.005 um grid or
below the kit's least, and a garbled line each fail with a message naming the file and line. So do
a .mag that does not start with `magic` or end with `<< end >>`, and a standard-Vt gate nearer
than 0.18 um to the hvtp hint or 0.36 um to a high-Vt gate. Magic's own hvtp.4 rule compares
device types only and never sees the hint, so the build checks that itself.

`make layout` writes the sized schematic first. You can write it alone from the project root:

    tclsh tcl/schematic.tcl CELL

It drops the subcircuit's width parameters and gives each `{w_DEVICE}` the width from
sizes/CELL.sizes, or the start width where sizes/ gives none.

Magic exits 0 even when a script fails, so `make layout` reads the outcome from
build/log/CELL.layout.status. The file holds the build's report lines, then a last line
`layout CELL: ok` or an error. `make layout` fails unless it finds the ok line.

Before Magic loads cells/CELL.mag, the build checks that the file is whole and that its
FIXED_BBOX holds four values. Magic 8.3.629 crashed with a segmentation fault in one load in six
of a FIXED_BBOX of three values (tests/frame.test, frame-bbox-cut, in the CI run of 2026-12-21
13:16 UTC and in 1 of 6 runs of that case alone), where the test expects the frame's message.

Every ngspice run of the benches and of `mutrim views` has a folder of its own that holds
everything needed to repeat it. You repeat a run with `ngspice -b DECK` in that folder.

### DRC frame

`make layout` ends by checking the built cell in Mutrim's DRC frame (tcl/frame.tcl), the check
that `mutrim size` will run on every candidate ("Mutrim architecture", section 4.1, step 2). The
frame places the cell in rows of the hd template and fails the build on any error from Magic's
full DRC or from the kit's KLayout deck. No rule is waived.

| placement | what stands beside the cell |
|---|---|
| beside itself | a copy in N\|N, N\|FN and FN\|N |
| beside the kit | sky130_fd_sc_hd__tapvpwrvgnd_1 on one side and sky130_fd_sc_hd__inv_1 on the other, both ways round |
| row above | a row of its copies, flipped (FS) and flipped and mirrored (S), sharing VPWR, at every site offset 0 to n-1 of an n-site cell |
| row below | the same, sharing VGND |

Every row ends in a tap, so that Magic's latch-up rules LU.2 and LU.3 find one within 15 um. An
n-site cell takes 4n + 5 placements: 37 for mu_exor2_1 and 61 for mu_c2_1.

A double-height cell gets frames of its own:

| placement | what stands beside the cell |
|---|---|
| beside itself | a copy in N\|N, N\|FN, N\|FS, N\|S, FN\|N, FS\|N and S\|N |
| beside the kit | sky130_fd_sc_hd__tapvpwrvgnd_1 on one side and sky130_fd_sc_hd__inv_1 on the other in both rows (N below, FS above), both ways round |
| rows above | double-height copies in N, FN, FS and S at every site offset 0 to n-1, and a normal row of inv_1 in N and FN at offsets 0 to 2 |
| rows below | double-height copies in FS and S at every offset, and a flipped row of inv_1 in FS and S at offsets 0 to 2 |

A copy below in N or FN meets the cell's lower edge with its own upper edge, the same pair of
edges at the same offsets as a copy above in N or FN seen from the copy, so those two flips are
placed above only. An n-site double-height cell takes 6n + 21 placements, 135 for mu_cplat_1. A
trial mu_cplat_1 with n-diffusion 0.065 um from its top edge (tests/cases/frame) fails
difftap.3 against copies above in FS at offsets 0, 1 and 18 sites and in S at 1 and 2, and
nowhere else.

| check | how it runs |
|---|---|
| Magic | drc(full) on a flat copy of all placements |
| KLayout | sky130A_mr.drc with FEOL, BEOL and off-grid checks, one thread, on the GDS that Magic writes |

You need the KLayout deck for hvtp.1 and hvtp.2, which Magic's rules lack, and for the implants,
which the cells draw as mask hints. Magic writes the frame's GDS without its hierarchical fill
shapes, because those bridge implant gaps between neighbours and would hide the errors that a
placed row shows.

Each error names its rule, its placement and its place in the cell's own um, from the cell's
origin:

    frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) at offset 3 sites, row above flipped (FS), at (1.540, 2.720) um, by KLayout

An error that KLayout finds within the cell is named "in the cell itself, so in every frame", and
one outside every placement is named unmapped. Every error counts. The build report lists the
first 40, and build/frame/CELL holds all of them in CELL__frame.errors, with the frame's GDS, the
KLayout report and its log. A missing kit cell, tool or report, a report cut short or missing a
group of the deck, and a cell that is not one or two rows high and a whole number of sites wide
each fail the build. The frame takes about 8 s for mu_exor2_1, 10 s for mu_c2_1 and 17 s for
mu_cplat_1 on an idle machine, mostly KLayout, which runs beside Magic's DRC.

The frame stands in for signoff's abutment check at the offsets that check leaves out: signoff
places the flipped row above at one offset. A trial mu_exor2_1 whose hole reaches the top edge
(tests/cases/frame) fails the frame at offsets 3, 4, 5 and 7 of the flipped row above and 0, 2, 3
and 7 of the flipped and mirrored one, and passes at the others. signoff/pending keeps this as a
'tool:' row.

### Magic's mask-hint message

Loading a cell, Magic 8.3.629 prints "Mask-hint property number of values is not divisible by
four. Truncated." once for every complete rectangle of a mask hint, and drops a trailing partial
rectangle without a message of its own. The kit's sky130_fd_sc_hd__tapvpwrvgnd_1 draws the same
message, so the text says nothing about a cell. `make layout` therefore reads each `MASKHINTS_`
line of cells/CELL.mag itself. It fails on a value that is not an integer or a count that is not
a multiple of four, and checks that the region Magic holds after loading is the file's region. Its
report gives the rectangles per layer, for example `NSDM 1, PSDM 1, HVTP 3`.

Magic reads a hint written with the keyword `dimension` instead of `string` without the message,
but then crashes in `gds write`, so the cells keep `string`.

## mutrim views

`mutrim views CELL` writes a cell's views into build/views/CELL/. Like every Mutrim command it
runs inside Magic: bin/mutrim starts Magic in batch mode with tcl/mutrim.tcl. You build and
extract the cell first:

    make layout CELL=mu_c2_1
    make extract
    bin/mutrim views mu_c2_1
    bin/mutrim views mu_c2_1 -corners tt_025C_1v80,ss_100C_1v60 -jobs 2

`make views CELL=mu_c2_1` runs the same, with CORNERS=... and JOBS=N passed as -corners and
-jobs. `bin/mutrim help` prints the usage.

| file | contents | made from |
|---|---|---|
| CELL.cdl | the cell in the form of the kit's sky130_fd_sc_hd.cdl: .SUBCKT with the schematic's ports in order, *.PININFO, one M line a device with the kit's model name and W and L in um, .ENDS | build/cells/CELL.spice and the port directions of cells/CELL.v |
| CELL.lef | Magic's `lef write` with every shape, each pin its whole pad, and tcl/lef.tcl's cuts: an `mcon` rectangle in OBS for each of the cell's mcon contacts and a `via` rectangle for each via1 cut, because Magic's LEF has no cut layers and a router that does not see them puts its vias too close (mcon.2). `make layout` writes build/lef the same way | build/mag/CELL.mag |
| CELL__CORNER.lib | one complete single-cell Liberty a corner, named like the kit's, written by the characteriser, whose runs go to build/runs/views-CELL | build/extracted/CELL.spice |
| CELL.v | cells/CELL.v with a specify block before endmodule | cells/CELL.v and CELL__tt_025C_1v80.lib |

| option | default | effect |
|---|---|---|
| -corners LIST | all five locked corners | the named locked corners, comma-separated, tt_025C_1v80 among them |
| -jobs N | 1 | ngspice runs at once |

Once its input checks pass, the command clears build/views/CELL, so the folder holds only what
the last run wrote. It prints a line for each file it writes and ends with
`mutrim views CELL: ok` or `mutrim views CELL: error: ...`. Magic exits 0 even after a Tcl error, so tcl/mutrim.tcl writes
the progress lines and that last line to build/log/mutrim.views.CELL.status, and bin/mutrim
exits 0 only when the file's last line is the ok line. A missing status file means Magic stopped
first, and fails too.

Each specify path `(A => Y) = (RISE, FALL);` stands for one pair of related pin and output in the
tt Liberty's timing groups. RISE and FALL are the cell_rise and cell_fall values in ns, with 4
decimals, at the grid point whose input transition is nearest 0.1 ns and whose load is nearest
0.005 pF. Where a pair has more than one timing group, such as a positive_unate and a
negative_unate one, each is the greatest over them. Of two grid entries equally near, the first
counts.

The CDL differs from the kit's in three points:

| item | kit | Mutrim |
|---|---|---|
| power and body pins in *.PININFO | I, in all but one cell | B, from the inout ports of cells/CELL.v and the LEF's INOUT |
| sa, sb, sd, topography, area, perim | on every device line, with the same values on nearly every device whatever its size | left out, since they describe no geometry |
| pfet_01v8 | absent, because every hd pfet is pfet_01v8_hvt | the standard-Vt pass pfets, named by the kit's rule: the model without sky130_fd_pr__ |

These inputs stop the command before it writes anything:

| input | message |
|---|---|
| no cells/CELL.mag, cells/CELL.spice or cells/CELL.v | `no cell mu_nokit_1: cells/mu_nokit_1.mag is missing` |
| a cell that the cells line of [library] in signoff/mutrim.toml does not list | `no cell CELL in the library: ...` |
| no build/mag/CELL.mag or build/cells/CELL.spice | `... is missing: run make layout CELL=CELL first` |
| no build/extracted/CELL.spice, or one older than build/mag/CELL.mag | `... run make extract first` |
| an extracted netlist with no MOS device, or with one that a session cannot run | `build/extracted/CELL.spice has no devices`, or the device named |
| a corner that is not locked, or one named twice | `no locked corner NAME; the corners are ...` |
| corners without tt_025C_1v80 | `the corners must include tt_025C_1v80, ...` |
| an unknown command or option | the usage line |

While it writes, the command fails on a schematic line it cannot read, a model with no kit CDL
name and a port that the schematic and cells/CELL.v do not share, each naming file and line. It
fails on a corner whose Liberty the characteriser did not write or that holds other cells. In
the tt Liberty it fails on a missing cell or table, a values list of the wrong size or with a
word that is not a number, a table indexed other than by input transition and load, a timing
group whose timing_type is neither combinational nor a setup or hold check, a setup without its
hold and a negative delay at the grid point. cells/CELL.v
must declare `timescale 1ns and hold no specify block of its own.

### Characterisation

`mutrim views` characterises the cell on the netlist that `signoff extract` writes, in one ngspice
session a corner, each loading the models once at its corner as described in "One-session
corners" below (Mutrim architecture, sections 4.2 and 5). The sessions' runs go to
build/runs/views-CELL/session-CORNER. -jobs N runs N sessions and kit decks at once, and
`make views-all JOBS=N` gives each cell -jobs N, so the workers share one cell's corners.

The bench is a walk of the cell's model, cells/CELL.views: the next state and the outputs as Tcl
expressions of the inputs and the state. From the start state the walk takes every input edge
from every state it reaches, in a fixed order, and goes by the shortest path to the nearest state
with an edge left untaken. Each edge thus meets every side state of its arcs. mu_cplat_1's prelude
first captures D = 0 into both latches, so that the walk starts from a known state.

| cell | events a point | bench |
|---|---|---|
| mu_c2_1, mu_c2b_1 | 18 | the whole walk in one transient, one event a step |
| mu_exor2_1 | 9 | as above |
| mu_cplat_1 | 66 | as above, after a prelude of 2 unmeasured events |
| mu_gdimux2_1 | 24 | each transition alone, from the operating point of the inputs before it |

mu_gdimux2_1's output level depends on what came before, so its transitions are timed alone from
an operating point (`bench edges`), as signoff's arcs check times them. The other cells restore
their outputs to the rails, so the walk's history does not change their figures.

Each corner runs one transient a table point. The point changes by `alter` of the input
sources' waveforms and of the load capacitors, which needs no `reset`, so a point costs only its
transient. The grid is the same for every corner:

| index | row library (mutrim__CORNER) | gdi library (mutrim_gdi__CORNER) |
|---|---|---|
| input slew, ns | 0.01, 0.05, 0.2, 0.6, 1.5 between 20 and 80 % | the same full ramps, measured between the library's own thresholds |
| load, pF | 0.0005, 0.002, 0.005, 0.02, 0.05 | 0.0005, 0.001, 0.002, 0.004, 0.008 |
| step between events | 3 ns, plus twice the full ramp, plus 80 ns a pF | 3 ns, plus twice the full ramp, plus 500 ns a pF |

The figures come from these measurements:

| Liberty item | measured as |
|---|---|
| cell_rise, cell_fall | 50 % of the input to 50 % of the output, the greatest over the arc's events, which are its side states |
| rise_transition, fall_transition | between the library's slew thresholds, the greatest over the arc's events |
| output internal_power | energy from VPWR and VPB over the event's step, less the leakage over the step and less C·V² of the load for each rising output that the supplies charge, the mean over the events where the output is the only one to move; where it never moves alone (mu_cplat_1's Q moves only with Cd when C moves it), the mean over its events, each counted whole, as signoff's arcs check counts them |
| input internal_power | the same energy, for input edges that move no output, at the smallest load |
| capacitance, rise_capacitance, fall_capacitance | the charge from the input's own source over the step, divided by the supply, the greatest over the pin's edges, at 50 ps and the smallest load |
| leakage_power | the power from every source at an operating point at gmin = 1e-15 S, with the inputs held and the outputs and the views file's storage nodes node-set to the stored state, one point a state of the leakage pins |
| setup and hold (mu_cplat_1's D against C) | one bisection inside the session for each data edge and each pair of C and D slews of the 3 x 3 table, into 5 fF |
| min_pulse_width (mu_cplat_1's C) | one bisection for each C slew of the table and each level of D, the greater of the two |

mu_gdimux2_1's Y is charged through A or B by their drivers, never by a supply (`charged_by_inputs`
in its views file). Its supplies only trade junction charge with the wells: a rising edge gives
back what a falling edge drew. Each of Y's edges therefore carries half of its pair's energy, and a
pair that sums below zero counts as none, so no internal energy is negative. The charge that
moves Y appears in A's and B's pin capacitance and in the switching power of Y's net. S's hidden
energy is shared the same way. The row library's slew
thresholds are 20 and 80 % of the supply. The gdi library's lie 30 % of the locked swing inside
it at each corner, and both libraries time delays at 50 %:

| corner | locked VOL max, VOH min (V) | gdi slew thresholds (% of the supply) |
|---|---|---|
| tt_025C_1v80 | 0.75, 1.07 | 47.0, 54.1 |
| ss_100C_1v60 | 0.68, 0.87 | 46.1, 50.8 |
| ff_n40C_1v95 | 0.78, 1.22 | 46.8, 55.8 |
| sf_025C_1v80 | 0.87, 1.17 | 53.3, 60.0 |
| fs_025C_1v80 | 0.59, 0.96 | 38.9, 47.2 |

The latch stores D's new level when D's 50 % crossing leads C's by more than a boundary and
keeps the old one when it leads by less, so one bisection finds both figures. Setup is the least
lead tried that stored the new level, and hold is minus the greatest lead tried that kept the
old one, so the two differ by the bisection's resolution, 1.25 ps. The window runs from 0.5 ns
after C to 1 ns before it, widened on each side by half of the two full ramps. The bisection
halves it to the resolution, and each window end that it never moved is tried after it: the late
end must store the new level and the early end must keep the old. A window too short for either
fails the run. The table's slews are the kit's, 0.01, 0.5 and 1.5 ns on both pins.

The least pulse width on C is the shortest pulse, 50 % to 50 %, after which the latch that it
opens holds D, with D at its new level long before. A high pulse opens L and is Liberty's
rise_constraint, and a low pulse opens U and is the fall_constraint. The shortest pulse tried is
the full 0 to 100 % ramp, the shortest that reaches the rail: where it already stores the level,
it is the figure, as in the kit's tables of dlxtp_1.

The sessions run with `method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=1 klu` and a
largest step of 50 ps. Each bisection trial ends 1 ns after the later of its two edges. Every point also checks each output's level at the end of its step, against
10 % of the rail for a row cell and against the cell's `levels` for mu_gdimux2_1, and the session's
log must pass the corner check of "One-session corners".

The nearest kit cell (Mutrim architecture, section 1) runs beside the cell, one deck a corner with
the kit's whole CORNER_mm section and mismatch turned off by `alterparam`, at the reference and
datasheet points only. Its decks go to build/runs/views-CELL/kit-CORNER:

| cell | kit cell | how it is driven |
|---|---|---|
| mu_c2_1 | sky130_fd_sc_hd__maj3_1 | X fed back to C, on the cell's own walk |
| mu_c2b_1 | sky130_fd_sc_hd__maj3_1 | X fed back to C and B from an ideal inverting source, whose energy is not counted |
| mu_exor2_1 | sky130_fd_sc_hd__xor2_1 | the cell's own walk |
| mu_cplat_1 | sky130_fd_sc_hd__dlxtp_1 | a walk of its own model, benches/kit/sky130_fd_sc_hd__dlxtp_1.views, because its function differs |
| mu_gdimux2_1 | sky130_fd_sc_hd__mux2_1 | the cell's own transitions and load |

You measure the views stage with `taskset -c 0,1 make views-all JOBS=2` on two processors with
nothing else running. Two cells run side by side, each with two runs at once, so each run gets
about half a processor while four share the two:

| run | commit | views stage (s) |
|---|---|---|
| before 3 x 3 tables, one session a cell, 2026-12-21 10:47 UTC | 9d4881f | 445 |
| with them, two sessions a corner for mu_cplat_1, 2026-12-21 12:06 UTC | 3386a4c | 480 |

The stage grew by 7.9 %. The same stage took 362 s in the CI run of 12:18 UTC, so runs on this
machine vary by more than the growth. In the second run each job took, wall time while sharing:

| cell | sessions, one a corner (s each) | setup, hold and pulse sessions (s each) | kit decks (s each) |
|---|---|---|---|
| mu_c2_1, mu_c2b_1 | 17 to 25 | none | 13 to 16 |
| mu_exor2_1 | 5 to 6 | none | 13 to 15 |
| mu_gdimux2_1 | 5 to 6 | none | 12 to 15 |
| mu_cplat_1 | 64 to 158 | 44 to 61 | 6 to 7 |

Each corner's setup, hold and pulse bisections take about 55 s of one processor, against 9 s
for the single points of before. The kit decks spend about 5 s each loading the kit's whole
section.

signoff's run in the CI run of 12:18 UTC passes liberty (150 of 150 items), arcs (950 of 950:
every delay and slew table at its grid point and sharp bends, capacitance, energy, leakage at
both gmin values, and mu_cplat_1's setup, hold and pulse widths, with the cell working at each
figure and disturbed 30 % short of it) and rebuilt (25 of 25) at all five corners.

Each single-cell Liberty uses the kit's units: ns, pF, V, mA and nW, and pJ for internal energy.

### Merged Liberty

`make views-all` runs `mutrim views` for every cell, JOBS=N cells side by side, and then
tcl/merge.tcl merges the single-cell Liberty of each locked corner:

| library | cells |
|---|---|
| build/lib/mutrim__CORNER.lib | mu_c2_1, mu_c2b_1, mu_cplat_1, mu_exor2_1 |
| build/lib/mutrim_gdi__CORNER.lib | mu_gdimux2_1, whose levels are its own |

A merged library takes the header of its first file, everything before the cell group, with the
library's name replaced, and then each file's cell group in the order given. Each file must hold
one cell, and no cell may come twice. The headers are compared token by token, so comments,
spacing and quotes do not count, and any other difference fails the merge. `make lib` ends by
copying the views to lib/: lib/lef/CELL.lef, lib/cdl/CELL.cdl, lib/verilog/CELL.v and the merged
Liberty.

tests/views.test runs the command with a stand-in for the characteriser
(tests/cases/views/characterise.tcl) that writes a made-up case Liberty, and runs the CDL,
Verilog and merge steps on case files.

You can run the merge alone from the project root with `tclsh tcl/merge.tcl NAME CELL...`. It
merges build/views/CELL/CELL__CORNER.lib into build/lib/NAME__CORNER.lib for each locked corner.

### Using the library in your own flow

The merged Liberty reads in the tools that ORFS runs, not only in signoff:

| item | how the library states it |
|---|---|
| a C-element's Y, mu_cplat_1's Q | `state_function` over internal pins of a statetable (IQ, or U and L), as the kit's dlclkp cells do, so Yosys and ABC find no unknown name |
| state-holding cells | `dont_use : true` in the cell group: no tool may infer them, and ABC would stop at mu_cplat_1, whose Q has a state_function beside Cd's and Pd's functions |
| mu_cplat_1's C | `clock : true`, a min_pulse_width group with high and low pulse tables over C's slew, and edge arcs to Q: rising_edge with `when : "P"` (C's rise opens L) and falling_edge with `when : "!P"` (C's fall opens U) |
| mu_cplat_1's D | setup_rising, hold_rising, setup_falling and hold_falling against C, each a 3 x 3 table over C's and D's slews; D to Q and P to Q stay combinational |
| mu_gdimux2_1's Y | internal energy that is never negative (see Characterisation). The delay and slew tables hold for an edge that starts from the settled level. In use Y starts wherever the last events left it and a weak level keeps creeping while Y holds, so you time a path through the select at transistor level, as fifo4's matched delays are |
| leakage | the cell's own, at gmin = 1e-15 S |

When you synthesise with ORFS, add the dont-use list to your design's config.mk:

    include $(MUTRIM_ROOT)/lib/dont_use.mk

It adds mu_c2_1, mu_c2b_1, mu_cplat_1 and mu_gdimux2_1 to DONT_USE_CELLS, which ORFS passes to
ABC and OpenROAD. Without it ABC maps every 2:1 multiplexer onto mu_gdimux2_1, which has no
restoring output. mu_exor2_1 stays usable. You place the listed cells by name in your netlist,
as fifo4 does.

A Mutrim library only adds cells to the kit's. Read alone, ABC keeps one cell of each (mu_exor2_1
or mu_gdimux2_1) and says that a library of one cell class cannot be used. Read after the kit's
library, as Yosys's abc does with several -liberty files, it adds that cell to the kit's.

The Verilog view's `$setuphold` takes each table's value at the grid point nearest 0.1 ns on
both pins, like the specify paths. The edge arcs give `(C => Q)` the greater of the two edges.

OpenSTA times mu_cplat_1 as an edge-triggered element on both edges of C: a path from its Q
starts at the instance, clocked by the clock on C, and its D is checked against C's setup. It
does not borrow time through the cell as it does through the kit's dlxtp_1, whose `latch` group
names a single latch. A latch group cannot state Q = P ? L : U, so D to Q is timed as a plain
combinational arc (pending row known:cplat_latch_sta).

The Verilog views of mu_c2_1, mu_c2b_1 and mu_cplat_1 evaluate their inputs once at time 0 and
then on every change. Inputs that hold their values from time 0, such as a `reg` declared with
a value or a kit gate driven by one, therefore set their state in Icarus under `-g2005` and
`-g2012` alike.

These tests read the views as your flow does:

| test | what it holds |
|---|---|
| tests/flow.test | Yosys reads all ten libraries with ORFS's two read_liberty commands and ABC reads each after the kit's library of its corner (tt's for sf and fs), with no error; a copy in the old `function : "IQ"` form fails both; a 4-bit `s ? b : a` (tests/cases/flow/mux4.v) maps onto 4 mu_gdimux2_1 without the dont-use list and onto 4 sky130_fd_sc_hd__mux2_1 with it. Set MUTRIM_LIB_DIR=build/lib to run it on the views just built instead of lib/ |
| tests/latch.test | mu_cplat_1's clock pin, edge arcs, 3 x 3 tables, pulse widths and state_function at every corner, with copies lacking each failing; OpenSTA starts the path to a kit flop's D at the latch, and at `c (clock source 'c')` on a copy in the old form |
| tests/leakage.test | mu_exor2_1's four leakage states at tt against an operating point deck of its own at gmin = 1e-15 S on the kit's whole tt section, within 10 % or 0.5 pW; a doubled or missing state fails |
| tests/gdipower.test | the GDI power comparison below |
| tests/start.test | Icarus with the kit's functional models, under `-g2012` and `-g2005`: each view in lib/verilog, with its inputs held from time 0 (tests/cases/start/cells.v), shows its level at 5 ns, and fifo4 cleared by a clr held from time 0 (tests/cases/start/fifo4.v) is clear at 50 ns and then passes 66 words; a copy whose C-element and latch views evaluate only on an input event stays unknown under `-g2012`, and fifo4 on it stalls; a missing view and a cut, garbled or miscounted bench fail |

### GDI power comparison

benches/gdipower/run.tcl compares OpenSTA's report_power with a transistor-level run of the same
events. Three kit inv_1 drive A, B and S of mu_gdimux2_1, whose Y drives 8 fF, at tt_025C_1v80.
Fourteen events, one every 6 ns, take the A and B paths both ways and S with A and B equal and
unequal. The inverters' inputs ramp with 50 ps edges. ngspice runs the kit's inv_1 netlist and
the extracted select, and counts the energy of every source. OpenSTA gets each pin's toggles by
set_power_activity, and the script checks its switching power against a hand count.

    tclsh benches/gdipower/run.tcl
    tclsh benches/gdipower/run.tcl -lib build/lib/mutrim_gdi__tt_025C_1v80.lib -runs build/gdipower

The comparison asks the two totals to agree within 25 %. It does not yet (run of 2026-12-21
12:20 UTC on lib/mutrim_gdi__tt_025C_1v80.lib, and the old tables from tests/gdipower.test):

| library | report_power (uW) | ngspice (uW) | ratio |
|---|---|---|---|
| mu_gdimux2_1's internal energy shared over each edge pair, never negative | 2.447 | 1.684 | 1.453 |
| the old tables, less C·V² of the load on each rise | 0.904 | 1.684 | 0.537 |

OpenSTA charges each of Y's 10 edges a full-swing C·V², 1.543 uW in all, where the drivers give
Y's load 1.089 uW, because Y moves only through its stated swing. The kit's inv_1 netlist has no
junction areas, so ngspice gives the three inverters about 0.25 uW less than their Liberty. The
failing comparison stays in tests/gdipower.test as a listed miss that expects the failure
(pending row known:gdi_power_swing).

### Magic's clock command

Magic's start-up renames Tcl's `clock` command to `orig_clock`, and the job runner of
tcl/spice.tcl times its runs with `clock milliseconds`. tcl/mutrim.tcl therefore restores
`clock` as an alias of `orig_clock`. `vwait` and `fileevent` work in Magic's batch mode: two
ngspice runs through `mutrim::spice::run_jobs`, two at once, inside tcl/mutrim.tcl under Magic
8.3.629 both ended with their results, and without the alias the script stopped at `clock`.

## Cell bench

You run the cell bench after `make build` and `make extract` with `tclsh benches/cells/run.tcl`.
It drives each cell at its start widths at the five locked corners, with 50 ps input edges (20 to
80 %), events 6 ns apart and 5 fF on each output. It checks that:

| cell | what the bench shows |
|---|---|
| mu_c2_1 | Y switches only when both inputs have moved, and holds while they differ, also under 1.5 ns input edges |
| mu_c2b_1 | Y copies A only when A differs from B, and holds while A = B, also under 1.5 ns input edges |
| mu_exor2_1 | Y switches on every input event |
| mu_cplat_1 | Q follows D through the open latch that it shows, keeps its level through a capture and through D moving behind a closed latch, and takes the other latch's level when P moves. Cd and Pd follow C and P within a step |

A study runs mu_cplat_1's schematic with C and P swapped at the instance, and must show a stale
value, which is what the logic check catches in the planted fault cplat_swapped.

The planted fault c2b_bubble (tests/faults/c2b_bubble.patch, a [[fault]] entry of
signoff/mutrim.toml) trades the pin labels A and B of mu_c2b_1's layout and the same nets of its
schematic, so the bubble moves to A and the cell computes Y = C(!A, B). Signoff's lvs check still
passes on the patched copy, and its logic check fails on Y, which is inverted whenever the inputs
differ: 48 of 48 steps differ at each of the five corners (run of 2026-12-21 00:09 UTC of
`signoff run signoff/mutrim.toml --only lvs,logic` on a copy with the patch applied). The faults
check catches it on Y at tt_025C_1v80 in the run of 2026-12-21 00:10 UTC of
`signoff run signoff/mutrim.toml --only faults,logic`.

Each cell runs on two netlists, and both must pass every check:

| netlist | file | report column |
|---|---|---|
| extracted | build/extracted/CELL.spice, from `make extract` | the corner, as tt_025C_1v80. The cell is judged by these figures |
| schematic | build/cells/CELL.spice, from `make build` | the corner and "schematic", as tt_025C_1v80 schematic |

The schematic has no diffusion geometry, so its delays are shorter. The slowest arcs, extracted
and as schematic figures, in the run of 2026-12-20 22:58 UTC (reports/cell_bench.md):

| cell | tt_025C_1v80 extracted | tt_025C_1v80 schematic | ss_100C_1v60 extracted | ss_100C_1v60 schematic |
|---|---|---|---|---|
| mu_c2_1 | 315.0 ps | 198.4 ps | 532.3 ps | 316.3 ps |
| mu_c2b_1 | 321.4 ps | 218.1 ps | 535.8 ps | 343.3 ps |
| mu_exor2_1 | 291.8 ps | 166.3 ps | 483.2 ps | 261.0 ps |
| mu_cplat_1 | 316.4 ps | 211.1 ps | 546.1 ps | 337.0 ps |

The studies plan_c2, c2_state_select and cplat_swapped exist only as schematics. A missing
extracted netlist, or one older than build/mag/CELL.mag, stops the bench with a message that
names it and `make extract`.

| option | default | effect |
|---|---|---|
| -extracted DIR | build/extracted | reads CELL.spice from DIR, with no age check |
| -corners LIST | all five | runs the named locked corners, comma-separated |
| -report PATH | reports/cell_bench.md | writes the report to PATH |
| -runs DIR | build/bench | puts the run folders in DIR |
| -jobs N | one per processor | runs N ngspice runs at once |

Each run has its own folder, build/bench/RUN/NETLIST/CORNER (RUN is the cell or the study,
NETLIST is extracted or schematic), with copies of the deck and the netlist and the bench.inc
that sets the corner. The bench exits 1 when any check fails or a run cannot run.

To compare two drawings, run the bench on the older drawing's extracted netlists with
`-extracted`, `-report` and `-runs`, and again on the new ones. reports/redraw_arcs.md was made
that way and names both runs. `make ci JOBS=N` passes `-jobs N` to both benches.

### Bench events

Every deck starts its events at 1 ns and spaces them one step apart, the logic check's step. A
slow edge ramps over 1.5 ns from 20 to 80 %. The figures are measured as follows:

| figure | measured as |
|---|---|
| level | the output 3 ns after its event |
| hold | the output 3 ns after its event, while it must hold |
| dip | the farthest the output moves towards the other rail between a slow edge's start and the next event |
| delay | from the input's 50 % crossing to the output's |

Crossings are counted from time zero, so an output edge that came early or went missing makes
a delay negative or longer than a step.

mu_c2_1 (the C-element studies plan_c2 and c2_state_select run on this deck too):

| event | time | input | Y | figure |
|---|---|---|---|---|
| 1 | 1 ns | A rise | holds 0 | c2_hold_a_rise_v |
| 2 | 7 ns | B rise | rises | c2_delay_b_rise_y_rise_ps, c2_level_b_rise_y_rise_v |
| 3 | 13 ns | A fall | holds 1 | c2_hold_a_fall_v |
| 4 | 19 ns | B fall | falls | c2_delay_b_fall_y_fall_ps, c2_level_b_fall_y_fall_v |
| 5 | 25 ns | B rise | holds 0 | c2_hold_b_rise_v |
| 6 | 31 ns | A rise | rises | c2_delay_a_rise_y_rise_ps, c2_level_a_rise_y_rise_v |
| 7 | 37 ns | B fall | holds 1 | c2_hold_b_fall_v |
| 8 | 43 ns | A fall | falls | c2_delay_a_fall_y_fall_ps, c2_level_a_fall_y_fall_v |
| 9 | 49 ns | A rise | holds 0 | c2_hold_dip_a_rise_v (slow edge) |
| 10 | 55 ns | A fall | stays 0 | |
| 11 | 61 ns | B rise | holds 0 | c2_hold_dip_b_rise_v (slow edge) |
| 12 | 67 ns | B fall | stays 0 | |
| 13 | 73 ns | A rise | holds 0 | |
| 14 | 79 ns | B rise | rises | |
| 15 | 85 ns | A fall | holds 1 | c2_hold_dip_a_fall_v (slow edge) |
| 16 | 91 ns | A rise | stays 1 | |
| 17 | 97 ns | B fall | holds 1 | c2_hold_dip_b_fall_v (slow edge) |

mu_c2b_1 runs the same events with B inverted: B starts high, and each B rise of the mu_c2_1
deck is a B fall here. Y therefore does the same as in the mu_c2_1 deck, and every hold state
comes once with a fast edge and once with a slow one.

| event | time | input | Y | figure |
|---|---|---|---|---|
| 1 | 1 ns | A rise | holds 0 | c2b_hold_a_rise_v |
| 2 | 7 ns | B fall | rises | c2b_delay_b_fall_y_rise_ps, c2b_level_b_fall_y_rise_v |
| 3 | 13 ns | A fall | holds 1 | c2b_hold_a_fall_v |
| 4 | 19 ns | B rise | falls | c2b_delay_b_rise_y_fall_ps, c2b_level_b_rise_y_fall_v |
| 5 | 25 ns | B fall | holds 0 | c2b_hold_b_fall_v |
| 6 | 31 ns | A rise | rises | c2b_delay_a_rise_y_rise_ps, c2b_level_a_rise_y_rise_v |
| 7 | 37 ns | B rise | holds 1 | c2b_hold_b_rise_v |
| 8 | 43 ns | A fall | falls | c2b_delay_a_fall_y_fall_ps, c2b_level_a_fall_y_fall_v |
| 9 | 49 ns | A rise | holds 0 | c2b_hold_dip_a_rise_v (slow edge) |
| 10 | 55 ns | A fall | stays 0 | |
| 11 | 61 ns | B fall | holds 0 | c2b_hold_dip_b_fall_v (slow edge) |
| 12 | 67 ns | B rise | stays 0 | |
| 13 | 73 ns | A rise | holds 0 | |
| 14 | 79 ns | B fall | rises | |
| 15 | 85 ns | A fall | holds 1 | c2b_hold_dip_a_fall_v (slow edge) |
| 16 | 91 ns | A rise | stays 1 | |
| 17 | 97 ns | B rise | holds 1 | c2b_hold_dip_b_rise_v (slow edge) |

mu_exor2_1 moves A first in events 1 to 4 and B first in events 5 to 8, so each input's edge
meets both levels of the other. Each arc gives xor_delay_ARC_ps and xor_level_ARC_v.

| event | time | input | Y | arc |
|---|---|---|---|---|
| 1 | 1 ns | A rise | rises | a_rise_y_rise |
| 2 | 7 ns | B rise | falls | b_rise_y_fall |
| 3 | 13 ns | A fall | rises | a_fall_y_rise |
| 4 | 19 ns | B fall | falls | b_fall_y_fall |
| 5 | 25 ns | B rise | rises | b_rise_y_rise |
| 6 | 31 ns | A rise | falls | a_rise_y_fall |
| 7 | 37 ns | B fall | rises | b_fall_y_rise |
| 8 | 43 ns | A fall | falls | a_fall_y_fall |

mu_cplat_1 (cplat_swapped runs on this deck too): its first four events, p1 to p4, capture and
pass D = 0 through both latches, so that both hold 0 and C = P = 0 when the measured events
begin.

| event | time | input | Q | figure |
|---|---|---|---|---|
| p1 | 1 ns | C rise | stays 0 (L follows D = 0) | |
| p2 | 7 ns | P rise | stays 0 | |
| p3 | 13 ns | C fall | stays 0 (L holds 0, U follows D = 0) | |
| p4 | 19 ns | P fall | stays 0 | |
| 1 | 25 ns | D rise | rises through U | cplat_delay_d_rise_q_rise_u_ps, cplat_level_d_rise_q_rise_u_v |
| 2 | 31 ns | C rise | holds 1 | cplat_delay_c_rise_cd_rise_ps, cplat_hold_c_rise_q1_v |
| 3 | 37 ns | D fall | holds 1 (U holds 1) | cplat_hold_d_fall_u_v |
| 4 | 43 ns | P rise | falls to L = 0 | cplat_delay_p_rise_q_fall_ps, cplat_delay_p_rise_pd_rise_ps, cplat_level_p_rise_q_fall_v |
| 5 | 49 ns | D rise | rises through L | cplat_delay_d_rise_q_rise_l_ps, cplat_level_d_rise_q_rise_l_v |
| 6 | 55 ns | C fall | holds 1 | cplat_delay_c_fall_cd_fall_ps, cplat_hold_c_fall_q1_v |
| 7 | 61 ns | D fall | holds 1 (L holds 1) | cplat_hold_d_fall_l_v |
| 8 | 67 ns | P fall | falls to U = 0 | cplat_delay_p_fall_q_fall_ps, cplat_delay_p_fall_pd_fall_ps, cplat_level_p_fall_q_fall_v |
| 9 | 73 ns | C rise | holds 0 | cplat_hold_c_rise_q0_v |
| 10 | 79 ns | D rise | holds 0 (U holds 0) | cplat_hold_d_rise_u_v |
| 11 | 85 ns | P rise | rises to L = 1 | cplat_delay_p_rise_q_rise_ps, cplat_level_p_rise_q_rise_v |
| 12 | 91 ns | D fall | falls through L | cplat_delay_d_fall_q_fall_l_ps, cplat_level_d_fall_q_fall_l_v |
| 13 | 97 ns | C fall | holds 0 | cplat_hold_c_fall_q0_v |
| 14 | 103 ns | D rise | holds 0 (L holds 0) | cplat_hold_d_rise_l_v |
| 15 | 109 ns | P fall | rises to U = 1 | cplat_delay_p_fall_q_rise_ps, cplat_level_p_fall_q_rise_v |
| 16 | 115 ns | D fall | falls through U | cplat_delay_d_fall_q_fall_u_ps, cplat_level_d_fall_q_fall_u_v |

## Long holds

`tclsh benches/hold/run.tcl` holds each hold state of every state-holding cell for 1 ms at
ss_100C_1v60 and sf_025C_1v80 on the extracted netlists. Every storage node and the output must
stay within 10 % of the supply from its rail, from 3 ns after the input edge to the end. The decks
integrate with Gear's method, because the default trapezoidal method rang on small nodes at the
hold's 1 us steps: it moved mu_cplat_1's LF by up to 64 mV as extracted and 89 mV on its
schematic, with no leakage behind it, where Gear's method keeps the node within 0.1 mV.

| cell | hold states | storage nodes, and the output |
|---|---|---|
| mu_c2_1 | four: A and B unequal, at either Y | X, ND, NR, and Y |
| mu_c2b_1 | four: A = B, at either Y | X, ND, NR, and Y |
| mu_cplat_1 | eight: each latch closed on 0 and on 1 while D moves to the other level, under both levels of P | U, UB, UF, L, LB, LF, M, and Q |

mu_exor2_1 and mu_gdimux2_1 hold no state. The 32 runs take about 60 s, 6 at once. In the run
of 2026-12-20 22:59 UTC (reports/long_hold.md) no node came further than 1.5 mV from its rail:

| worst node | ss_100C_1v60 | sf_025C_1v80 |
|---|---|---|
| mu_c2_1 | X, 0.9 mV | 0.1 mV at most |
| mu_c2b_1 | X, 1.5 mV | ND, 0.2 mV |
| mu_cplat_1 | UB, 0.3 mV | M, 0.4 mV |

| option | default | effect |
|---|---|---|
| -netlist schematic | the extracted netlists | runs the same check on the schematics, where every figure is labelled as a schematic figure |
| -cells LIST | every state-holding cell | runs only the named state-holding cells, comma-separated, and the report covers only those |
| -extracted DIR | build/extracted | reads CELL.spice from DIR, with no age check |
| -corners LIST | ss_100C_1v60,sf_025C_1v80 | runs the named locked corners, comma-separated |
| -report PATH | reports/long_hold.md, or reports/long_hold_schematic.md on the schematics | writes the report to PATH |
| -runs DIR | build/hold/NETLIST | puts the run folders in DIR |
| -jobs N | one per processor | runs N ngspice runs at once |

Each run has its own folder, build/hold/NETLIST/CELL/STATE/CORNER. The runner exits 1 when any
check fails or a run cannot run.

The planted fault c2_no_mpny (tests/faults/c2_no_mpny.patch, a [[fault]] entry of
signoff/mutrim.toml) deletes XMPNY so that ND floats in the hold A = 1, B = 0, Y = 0. The check
on that schematic then fails naming ND, which sinks to 0.825 V at ss_100C_1v60 and 0.875 V at
sf_025C_1v80 (schematic figures, from the run of 2026-12-20 22:53 UTC of
`tclsh benches/hold/run.tcl -netlist schematic -cells mu_c2_1` on a copy with the patch applied).

### Hold decks

Each deck sets a hold state, then keeps it to the end of the run. The state's parameters are 0
or 1, and input edges take 50 ps.

In the mu_c2_1 deck, y_set is the level both inputs take first, and a_hold and b_hold are the
inputs in the hold:

| time | inputs | Y |
|---|---|---|
| 0 | both at !y_set | |
| 1 ns | both move to y_set | switches to y_set |
| 7 ns | one input moves alone | holds y_set |
| 7 ns + 1 ms | end of the hold | |

mu_c2b_1 copies A while A differs from B, so in its deck A takes y_set and B its inverse to set
Y. y_set is the Y that the inputs set first, and a_hold and b_hold are the inputs in the hold:

| time | inputs | Y |
|---|---|---|
| 0 | A at !y_set, B at y_set | |
| 1 ns | A moves to y_set, B to !y_set | switches to y_set |
| 7 ns | one input moves alone | holds y_set |
| 7 ns + 1 ms | end of the hold | |

In the mu_cplat_1 deck, c_hold is the level of C in the hold, where 1 closes latch U and 0
closes latch L. d_set is the level that the closed latch captures, and p_hold the level of P,
which picks the latch that Q shows:

| time | inputs | latches |
|---|---|---|
| 0 | C = !c_hold, D = d_set, P = p_hold | the latch to close follows D |
| 1 ns | C moves to c_hold | it captures d_set |
| 7 ns | D moves to !d_set | the open latch follows D |
| 7 ns + 1 ms | end of the hold | |

Each deck prints the least and greatest value of each storage node and of the output over the
hold window, as NODE_min_v and NODE_max_v, and hold_us, the simulated time after the edge at
7 ns. The runner judges them against the state's rails.

## Swing bench

signoff runs benches/gdiswing.sp, the bench of the locked rows gdimux_vol_* and gdimux_voh_*, at
each row's corner on the netlist that `signoff extract` writes. The inputs walk every
single-input change between the eight states of (A, B, S): 24 directed changes, an Euler circuit
of the cube. Each state holds 6 ns, the logic check's step, and ideal sources give 80 ps edges.
Y carries the input of sky130_fd_sc_hd__inv_1 and 2 fF. The bench samples Y 6 ns after each event
starts, just as the next edge starts, and prints vol_v, the highest sample where Y = S ? B : A is
0, and voh_v, the lowest where it is 1. While designing, run
`signoff sim signoff/mutrim.toml gdiswing --corner tt_025C_1v80`.

| corner, extracted, run of 2026-12-20 23:01 UTC (`signoff run signoff/mutrim.toml`) | vol_v (V) | at most | voh_v (V) | at least |
|---|---|---|---|---|
| tt_025C_1v80 | 0.734 | 0.75 | 1.094 | 1.07 |
| ss_100C_1v60 | 0.668 | 0.68 | 0.888 | 0.87 |
| ff_n40C_1v95 | 0.764 | 0.78 | 1.247 | 1.22 |
| sf_025C_1v80 | 0.846 | 0.87 | 1.197 | 1.17 |
| fs_025C_1v80 | 0.570 | 0.59 | 0.982 | 0.96 |

The highest 0 follows S's fall with A = 0 and B = 1, and the lowest 1 follows B's rise with
S = 1 and A = 0.

signoff supplies the deck's models, temperature, parameter vdd and the cells mu_gdimux2_1 and
sky130_fd_sc_hd__inv_1. Event k starts at 6k ns, and the deck puts its sample into yKK. The
samples follow this walk, where Y = S ? B : A:

| event | time | input | A B S | Y |
|---|---|---|---|---|
| 0 | 0 ns | start | 0 0 0 | 0 (not sampled) |
| 1 | 6 ns | A rise | 1 0 0 | 1 |
| 2 | 12 ns | A fall | 0 0 0 | 0 |
| 3 | 18 ns | B rise | 0 1 0 | 0 |
| 4 | 24 ns | A rise | 1 1 0 | 1 |
| 5 | 30 ns | A fall | 0 1 0 | 0 |
| 6 | 36 ns | B fall | 0 0 0 | 0 |
| 7 | 42 ns | S rise | 0 0 1 | 0 |
| 8 | 48 ns | A rise | 1 0 1 | 0 |
| 9 | 54 ns | A fall | 0 0 1 | 0 |
| 10 | 60 ns | B rise | 0 1 1 | 1 |
| 11 | 66 ns | A rise | 1 1 1 | 1 |
| 12 | 72 ns | B fall | 1 0 1 | 0 |
| 13 | 78 ns | B rise | 1 1 1 | 1 |
| 14 | 84 ns | S fall | 1 1 0 | 1 |
| 15 | 90 ns | B fall | 1 0 0 | 1 |
| 16 | 96 ns | S rise | 1 0 1 | 0 |
| 17 | 102 ns | S fall | 1 0 0 | 1 |
| 18 | 108 ns | B rise | 1 1 0 | 1 |
| 19 | 114 ns | S rise | 1 1 1 | 1 |
| 20 | 120 ns | A fall | 0 1 1 | 1 |
| 21 | 126 ns | S fall | 0 1 0 | 0 |
| 22 | 132 ns | S rise | 0 1 1 | 1 |
| 23 | 138 ns | B fall | 0 0 1 | 0 |
| 24 | 144 ns | S fall | 0 0 0 | 0 |

tests/gdiswing.test runs the deck in plain ngspice on stand-ins from tests/cases/gdiswing:

| case | expected result |
|---|---|
| the deck's walk | all 24 changes, 6 ns apart, each sample sorted by the function |
| divider stand-ins, with the extremes visited first and last | vol_v 0.420 V, voh_v 0.780 V at 1.6 V, within 1 mV |
| a stand-in settling through the deck's own load | the hand values 0.4702 V and 0.7564 V |
| stuck low, stuck high and undriven Y | a figure that fails the ss_100C_1v60 row |
| no Y, a Y that is not a number, a netlist cut short | no figure |

## One-session corners

tcl/session.tcl runs a cell at several corners in one ngspice session that loads the kit's MOS
models once and switches corners with `alterparam` and `reset` (Mutrim architecture, section
4.2). `mutrim views` gives each corner a session of its own, which starts at its corner, so that
the workers share a cell's corners. The switching serves decks that hold several corners, such as
those of tests/session.test. The session loads one process's parameters, the kit's nominal resistor parameters, which
models_global.spice reads, models_global.spice and models_fet.spice, with mismatch off. A corner is a
locked corner as `mutrim::spice::read_corners` gives it. You build a session deck from these
procedures in `mutrim::session`:

| procedure | returns |
|---|---|
| `header CORNER FOLDER` | the deck's model part at the session's first corner, and FOLDER/params.spice with that corner's parameters. The deck must sit and run in FOLDER |
| `check_lines CORNER ?NODE?` | the control lines to put after each `tran`: they print corner_name, corner_temp_c, corner_vdd_v (from NODE, by default the header's mutrim_vdd) and corner_param |
| `switch_lines CORNER FOLDER` | the lines of the corner's run-time copy, FOLDER/corner.NAME.spice, then `reset` |
| `verify TEXT CORNERS` | the number of corner sections in the session's log, or an error naming every problem |
| `check_netlist PATH` | the number of MOS devices, or an error naming a device that the session cannot load |
| `corner_values PROCESS` | the process's corner parameters, as the kit's continuous/parameters_fet_PROCESS.spice gives them |

The run-time copy sets every corner parameter, then the temperature `tc` and the supply `vdd`, by
`alterparam`. `reset` drops a temperature set by `option temp` and any `alter` of a source, so
the deck takes both from these parameters: the header sets `.options temp={tc}`, which ngspice 45
still honours after `reset`, and your supply source must be `{vdd}`. Your own parameters, such as
slew and load, follow `switch_lines` with their own `alterparam` lines and a second `reset`.

`verify` splits the log at each corner_name line. A corner may have several sections in a row,
one a `tran`. Each section must give:

| figure | needs |
|---|---|
| corner_temp_c | the corner's temperature, within 0.001 C |
| corner_vdd_v | the corner's supply, within 1 mV |
| corner_param | sw_vth0_sky130_fd_pr__nfet_01v8 of the corner's process in mV, within a relative 1e-6 (0 exactly at tt) |

A missing section, a section out of order or for a corner not asked for, a missing figure, any
line with the word error, and ngspice's refusal of a parameter each fail. ngspice 45 answers an
`alterparam` of an unknown name with "Error: parameter '...' not found," and "command
'alterparam' skipped", and exits 0. It reads a value such as 1OO as 1 and says nothing, which only
the printed figures show.

The session runs only sky130_fd_pr__nfet_01v8, pfet_01v8, pfet_01v8_hvt, nfet_01v8_lvt and
pfet_01v8_lvt. special_nfet_01v8 and special_pfet_01v8_hvt have one model file per corner, so
`check_netlist` fails a netlist that uses them, naming the device.

tests/session.test runs an inverter (nfet_01v8 at 0.65 um, pfet_01v8_hvt at 1.0 um, both 0.15 um
long, 5 fF load, input ramps of 50 ps from 0 to 100 % of the supply) in one session, tt then ss
and ss then tt, and with the kit's whole `tt` and `ss` sections. In the run of 2026-12-21 00:33 UTC
the delays from half supply to half supply were equal to every printed digit:

| corner | Y fall | Y rise | the same in one session, tt then ss and ss then tt |
|---|---|---|---|
| tt_025C_1v80 | 32.93 ps | 60.94 ps | equal |
| ss_100C_1v60 | 45.68 ps | 81.03 ps | equal |

Each run with the kit's whole section takes 9 to 11 s, against 0.3 to 0.6 s for a whole session
of two corners, so the test takes about 13 s on 2 processors. The same test fails a run-time copy
with a misspelt parameter name, with a garbled value, or without its temperature line.

## Datasheets

`mutrim views CELL` ends by writing the cell's one-page datasheet, build/views/CELL/CELL.md,
from the same characterisation run as its Liberty, with the layout picture CELL.png beside it
("Mutrim architecture", section 5). `make lib` copies the pages to doc/datasheets/, where they
are committed; the pictures stay in build/. Each page reads the disturbance figures of
`make disturb`, so that runs first, in CI as in `make lib`: a page fails when those figures come
from another netlist than build/extracted/CELL.spice.

| section | what it holds |
|---|---|
| title | the cell, its one-line function (`summary` in cells/CELL.views), and the run that made the page: its UTC time, its commit and the extracted netlist |
| function | the distinct transitions of the model's walk: the inputs before, the edge, the outputs after, with a - where either level gives the same outputs or the cell never has the other level there, and a column for each state variable where the inputs alone do not tell the outputs (mu_cplat_1's U and L) |
| pins | each port's direction, its rise and fall capacitance at tt_025C_1v80 in fF, and each output's function |
| layout | CELL.png, drawn by scripts/layout_picture.py from build/extracted/CELL.gds, which `signoff extract` writes: nwell, diff, poly, li1, met1 to met3 and their contacts in the kit's colours (sky130A.lyp) and the pin labels, 800 px wide |
| figures | for each corner, the slowest arc and its delay at the datasheet point (50 ps edges into 5 fF, 2 fF for mu_gdimux2_1), the energy that every source delivers over the walk, input drivers included, and the mean leakage, each beside the kit cell's, then both areas from the LEFs |
| swing | for a cell whose outputs have levels of their own (mu_gdimux2_1), the locked VOL and VOH of each corner and what must receive the output |
| held-input disturbance | each input's worst excursion from its rail at tt_025C_1v80 and ss_100C_1v60, with the edge that caused it |

At tt_025C_1v80 the datasheets in doc/datasheets/, from the views run of 2026-12-21 12:19 UTC at
commit 1d487f2, give, beside each kit cell:

| cell | slowest arc | delay (ps) | kit delay (ps) | energy over the walk (fJ) | kit energy (fJ) | leakage (pW) | kit leakage (pW) | area (um^2) | kit area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| mu_c2_1 | A falls, Y falls | 314.5 | 262.9 | 239.71 | 116.64 | 17.9 | 6.4 | 17.52 | 10.01 |
| mu_c2b_1 | B falls, Y rises | 320.6 | 262.9 | 247.50 | 108.68 | 17.9 | 8.0 | 17.52 | 10.01 |
| mu_exor2_1 | A falls, Y falls | 291.7 | 153.2 | 176.21 | 145.01 | 26.9 | 2.5 | 10.01 | 8.76 |
| mu_cplat_1 | C falls, Q falls | 448.1 | 260.0 | 1755.61 | 197.21 | 42.0 | 9.2 | 47.55 | 15.01 |
| mu_gdimux2_1 | S falls, Y falls | 235.5 | 222.2 | 33.93 | 148.34 | 3.6 | 6.7 | 3.75 | 11.26 |

The kit column comes from the kit cell that the views file names, simulated in the same run on
the kit's SPICE netlist with the kit's whole section of each corner and mismatch off, at the
same datasheet point. A table on the page shows which bench signal each kit pin takes, and the
page says where the kit cell's bench differs from the cell's:

| cell | kit cell | how it runs |
|---|---|---|
| mu_c2_1 | sky130_fd_sc_hd__maj3_1 | C and X share Y, so the majority gate holds like a C-element; the same walk |
| mu_c2b_1 | sky130_fd_sc_hd__maj3_1 | as for mu_c2_1, and B comes from an ideal source that inverts the bench's B. That source's energy is not counted, so the kit's energy leaves out the inverter a real bubble needs |
| mu_exor2_1 | sky130_fd_sc_hd__xor2_1 | the same walk |
| mu_cplat_1 | sky130_fd_sc_hd__dlxtp_1 | a transparent latch with a function of its own, on the walk of benches/kit/sky130_fd_sc_hd__dlxtp_1.views: its energy and leakage cover other events and states |
| mu_gdimux2_1 | sky130_fd_sc_hd__mux2_1 | the same walk, load and thresholds as the gdi library's |

The kit column is simulated, not read from the kit's Liberty, and the two differ in leakage: at
ss_100C_1v60 the kit's Liberty gives sky130_fd_sc_hd__inv_1 4.03 nW, where its models in ngspice
draw 4.4 pA from VPWR at 1.6 V with A = 0 (7 pW). Leakage operating points run at gmin = 1e-15 S,
the cell's own leakage, for the kit cell as for the Mutrim cell. mu_cplat_1's storage nodes U and
L and dlxtp_1's storage node a_560_47# (named in benches/kit/sky130_fd_sc_hd__dlxtp_1.views) are
node-set at each operating point, so neither latch settles at its metastable point.

tests/datasheet.test writes a page from a hand-made result (tests/cases/datasheet) and compares
it with the expected page. It fails a missing corner or figure, a garbled leakage, a missing or
unreadable GDS, disturbance figures that are missing or come from another netlist, and a
datasheet delay 0.011 ps from the timing tables' greatest. It checks the slowest arc, the mean
leakage and the worse held level in both orders, and each cell's function table against every
transition of its walk.

`mutrim views` draws each page's picture, and `make fifo4` the block's, with

    $PYTHON_EXE scripts/layout_picture.py GDS CELL PNG [WIDTH_PX]

The script shows diff, poly, li1, met1 to met3 with their contacts, nwell and, for a single
cell, the pin labels, and hides every other layer. It ends with status 1 and a message when
PDK_ROOT is not set, the GDS or the kit's layer file is missing, the GDS has no such cell, the
cell has no shape on the shown layers, or KLayout writes no picture.

### Energy hand check

tests/energy.test holds the characteriser's energy from every source to a hand calculation
(R1-4 of "Design review of the Mutrim plan"). The figures below are from its run of 2026-12-21
01:49 UTC at commit af4076c7ad33. It characterises mu_gdimux2_1 at tt_025C_1v80 and
takes the event where S falls with A = 1 and B = 0, so that Y rises from B's 0 V to A's level
through MPA and all its charge comes from A's driver. A tiny session deck of the test's own reads
Y before and after the edge, 0.000 V and 1.800 V, so ΔV = 1.800 V. C is the sum below, with each
junction taken over the swing from the kit's tt model cards (the test cites each file and line):

| term | fF |
|---|---|
| load | 2.0000 |
| wiring, the 7 C lines on Y of build/extracted/mu_gdimux2_1.spice | 0.3042 |
| MNB drain junction: area, sidewall, gate edge | 0.1280, 0.0382, 0.0627 |
| MNB overlap, cgdo·W | 0.1029 |
| MPA drain junction: area, sidewall, gate edge | 0.0737, 0.0833, 0.0673 |
| MPA overlap, cgdo·W | 0.0220 |
| C | 2.8822 |

C·V·ΔV is 9.338 fJ, and A's driver delivers 10.952 fJ, 1.17 times as much, inside the test's
25 %. The rest is mostly what the hand figure leaves out: MPA's channel charge, which also comes
from A (about 0.5 fF of gate over 1.3 V of overdrive), and S's own edge coupling into Y through
the overlaps and the S to Y wiring. On the opposite edge, S rising with A = 1 and B = 0, Y falls
to B through MNB and A's driver delivers -0.763 fJ, -0.08 times C·V·ΔV, so the same comparison
fails there, as it must. Twice and half the hand figure fail too.

## Held-input disturbance

A diffusion input drives a source or drain inside its cell, so its edge reaches the cell's other
inputs, and the gate that holds them must absorb it (R5-2 of "Design review of the Mutrim
plan"). `make disturb`, the CI stage disturb, runs `tclsh benches/disturb/run.tcl` on the
extracted netlists at tt_025C_1v80 and ss_100C_1v60, one deck a cell and corner with the kit's
whole section. Every input is driven by the kit's sky130_fd_sc_hd__inv_1, whose own input ramps
over 83.3 ps (50 ps from 20 to 80 %), each output carries 5 fF (2 fF on mu_gdimux2_1's Y), and
the inputs walk the cell's model, one edge every 6 ns. For each input held at each level, the
bench gives the farthest the pin moves from its rail during any event, and that event. Each
output must sit at its model's level at the end of every event, so a walk that goes wrong fails
the run. No limit applies to the excursions: the bench reports them, and the datasheets show
them. The runner writes reports/disturbance.md and build/disturb/disturbance.dict, the figures
that the datasheets read.

The run of 2026-12-21 01:28 UTC at commit af4076c7ad33 (reports/disturbance.md) took 74 s, 2
runs at once. The worst excursion of each input over both its levels:

| cell | held pin | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| mu_c2_1 | A | 5.4 mV, held at 1, B rises | 4.0 mV, held at 1, B rises |
| mu_c2_1 | B | 46.2 mV, held at 1, A rises | 33.3 mV, held at 1, A rises |
| mu_c2b_1 | A | 6.1 mV, held at 0, B rises | 5.2 mV, held at 0, B rises |
| mu_c2b_1 | B | 20.0 mV, held at 1, A falls | 15.1 mV, held at 0, A rises |
| mu_cplat_1 | C | 75.6 mV, held at 1, D falls | 60.1 mV, held at 1, D falls |
| mu_cplat_1 | D | 294.0 mV, held at 1, C rises | 206.4 mV, held at 1, C rises |
| mu_cplat_1 | P | 34.5 mV, held at 1, C rises | 24.0 mV, held at 1, C rises |
| mu_exor2_1 | A | 155.1 mV, held at 0, B rises | 133.4 mV, held at 0, B rises |
| mu_exor2_1 | B | 149.1 mV, held at 1, A rises | 135.9 mV, held at 1, A rises |
| mu_gdimux2_1 | A | 224.1 mV, held at 1, S falls | 189.5 mV, held at 1, S falls |
| mu_gdimux2_1 | B | 179.6 mV, held at 0, S rises | 152.6 mV, held at 0, S rises |
| mu_gdimux2_1 | S | 79.3 mV, held at 1, B falls | 72.2 mV, held at 1, B falls |

The report gives each excursion's side of the rail and the other inputs and state at the edge.
The diffusion inputs move most: mu_cplat_1's D, which feeds both latches' transmission gates,
mu_gdimux2_1's A and B, and mu_exor2_1's A and B. The C-elements' inputs reach only gates and
move less than 50 mV.

The design review measured 95 to 300 mV on mu_exor2_1's held B. The bench gives 133.4 mV above
0 V with B held at 0 and 149.1 mV below the supply with B held at 1, both when A rises, at
tt_025C_1v80.

| option | default | effect |
|---|---|---|
| -cells LIST | every cell of cells/ | runs the named cells, comma-separated |
| -corners LIST | tt_025C_1v80,ss_100C_1v60 | runs the named locked corners |
| -extracted DIR | build/extracted | reads CELL.spice from DIR, with no age check |
| -report PATH, -figures PATH, -runs DIR | reports/disturbance.md, build/disturb/disturbance.dict, build/disturb | where the report, the figures and the run folders go |
| -jobs N | one per processor | runs N ngspice runs at once |

Each run has its own folder, build/disturb/CELL/CORNER. The runner exits 1 when any run fails.

tests/disturb.test judges a recorded log of mu_exor2_1: an output 1 mV past 10 % of the supply
from its rail fails, and so do a missing or garbled figure, an Error line and a failed exit. The
worst excursion is the greatest in either order. A second deck written apart from the bench,
two copies of mu_exor2_1 with B held at 0 V and at the supply while A rises and falls, gives the
bench's worst figures of B within 2 mV and from the same edge, with the other edge's excursion
smaller by more than 2 mV.

## fifo4

fifo4 is the library's proof block: a four-stage two-phase micropipeline (Figures 10, 15 and 17
of "Micropipelines") with a 4-bit datapath, built from every Mutrim cell and from kit cells and
placed and routed by OpenROAD through ORFS ("Mutrim architecture", section 6). Its netlist,
fifo4/fifo4.v, is a structural netlist of library cells, not synthesised, and goes into the flow
as it stands.

| port | direction | use |
|---|---|---|
| rin, ain | in, out | input channel: a request event, then its acknowledge |
| din[3:0] | in | input data, held from rin's event to ain's |
| rout, aout | out, in | output channel |
| dout[3:0] | out | output data, valid from rout's event to aout's |
| clr | in | master clear, active high |

Both channels are two-phase: each transition of a request is one word, and each transition of
its acknowledge returns it. The sender must hold din steady from its rin event until ain
answers, and must set din before it moves rin.

### Stages

Stage k has a C-element control_k behind two kit clear gates, four capture-pass latches
latch_k_0 to latch_k_3, and a matched delay on its request out.

- control_k fires when its request has moved and its acknowledge equals its output: it computes
  C(request, !acknowledge). Its output capture_k drives the C pins of the stage's four latches.
- latch_k_0's Cd, the capture event amplified inside the latch after its capture gates, is the
  stage's request out and its acknowledge back. It goes through the matched delay to stage
  k+1's request, and it is stage k-1's pass control P. ain is stage 1's Cd. Stage 4's pass
  control is aout.
- latch_k_0's Pd, the pass event amplified, is control_k's acknowledge. The stage thus captures
  again only once its own latches have taken the pass event.

Because stage k's pass control is stage k+1's Cd, and Cd moves after stage k+1's capture gates,
stage k keeps its old word at its outputs until stage k+1 has captured it ("Design review of the
Mutrim plan", second review, S6).

### Roles of the cells

Every Mutrim cell has a job that the handshake test exercises and observes. The datapath leaves
each word unchanged end to end, so a cell that fails changes a word that the reference FIFO
compares.

| cell | instances | job | test step that fails without it |
|---|---|---|---|
| mu_c2b_1 | control_1, control_3 | stage control of stages 1 and 3: C(A, !B) with A the request and B the acknowledge, its bubble as the acknowledge's inversion | clear from unknown: capture_1 and capture_3 stay X; then every transfer, since stage 1 never captures and ain never answers |
| mu_c2_1 | control_2, control_4 | stage control of stages 2 and 4, with the acknowledge inverted by the kit nor2 that also clears it | every transfer beyond stage 1: rout never moves |
| mu_cplat_1 | latch_1_0 to latch_4_3 | the 16 data latches, capture on C, pass on P; latch_k_0's Cd and Pd are the stage's request out and its acknowledge | fill: four words held with the receiver stalled, then drained in order; every word's value |
| mu_exor2_1 | encode_2, encode_1, encode_0; decode_2, decode_10, decode_1, decode_0 | Gray encode after stage 1, and Gray decode after stage 4 in two levels: dout[1] = g3 ^ g2 ^ g1 and dout[0] = (g3 ^ g2) ^ (g1 ^ g0) | toggling words (0000 and 1111, 0101 and 1010) and every random word: a wrong XOR changes dout |
| mu_gdimux2_1 | swap_0, swap_1; unswap_0, unswap_1 | swap bits 0 and 1 of the Gray word while bit 3 is 1 between stages 2 and 3, and swap them back between stages 3 and 4, each followed by a kit inv_1 as its restoring input and a second inv_1 that gives back the bit's sense | every word with bit 3 = 1 whose Gray bits 0 and 1 differ, such as 1001 and 1101 among the random words |

The kit cells are sky130_fd_sc_hd__and2b_1 (request_gate_k), or2_1 and nor2_1 (ack_gate_k),
inv_1 (swap_restore_b, swap_drive_b, unswap_restore_b and unswap_drive_b) and the delay cells of the matched delays.

### Master clear

While clr is high, the kit gates hold every C-element in its own copy condition ("Design review
of the Mutrim plan", R1-1 and R2-2):

| C-element | clear gates | copy condition during clr |
|---|---|---|
| mu_c2b_1 | request_gate_k = and2b(clr, request), ack_gate_k = or2(Pd, clr) | A = 0, B = 1 |
| mu_c2_1 | request_gate_k = and2b(clr, request), ack_gate_k = nor2(Pd, clr) | A = B = 0 |

Every capture net then falls to 0, so every Cd and Pd, every matched delay's output, rout and ain
follow. The environment must hold rin and aout at 0 during clr. clr must stay high until every
delay line has emptied, because a request still inside a delay line when clr falls would fire
the next stage on a phantom word (R4-5).

**With clr already high at the clear gates, the stages clear in 4.13 ns at ss_100C_1v60**,
from the master clear run of 2026-12-21 07:31 UTC (`make fifo4-clear`, build/fifo4/clear.md). It
is the longest matched delay at ss plus a C-element's and a latch's clear time. In the slowest
state, stage 3's C-element and capture net take 661.4 ps, its latch 601.5 ps to Cd, and its
seven-cell delay line 2838.3 ps, to 50 %.

This clear time is not clr's least width. The run holds clr high from time 0 and starts each
stage from an `.ic` state, so it leaves out clr's own delay from the pin through its driver to
the clear gates, and it holds no margin for mismatch. A pulse at the clr pin must be longer than
the clear time by clr's delay to the gates. A pulse of 4.13 ns at the clr pin at ss_100C_1v60,
applied after one word has filled every stage, is too short on the routed block: request_4 is
still high when clr falls. No least width at the clr pin is stated yet (pending row
review:R4-5). The report of `make fifo4-clear` still prints the clear time as "clr's least
width".

The run simulates the whole routed block at ss_100C_1v60 with rin = aout = din = 0 and clr high
from time 0, from four power-up states set by `.ic` on each C-element's storage node X and on
every latch's storage nodes. Each must bring every stage net within 10 % of 0 V before clr falls,
and none may leave that band in the 5 ns after.

The checked stage nets are the C-elements' outputs, every Cd and Pd net in use, the output of
every delay cell of the matched delays, rout and ain. A C-element's storage node X holds !Y, so
state 1111 sets every X to 0, and each latch's U and L take the inverse of their stage's Y. A
state's clear time runs from time 0 to the moment the last checked net enters the band, and the
stages' clear time is the worst over the states.

| state (Y of control_1 to control_4) | clear time (ps) | last net | highest net after clr falls |
|---|---|---|---|
| 1111 | 4074.2 | request_4 | 6.1 mV |
| 0000 | 0.0 | ain | 6.1 mV |
| 1010 | 4126.8 | request_4 | 6.0 mV |
| 0101 | 3160.5 | request_3 | 6.1 mV |

A negative case runs clr for a quarter of the clear time from state 1111 and must fail: 22
nets are still high when clr falls, and capture_3 and capture_4 rise 2.85 and 3.63 ns after it,
the phantom word of R4-5. The clear and negative states each run in 10 to 18 s.

`make fifo4-clear` writes the routed netlist (see "Routed netlist") and then runs

    tclsh benches/fifo4/clear.tcl ?-netlist DIR? ?-runs DIR? ?-report PATH? ?-jobs N?

| option | default | effect |
|---|---|---|
| -netlist DIR | build/fifo4/netlist | reads the routed netlist that benches/fifo4/netlist.tcl wrote |
| -runs DIR | build/fifo4/clear | puts the run folders in DIR |
| -report PATH | build/fifo4/clear.md | writes the report to PATH |
| -jobs N | 2 | runs N ngspice runs at once |

### Matched delays

Each stage's request out goes through a chain of kit delay cells, chosen from transistor-level
runs of the routed block, never from Liberty: mu_gdimux2_1's output approaches its swing slowly,
and a kit receiver's Liberty assumes a full ramp (R4-2).

    make fifo4-delays              # choose the chains at ss_100C_1v60 and check them at every corner
    make fifo4-delays MODE=check   # run the lines as routed at the five corners, as CI does

benches/fifo4/netlist.tcl writes the routed block as a SPICE netlist: OpenROAD's write_cdl of
build/fifo4/6_final.odb, each Mutrim cell bound to the netlist that `signoff extract` writes and
each kit cell to the kit's SPICE, port orders checked, and each routed net's capacitance from
the SPEF as one capacitor to ground, its coupling capacitors counted in full. benches/fifo4/delays.tcl
cuts each segment's launching pins from their nets and drives them, while the rest of the
block runs as built and the receiver acknowledges at once (aout follows rout). Each segment
makes four transfers, 0000 to 1111 to 0000 to 1111 to 0000 at the next latches' inputs, so that
each bit rises and falls in each kind:

| transfer | what launches it |
|---|---|
| rippled, control rising | stage k is transparent, and D and its request rise together |
| pass-launched, falling | stage k holds the word, P rises, and D has the next word |
| pass-launched, rising | the same, with P falling |
| rippled, control falling | stage k is transparent again, and D and its request fall together |

The data path runs from the launching edge to the last bit at the next latches' D (at dout for
the output) within 10 % of its rail, and the control path to the next capture net (to rout)
crossing 50 %. A chain meets when control minus data minus mu_cplat_1's setup from the corner's
Liberty is at least 15 % of the data path. The setup is the greatest of mu_cplat_1's D against C
tables, each read at 50 ps on both pins, where the views stated a single setup before the tables
grew to 3 x 3, and the output segment's margin is rout less dout. The run chooses each chain at
ss_100C_1v60 from the control path without the delay line and each candidate cell's delay with
its routed load, then runs it at all five corners. A corner that falls short makes the next
longer chain the choice.

The chains were chosen by the run of 2026-12-21 06:57 UTC (choice at ss_100C_1v60, then the worst
corner), and the check run of 07:30 UTC on the final route confirms them. Each margin is the
least over the segment's four transfers at the corner. Those transfers move all four bits
together (0000 and 1111), so a select's S never moves while its A and B differ. That is the
select's slowest arc, and the margins do not exercise it. A stream in which it sets the data
path, such as 0110 after 1101, leaves segment 3 less margin at ss_100C_1v60 than the table gives.

| segment | data path | chain | data path at ss (ps) | chain at ss (ps) | margin at ss (ps), needed | least margin over tt, ff, fs (ps), needed |
|---|---|---|---|---|---|---|
| 1, stage 1 to 2 | Gray encode | dlymetal6s2s_1 | 1350.5 | 172.5 | 859.8, 202.6 | 346.1 at ff, 78.9 |
| 2, stage 2 to 3 | swap, inv_1 pair | dlymetal6s6s_1, 3 dlygate4sd3_1, dlygate4sd1_1 | 2682.1 | 1901.0 | 1354.7, 402.3 | 516.9 at ff, 215.0 |
| 3, stage 3 to 4 | unswap, inv_1 pair | 7 dlygate4sd3_1 | 2794.9 | 2838.2 | 2203.6, 419.2 | 1284.1 at ff, 216.1 |
| 4, stage 4 to rout | Gray decode | 2 dlygate4sd1_1 | 1679.2 | 565.0 | 387.7, 251.9 | 179.3 at ff, 98.9 |

The swap and unswap lines are long because the GDI path slows down less than the delay cells
from ss to the faster corners: at tt its data path is still 2.2 ns. At sf_025C_1v80 both fail
outright, whatever the chain: mu_gdimux2_1's low level stays at 0.81 to 0.87 V, inside its locked
bound, while the inv_1 that restores it switches at 0.70 V (a DC sweep on the kit's sf section,
a probe not kept in the project), so a falling bit never falls (pending row
known:gdi_receiver_sf). The run judges ss_100C_1v60, the corner that sets the chains, and
prints and tables every other corner's shortfall as a miss. The margin bench is to judge every
corner and mismatch sample.

sf_025C_1v80 is not the only condition where the swap path fails. fifo4 as built, run at
transistor level with its extracted cells, the kit's cells and the inv_1 pairs as the receivers
of the four selects, delivers wrong words, always in bits 0 and 1, at these conditions:

| transistors | conditions where fifo4 delivers wrong words |
|---|---|
| tt | -40 C and 1.8 V, -40 C and 1.6 V |
| ss | -40 C and 1.6 V, 25 C and 1.6 V |
| mismatch samples | at fs_025C_1v80 and at ss_100C_1v60 |

At these conditions the inv_1 reads as highs the lows that MPA passes while S = 0, and at
-40 C and 1.6 V the select's highest 0 lies above its lowest 1 with tt and with ss transistors.
The project's benches run the five locked corners only, and the matched-delay run has no
mismatch, so none of them repeats these conditions yet. The pending rows known:gdi_receiver_sf
and mutrim:spec:bundling_margin name them.

`make fifo4-delays` writes the routed netlist and then runs

    tclsh benches/fifo4/delays.tcl ?-mode choose|check? ?-netlist DIR? ?-lib DIR? ?-runs DIR? ?-report PATH? ?-jobs N?

| option | default | effect |
|---|---|---|
| -mode choose, check | choose | check runs the lines as routed instead of choosing chains |
| -netlist DIR | build/fifo4/netlist | reads the routed netlist that benches/fifo4/netlist.tcl wrote |
| -lib DIR | build/lib | reads Mutrim's merged Liberty |
| -runs DIR | build/fifo4/delays | puts the run folders in DIR |
| -report PATH | build/fifo4/delays.md | writes the table to PATH |
| -jobs N | 2 | runs N ngspice runs at once |

#### Routed netlist

`make fifo4-delays` and `make fifo4-clear` read the routed block's SPICE netlist, which you can
write alone:

    tclsh benches/fifo4/netlist.tcl ?-odb PATH? ?-spef PATH? ?-extracted DIR? ?-views DIR? ?-kit DIR? ?-out DIR?

| option | default | effect |
|---|---|---|
| -odb PATH | build/fifo4/6_final.odb | the routed block |
| -spef PATH | build/fifo4/6_final.spef | its parasitics |
| -extracted DIR | build/extracted | the extracted Mutrim cells, CELL.spice |
| -views DIR | build/views | the Mutrim views, DIR/CELL/CELL.cdl |
| -kit DIR | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd | the kit's cell library |
| -out DIR | build/fifo4/netlist | where the netlist goes |

It writes these files into the -out folder only:

| file | contents |
|---|---|
| fifo4.cdl | write_cdl's netlist, as OpenROAD wrote it |
| fifo4.spice | .subckt fifo4 with every instance and one capacitor a routed net |
| cells.spice | the subcircuit of every master used, copied from the extracted netlists and the kit's SPICE |
| fifo4.dict | the same netlist as a Tcl dict, which the fifo4 benches read |

The netlist leaves out the kit's fill cells, which write_cdl drops, and the tap cells. The kit's
SPICE of both holds no device, and each ties only the rails and wells, which the decks' supplies
hold.

### Place and route

    make fifo4

needs `make build` and `make views-all` first. It checks that every Mutrim cell that the
netlist uses has build/lef/CELL.lef, build/gds/CELL.gds and a cell group in the tt Liberty,
and stops naming the first missing file. It then runs ORFS (`$FLOW_HOME`, platform sky130hd) in
build/fifo4/flow, copies the routed database, GDS, DEF, SPEF and netlist to build/fifo4/6_final.*,
checks that the routed netlist holds every instance of fifo4/fifo4.v with its own cell and nothing
more, prints the block's figures and draws build/fifo4/fifo4.png with KLayout (met1 to met3,
without the power straps on met4 and met5). signoff's routed check reads build/fifo4/6_final.odb
and 6_final.gds (the [routed] section of signoff/mutrim.toml).

You can also run the block checks alone:

    tclsh fifo4/block.tcl inputs NETLIST
    tclsh fifo4/block.tcl kept NETLIST ROUTED
    tclsh fifo4/block.tcl summary REPORT

inputs runs the check of the cells' views before the flow, and kept the check of the routed
netlist after it. summary prints the cell count, area and utilisation from the flow's final
report. Each ends with status 1 and a message on any failure.

| setting (fifo4/config.mk) | value | why |
|---|---|---|
| SYNTH_NETLIST_FILES | fifo4/fifo4.v | the netlist is already one of library cells; Yosys's whitebox read of the Liberty cannot resolve a statetable's internal node |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | build/lef and build/gds of each Mutrim cell that the netlist uses | the cells as now built |
| ADDITIONAL_LIBS | build/lib/mutrim__tt_025C_1v80.lib, mutrim_gdi__tt_025C_1v80.lib | the cells as now characterised |
| ADDITIONAL_SITES | unithddbl | mu_cplat_1 stands on two rows |
| DIE_AREA, CORE_AREA | 60 by 60 um, a core of 106 sites by 18 rows | about 45 % utilisation; an even row count for the double-height cells |
| DONT_BUFFER_PORTS, SKIP_* repairs, POST_PDN_TCL = fifo4/keep.tcl | no port buffers or repairs; dont_touch on every instance and net after the power grid | no cell is resized, buffered or removed. Set before the power grid, dont_touch kept the grid from connecting the instances' power pins |

The kit's tap cell sky130_fd_sc_hd__tapvpwrvgnd_1 stands every 14 um, as the platform places it.
The flow's own `make lvs` fails as installed; signoff's routed check does the LVS.

The route of 2026-12-21 07:30 UTC (`make fifo4` at commit 9699a24, 1 min 48 s on eight processors):

| figure | value |
|---|---|
| cells | 62 of the netlist: 16 mu_cplat_1, 7 mu_exor2_1, 4 mu_gdimux2_1, 2 mu_c2b_1, 2 mu_c2_1, 8 inv_1, 4 and2b_1, 2 or2_1, 2 nor2_1 and 15 delay cells; and 30 tap cells |
| cell area | 1184.9 um2, taps included |
| core, die | 2387.3 um2 (48.76 by 48.96 um), 60 by 60 um |
| utilisation | 49.6 % |

signoff's routed check passes it: the block uses every row cell as now drawn, and its GDS passes
DRC and LVS.

Two changes to the cells came from routing the block. Magic's `lef write -hide` cut each li1 pin
down to the part around its label, 0.08 um tall on a poly-contact pad, and the router found no
access point on mu_c2_1's A; the LEFs now carry every shape, and tcl/lef.tcl adds the cells'
mcon and via1 cuts to OBS, without which the router put its vias too close to the cells' own
(mcon.2 and via.1a in signoff's routed check). mu_c2_1's and mu_c2b_1's Y crossed over A in
met1, which left A's pad with no way out; Y's two met1 pads are now joined in met2.

### Handshake test

    make fifo4-test

runs after `make fifo4`. It first runs the reference FIFO's and the annotation proof's pytest
cases, then, at tt_025C_1v80 and at ss_100C_1v60:

1. fifo4/sdf.tcl in OpenSTA reads the kit's and Mutrim's Liberty at the corner, the routed
   netlist and SPEF, and writes build/fifo4/fifo4__CORNER.sdf. OpenSTA cuts one arc of each
   handshake loop and writes it as 0, so the script fills those C-element arcs from its delay
   calculator. Where Liberty times one pin pair twice (mu_cplat_1's C to Q, mu_gdimux2_1's S
   to Y), Icarus keeps only the last IOPATH, so the script writes one at the slower arc.
2. Icarus compiles the routed netlist with the cells' Verilog models (build/views/CELL/CELL.v,
   the kit's models with their specify blocks) under `-gspecify`, and the top
   fifo4/fifo4_top.v annotates the SDF with `$sdf_annotate`.
3. The cocotb test drives both channels and records every event, and fifo4/reference.py checks
   the trace.

You can run each step alone from the project root:

    build/venv/bin/python -m pytest -p no:cacheprovider -q tests/test_reference.py tests/test_annotation.py
    FIFO4_CORNER=tt_025C_1v80 sta -no_init -no_splash -exit fifo4/sdf.tcl
    build/venv/bin/python fifo4/run_handshake.py tt_025C_1v80

sdf.tcl takes the kit's Liberty from PDK_ROOT, and Mutrim's Liberty, the routed netlist and its
SPEF from build/. The handshake run's folder is build/fifo4/handshake_CORNER. Besides the
annotation step below, the run fails on a missing input, a compile error, an SDF warning from
the simulator other than its unsupported timing checks, and a failed or missing cocotb result.

| step | what it checks |
|---|---|
| annotation | every INTERCONNECT entry of the SDF is applied, no SDF error, and a measured rin-to-ain delay equals the SDF's sum within 5 ps |
| clear from unknown | with no initial value, every stage net (capture_k, Cd, Pd, the delays' outputs, rout, ain) is X at 1 ps; after 30 ns of clr all are 0 and stay 0 for 10 ns after clr falls |
| fill and drain | four words are acknowledged with the receiver stalled, a fifth is not, and all five then arrive in order |
| toggling words | 0000 and 1111, 0101 and 1010, so that every bit rises and falls through every stage |
| stalled receiver | a 60 ns stall in the middle of a stream |
| random words | 48 words from a fixed seed, 20261221 |
| protocol | on both channels, request and acknowledge events alternate, data stay still from request to acknowledge, and no more than four words are held |

The C-elements' Verilog models (cells/mu_c2_1.v, cells/mu_c2b_1.v) keep their state unknown
while an input is unknown, unless a known input already equals the state, so a stage that clr
does not reach stays X in this test. An earlier mu_c2b_1 model took an unknown B as unequal to A
and copied A, which hid a missing clear.

The reference FIFO reads the trace of both channels. A dropped word, a repeated word, a word out of
order, a request while the previous one is unacknowledged, a data change between request and
acknowledge, and a missing or garbled trace each fail tests/test_reference.py, and a correct trace
passes.

You can check one trace file yourself:

    python3 fifo4/reference.py TRACE

It prints a summary of the transfers it checked, or the first violation. A trace file has one
record a line, `TIME SIGNAL VALUE`:

| field | values |
|---|---|
| TIME | integer picoseconds, never going back |
| SIGNAL | rin, ain, din, rout, aout or dout |
| VALUE | 0, 1 or x for the handshake wires, four binary digits for din and dout, x for an unknown bit |

Lines that begin with # are comments. The trace lists changes only, and records at the same time
are taken in file order. Both handshake wires of a channel start at 0, as after a master clear.

The test makes no timing claim for the GDI path, whose Liberty understates the slow approach to
its swing ("Design review of the Mutrim plan", R4-2), and Icarus applies no timing check, so
mu_cplat_1's setup and hold are not judged here (pending row known:icarus_timing_checks). Both
are the margin bench's to measure.
