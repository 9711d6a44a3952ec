# Mutrim

Mutrim is a library of pass-transistor and gate-diffusion-input (GDI) standard cells for two-phase
micropipelines on SKY130 (sky130A), and the Tcl tool that sizes and builds them inside Magic 8.3 in
batch mode. The cells sit in the rows of sky130_fd_sc_hd and abut its cells in every flip. The
circuits come from "Micropipelines" (Sutherland, Turing Award lecture, 1989). The plan is "Mutrim
architecture" and its review "Design review of the Mutrim plan".

This first step of the library holds two drawn cells, their schematics, Verilog models and LEF
views, a schematic bench at the five locked corners, and the build that every later step extends.
Sizing (`mutrim size`), Liberty and the other views (`mutrim views`) and the proof block fifo4 are
not built yet. signoff/pending lists everything that is still open.

## The two commands

You need a machine where Magic 8.3, ngspice 45, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT` and the sign-off command `signoff` are installed.

| command | what it does |
|---|---|
| `make lib` | the main job: builds every cell in cells/ into build/ and copies each LEF to lib/lef |
| `make ci` | the tests: every stage below, each timed, ending with a whole signoff run |

Both start with `make setup`, which installs the Debian package `tcl` when tclsh is missing and
checks that `tcltest` loads. The project installs no Python package. CI runs `bash .ci/run`, which
installs `make` when it is missing and then runs `make ci`. `make ci` runs these stages:

| stage | what it runs |
|---|---|
| setup | `make setup` |
| tools | checks that magic, ngspice, netgen, klayout, signoff, tclsh and the kit's Magic rc file are there |
| build | `make build`: every cell into build/ only, so that signoff compares lib/ with a fresh build |
| test | `make test`: the project's own tcltest cases |
| bench | `tclsh benches/schematic/run.tcl`: the schematic bench at the five locked corners |
| signoff | `signoff run signoff/mutrim.toml`, whole |
| pending | prints signoff/pending |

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
| mu_c2_1 | two-input Muller C-element: Y copies A and B when they agree and holds while they differ | 5.98 x 2.72 (13 sites) | 16 |
| mu_exor2_1 | event XOR: Y = A ^ B, so an event on either input is an event on Y | 3.68 x 2.72 (8 sites) | 8 |

Both cells have the same pins, in the kit's order:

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
a first drawing selected by the state itself, which was four to eight times slower. The schematic
bench keeps both as studies.

**mu_exor2_1** passes X = A ? B : !B through a transmission gate (on while A = 1) and a pair whose
sources are A and !A (on while A = 0), and restores it with an output inverter.

### Template

| item | value |
|---|---|
| row | 2.72 um on the 0.46 um site unithd, no taps: place the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 beside the cells |
| rails | met1, 0.48 um wide, centred on the top and bottom edges, with li1 rails beneath |
| n-well | -0.19 to 2.91 um in y, 0.19 um past each side, as in the kit |
| implants | nsdm -0.19 to 1.015 um, psdm 1.355 to 2.91 um and hvtp 1.25 to 2.72 um across the whole cell, drawn as Magic mask hints |
| devices | nfet_01v8 and pfet_01v8_hvt, L = 0.15 um, start widths 0.42 um |
| pins | li1 |

Every pfet is pfet_01v8_hvt, the plan's pass pfets included. The hd row carries hvtp across every
cell. A standard-Vt pfet needs a hole in it, and such a hole leaves hvtp edges closer than 0.38 um
(hvtp.2) wherever a flipped row sits above. This was seen in signoff's abutment check of mu_c2_1.

### Stretch handles

Each sizable device carries one stretch handle, which the sizing step will move. A handle is an
rlabel on Magic's `comment` layer, so it makes no geometry, no net and no pin.

| part | convention |
|---|---|
| name | `h.DEVICE.DIR`, where DEVICE is the schematic's device name without its leading X (`h.MNO.n`) |
| box | the 0.005 um strip at the device's inner diffusion edge, which faces the middle of the cell, from the centre of one neighbouring contact to the other (to the diffusion's end where it has no contact) |
| direction | `n` for an nfet, whose edge moves up, and `s` for a pfet, whose edge moves down. A positive change widens the device |
| layers moved | diffusion and the transistor channel only (ndiff, pdiff, scnmos, scpmoshvt). Contacts, li1, poly and metal stay put, so a stretch never moves a contact off its diffusion or into a rail |

`make layout` checks that every device of the schematic has exactly one handle and every handle
names a device. The stretch itself comes with the sizing step. Until then `make layout` refuses a
sizes file that changes any width.

### Known weaknesses

| cell | weakness | pending row |
|---|---|---|
| mu_c2_1 | the li1 pins A and B are single poly-contact pads of 0.17 by 0.33 um; router access is untested until fifo4 is routed | known:narrow_pins |

## Sources and the build

| path | contents |
|---|---|
| cells/CELL.mag | hand-placed start layout with its stretch handles |
| cells/CELL.spice | schematic, written apart from the layout, widths as parameters |
| cells/CELL.v | behavioural model |
| sizes/CELL.sizes | chosen widths, `DEVICE WIDTH_UM` a line (none yet) |
| build/cells/CELL.spice | the schematic with the widths substituted, by tcl/schematic.tcl |
| build/mag/CELL.mag, build/lef/CELL.lef | the layout as built and its LEF, by tcl/layout.tcl inside Magic |
| lib/lef/CELL.lef | committed LEF, a copy of build/lef made by `make lib` |
| benches/schematic/ | the schematic bench; reports/schematic_bench.md is its last run |
| doc/design_review.rst | the project's review table |

`make layout CELL=mu_c2_1` builds one cell in about a second. A missing cell, a sizes line naming
a device the schematic lacks, a width off the 0.005 um grid or below the kit's least, and a garbled
line each fail with a message naming the file and line.

## Schematic bench

`tclsh benches/schematic/run.tcl` drives each schematic at its start widths at the five locked
corners and checks that mu_c2_1 switches only when both inputs have moved, holds while they
differ (also under 1.5 ns input edges), and that mu_exor2_1 switches on every input event.
reports/schematic_bench.md holds the figures of its last run, with the date and the command.
