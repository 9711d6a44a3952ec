# fifo4 report

fifo4, the routed proof block, as placed and routed, cleared and handshaken on 2026-12-21. Each
figure names its run. The user guide's fifo4 section describes the block and the runs.

## Place and route

Run: `make fifo4`, 2026-12-21 07:30 UTC, at commit 9699a24, ORFS platform sky130hd, 1 min 48 s on
eight processors.

| figure | value |
|---|---|
| cells of the netlist | 62: 16 mu_cplat_1, 7 mu_exor2_1, 4 mu_gdimux2_1, 2 mu_c2b_1, 2 mu_c2_1, 8 inv_1, 4 and2b_1, 2 or2_1, 2 nor2_1, 15 delay cells |
| tap cells | 30 sky130_fd_sc_hd__tapvpwrvgnd_1 |
| cells with taps | 92 |
| cell area | 1184.9 um2 |
| core | 2387.3 um2, 48.76 by 48.96 um |
| die | 60 by 60 um, 3600.0 um2 |
| utilisation | 49.6 % |
| kept instances | all 62, each with its own cell (fifo4/block.tcl kept) |

signoff's routed check passes the block: it uses every row cell as now drawn, and its GDS passes
DRC and LVS.

## Handshake test

Run: `make fifo4-test`, 2026-12-21 07:30 UTC, on the route above.

| corner | SDF | transfers checked | rin to ain, measured and SDF (ps) | result |
|---|---|---|---|---|
| tt_025C_1v80 | 127 of 127 INTERCONNECT entries applied, no SDF error | 78 | 1088 and 1087 | passed |
| ss_100C_1v60 | 127 of 127 INTERCONNECT entries applied, no SDF error | 78 | 1891 and 1890 | passed |

At each corner the 78 words sent were received in order and value, with at most four held; the
receiver stalled for 100 ns with four words held and for 60 ns in mid-stream; every stage net
was X at 1 ps and 0 after 30 ns of clr. The reference FIFO's own tests and the annotation tests
passed, 55 cases. Icarus applied none of the SDF's 16 timing checks.

## Master clear

Run: `make fifo4-clear`, 2026-12-21 07:31 UTC, ss_100C_1v60, 45 s. With clr already high at
the clear gates, the stages clear in 4126.8 ps, from the state 1010 of the four C-elements. This
is not clr's least width at its pin, which must add clr's own delay to the gates (user guide,
Master clear). All four states clear, and a clr of a quarter of the clear time fails as it
must, with a phantom capture on stages 3 and 4.

## Matched delays

Choice: `make fifo4-delays`, 2026-12-21 06:57 UTC. Check on the route above:
`tclsh benches/fifo4/delays.tcl -mode check -jobs 4`, 2026-12-21 07:30 UTC, 284 s.

| segment | chain | least margin at ss, tt, ff, fs (ps) | sf_025C_1v80 |
|---|---|---|---|
| 1, Gray encode | dlymetal6s2s_1 | 346.1 at ff | meets |
| 2, swap | dlymetal6s6s_1, 3 dlygate4sd3_1, dlygate4sd1_1 | 516.9 at ff | fails: a falling bit stays high |
| 3, unswap | 7 dlygate4sd3_1 | 1284.1 at ff | fails: a falling bit stays high |
| 4, Gray decode to rout | 2 dlygate4sd1_1 | 179.3 at ff | meets |

The sf failure is the GDI's low level against its inv_1 receiver (pending row
known:gdi_receiver_sf). The same swap path also fails at conditions between the locked corners
and in mismatch samples, which that row names. The margins cover the four transfers of 0000 and
1111 only, which never move a select's S while its A and B differ (user guide, Matched delays).
The margin bench over corners and mismatch samples is not built yet.
