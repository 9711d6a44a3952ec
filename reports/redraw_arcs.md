# Arcs before and after the standard-Vt redraw

The repair of the first two cells made their pass pfets pfet_01v8 in a hole in hvtp ("Design
review of the Mutrim plan", review of the first two cells, R5-1). This report gives each mu_c2_1
arc and mu_exor2_1's arc "A falls with B = 0" on the extracted netlists, before and after that
redraw, at start widths.

## The runs

Both runs use the cell bench (benches/cells/run.tcl) with 50 ps input edges (20 to 80 %), ideal
input sources and 5 fF on Y, on the netlists that `signoff extract` writes. The figures are copied
here from the two reports that the commands below write.

| run | layout | date | commands |
|---|---|---|---|
| before | commit 3c18f9e, every pfet pfet_01v8_hvt, mu_c2_1 13 sites | 2026-12-20 21:31 UTC | `git worktree add /tmp/before 3c18f9e`, then in it `make build` and `signoff extract signoff/mutrim.toml`, then here `tclsh benches/cells/run.tcl -extracted /tmp/before/build/extracted -corners tt_025C_1v80,ss_100C_1v60 -report /tmp/arcs_before.md -runs build/bench-before -jobs 6` |
| after | this redraw, mu_c2_1 14 sites | 2026-12-20 21:31 UTC | `make build`, `make extract`, then `tclsh benches/cells/run.tcl -corners tt_025C_1v80,ss_100C_1v60 -report /tmp/arcs_after.md -runs build/bench-after -jobs 6` |

## Delays (ps, extracted)

| cell | arc | tt_025C_1v80 before | tt_025C_1v80 after | ss_100C_1v60 before | ss_100C_1v60 after |
|---|---|---|---|---|---|
| mu_c2_1 | B rises, Y rises (A = 1) | 252.1 | 251.4 | 416.0 | 414.9 |
| mu_c2_1 | B falls, Y falls (A = 0) | 256.0 | 224.2 | 447.2 | 366.0 |
| mu_c2_1 | A rises, Y rises (B = 1) | 285.9 | 282.7 | 474.6 | 468.2 |
| mu_c2_1 | A falls, Y falls (B = 0) | 319.8 | 315.0 | 558.8 | 532.3 |
| mu_exor2_1 | A falls with B = 0, Y falls | 332.6 | 291.8 | 584.0 | 483.2 |

The arcs that end with Y falling pull X up through a pass pfet, so they gain most from the
standard-Vt device: mu_exor2_1's slowest arc drops by 12 % at tt_025C_1v80 and 17 % at
ss_100C_1v60, and mu_c2_1's "B falls" arc by 12 % and 18 %. The arcs with Y rising pull X down
through the pass nfets and move by 1.3 % at most. mu_c2_1's slowest arc, "A falls", waits for ND
to rise through the high-Vt pull-up MPNA before the pass gate carries it to X, and drops by 2 %
and 5 %.
