Design review table
===================

Mutrim sizes pass-transistor and GDI standard cells for two-phase micropipelines on SKY130 and
builds them into a library that abuts sky130_fd_sc_hd. Its plan is "Mutrim architecture". In
"Design review of the Mutrim plan" three reviewers each hunted one kind of failure: R1 in ordinary
operation, R2 at limits, errors and mode changes, R3 against the budgets. A second review of the
plan then raised six cases, S1 to S6, about the C-element and fifo4's bundling margin, and a
review of the revised fifo4 section (R4) followed. A review of the first two cells (R5) came once
mu_c2_1 and mu_exor2_1 were drawn, and a review after fifo4 (R6) used the views as a user's own
flow reads them.

This table is the project's record of each finding and of what covers it. Look up a finding to
see what the plan now says, what covers it and whether that cover exists yet. Each issue that lands
a cover updates its row.

Reading the table
-----------------

Table 1 keeps the design review's rows, paired ids included. Table 2 has a row for each case of
the second review, S1 to S6. Table 3 lists what was found while building, table 4 the review of the
first two cells, table 5 the review of the revised fifo4 section, and table 6 the review after
fifo4.

- **Severity**: high is wrong silicon or a false pass, medium is a failing run or an overrun, low
  is anything else. No finding here is low.
- **Fix**: what the plan now states, with its section of "Mutrim architecture".
- **Covered by**: the test, check or run that covers the finding, or the kind of issue that will
  build it.
- **Status**: open means nothing in the project covers the finding yet. Open (partly covered)
  means the part named in the cell is built and the rest is open.

The failing cases and their figures come from the reviews. For a row marked open no cover has
been built or simulated yet.

What is built so far
--------------------

- ``make layout CELL=...`` in the repository skeleton. It writes one cell's schematic, layout and
  LEF, and checks it in the DRC frame, in 8 to 17 s, and it is the build of the layout faults
  (R3-5). Until the stretch code exists it refuses a sizes file that changes any width.
- The five central cells, mu_c2_1, mu_c2b_1, mu_exor2_1, mu_cplat_1 and mu_gdimux2_1, drawn
  with standard-Vt pass pfets in holes in hvtp and passing signoff's drc, abutment, lvs, pex,
  lef, original and logic checks. mu_cplat_1 stands on two rows (site unithddbl) with its Cd and
  Pd outputs drawn (part of S6). The abutment check places each cell in every flip, beside the
  others, beside the kit's tap cell and beside kit cells (part of R2-5).
- Mutrim's DRC frame, which ``make layout`` runs on every cell: the cell beside itself in every
  flip, beside the kit's tap and inv_1, and under and over flipped rows of its copies at every site
  offset, checked by Magic's full DRC and the kit's KLayout deck (R2-5, R5-5), with frames of
  its own for a double-height cell.
- A cell bench at the five locked corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95,
  sf_025C_1v80 and fs_025C_1v80) on the extracted netlists, with the schematics beside them and
  labelled, and a long-hold check at ss_100C_1v60 and sf_025C_1v80 (R5-3, R5-4).
- The swing bench of mu_gdimux2_1, which signoff runs for the locked rows gdimux_vol_* and
  gdimux_voh_* (R1-2, R2-3).
- The planted faults c2_no_mpny (the long-hold check), cplat_swapped (signoff's logic check on
  mu_cplat_1) and c2b_bubble (signoff's logic check on mu_c2b_1).
- ``mutrim views`` (bin/mutrim): each cell characterised in one ngspice session a corner on its
  extracted netlist, with its nearest kit cell beside it, into per-corner Liberty, CDL, LEF,
  Verilog with specify delays and a one-page datasheet; the committed libraries pass signoff's
  liberty, arcs and rebuilt checks at all five corners (R1-3 in part, R2-1, R5-2), and read in
  Yosys, ABC and OpenSTA as ORFS runs them, with a dont-use list for ORFS (R6-2). The hand
  check of mu_gdimux2_1's energy (R1-4) and the held-input disturbance bench (part of R5-2).
- fifo4, the routed proof block: its structural netlist of every Mutrim cell and kit cells,
  placed and routed by ORFS with ``make fifo4`` and passing signoff's routed check (DRC and LVS of
  the block, every row cell used as now drawn), its master clear from kit gates, its matched
  delays chosen from transistor-level runs, and the cocotb handshake test on Icarus with the
  SDF at tt and ss, checked by a Python reference FIFO (R1-1, R2-2, R1-5, R4-2, R4-5, S5, S6).
- ``make ci``, which prints each stage's time (part of R3-2).

Everything else in the tables is future work, named by the kind of issue that will cover it.

Table 1: the plan review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 26 20 13

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1-1, R2-2
     - Master clear sets both inputs of each stage C-element equal. mu_c2b_1 copies only while
       they differ, so it keeps its power-up value and Icarus shows X on rout and ain after clr.
     - high
     - While clr is high, kit gates hold each C-element in its own copy condition: A = B = 0 for
       mu_c2_*, A = B = C = 0 for mu_c3_1, and A = 0, B = 1 for mu_c2b_1 (section 6).
     - fifo4's clear gates (and2b_1 on each request, or2_1 before mu_c2b_1 and nor2_1 before
       mu_c2_1 on each acknowledge). The handshake test starts every C-element at X in Verilog,
       whose models stay unknown while an input is unknown, and finds every stage net X at 1 ps
       and 0 after 30 ns of clr, at tt and ss (run of 2026-12-21 07:30 UTC). The master clear
       run does the same at transistor level at ss_100C_1v60 from four power-up states (table 5,
       R4-5).
     - covered
   * - R1-2, R2-3
     - The two-transistor select cannot reach the old GDI rows (VOL at most 0.45 V, VOH at least
       0.85 V) or the kit's 20 % and 80 % slew thresholds. VOL drifts for hundreds of ns, so a
       bench that waits long passes a cell that the logic check fails.
     - high
     - The locked rows state the swing per corner, 6 ns after each input event, with an inv_1
       input and 2 fF load. mu_gdimux2_1 has its own Liberty library with thresholds inside its
       swing (sections 1 and 7).
     - The swing bench (benches/gdiswing.sp), judged by the spec rows gdimux_vol_* and
       gdimux_voh_*, with its tests on stand-ins; signoff's logic check with the cell's levels at
       all five corners. The cell's own Liberty library, lib/mutrim_gdi__CORNER.lib, whose slew
       thresholds lie 30 % of the locked swing inside it at each corner, and whose logic check
       steps 6 ns as the rows do.
     - covered: the ten rows pass at their corners on the extracted netlist, by 12 to 26 mV, and
       the gdi library passes signoff's liberty and arcs checks at all five corners, in the
       signoff run of 2026-12-21 02:22 UTC.
   * - R1-3
     - The kit's dlxtp_1, measured beside mu_cplat_1, holds a special_nfet_01v8 at W = 0.36 um
       that the light deck cannot load, so every candidate fails.
     - medium
     - Kit cells are measured once per run with the kit's whole CORNER_mm section. Mutrim builds a
       run-time model of the special devices from the kit's five corner files (section 4.2).
     - ``mutrim views``: each cell's nearest kit cell runs in its own deck a corner with the
       kit's whole CORNER_mm section, mismatch turned off by alterparam, and stands beside the
       cell in its datasheet; dlxtp_1 runs beside mu_cplat_1 at all five corners in the views
       run of 2026-12-21 01:16 UTC. The sizing issue: the run-time model of the special devices
       and its test.
     - open (partly covered): the kit cells run with the whole section. The run-time model of
       the special devices is not built, and the session refuses a netlist that uses them.
   * - R1-4, R2-4
     - Energy as VPWR's energy minus C·V² is negative for mu_gdimux2_1 and blind to wider pass
       devices. An infeasible start leaves the score's normaliser undefined.
     - medium
     - Energy is what every source delivers, the bench's input drivers and the load included. An
       infeasible start, or a worst figure at or below zero, stops the run and names the corner
       and sample (section 4.3).
     - The sizing issue: tests with zero and negative normalisers. tests/energy.test: the
       characteriser's energy from A's driver when S falls with A = 1 and B = 0 on the extracted
       mu_gdimux2_1 at tt_025C_1v80, 10.95 fJ, within 25 % of C·V·ΔV worked by hand from the
       load, the wiring and the kit's junction and overlap figures, 9.34 fJ, and the opposite
       edge, -0.76 fJ, outside it.
     - open (partly covered): the hand check is built. The normaliser tests wait for the sizing
       issue (pending rows plan:size and plan:figure:score).
   * - R1-5
     - The handshake test runs the kit's delay cells at 0 ps. With -gspecify it fails a design
       whose margin passes. Without it, capture and data race in one Icarus time step.
     - high
     - OpenSTA writes an SDF from the routed SPEF and the tt and ss Liberty. Icarus runs with
       -gspecify and $sdf_annotate (section 6).
     - The handshake test (``make fifo4-test``, CI stage handshake): cocotb on Icarus runs the
       routed netlist with the cells' Verilog models and the SDF that OpenSTA writes from the
       routed SPEF and the tt or ss Liberty, with -gspecify and $sdf_annotate. It checks that
       every INTERCONNECT entry is applied and that a measured rin-to-ain delay equals the SDF's
       sum within 5 ps: 1891 ps measured against 1890 ps at ss_100C_1v60 in the run of
       2026-12-21 07:30 UTC. 78 transfers pass the reference FIFO at each corner.
     - covered; Icarus applies no timing check, so setup and hold are left to the margin bench
       (pending row known:icarus_timing_checks)
   * - R2-1
     - ``reset``, needed for each mismatch sample, drops the temperature and supply, so ss and ff
       run at 27 °C and 1.8 V with no error. A misspelt parameter is skipped and ngspice exits 0.
     - high
     - Temperature and supply are parameters changed only by alterparam. A wrong printed corner,
       an "Error" line or "alterparam skipped" fails the evaluation (section 4.2).
     - The one-session corner switch: each run prints its corner, temperature, supply and one
       corner parameter, and its log check fails a run-time copy with a misspelt parameter name,
       a garbled value or no temperature line (the session test file, which also holds the
       switch equal to the kit's tt and ss sections to every printed digit). Every
       characterisation session of ``mutrim views`` passes that check before its Liberty is
       written.
     - covered for characterisation; the sizing runs will use the same check.
   * - R2-5
     - A stretch that leaves the lone cell clean can still break abutment. A pdiff 0.085 um from
       the row edge comes 0.17 um from its flipped neighbour's, under difftap.3's 0.27 um, and
       signoff finds it only after the sizing run.
     - medium
     - The in-loop DRC checks the candidate beside itself in every flip, flipped in the row above,
       beside the kit's tap cell and beside one kit cell (section 4.1).
     - Signoff's abutment check. Mutrim's DRC frame, which ``make layout`` runs on every cell
       (tests in the frame test file). The sizing issue: a test that rejects a stretch one grid
       unit past the edge bound.
     - open (partly covered): both cells pass signoff's abutment check and Mutrim's frame at every
       site offset. A frame test fails a diffusion 0.13 um from the cell's edge beside a mirrored
       copy. The stretch and its test come with the sizing issue.
   * - R3-1
     - The margin row at 32 samples and five corners is 160 transistor-level runs of about 1,000
       devices. A fill-and-drain bench takes 1.5 to 2.3 h on 2 cores.
     - medium
     - A short bench of at most 10 ns at ss_100C_1v60, with KLU. The locked row runs 8 samples a
       corner, and ``mutrim margin fifo4`` runs the mc32 set (section 6).
     - The margin issue: the bench's measured time. S2 and S3 of table 2 change the bench.
     - open
   * - R3-2
     - Liberty at five corners, re-scored sizes, signoff's arcs and the drawn checks add up to 50
       to 94 min on 2 cores, above the 60 min limit.
     - medium
     - The limit is 60 min on 2 cores. Characterisation is one session a cell. CI re-scores
       sizes only in a short sizing run. Each issue measures its stages (sections 5 and 8).
     - ``make ci`` stage times, with the views stage: one session a corner, each loading the models
       once, so that the workers share a cell's corners (a lever of section 8), and two cells side
       by side. The sizing issue: the short sizing run.
     - open (partly covered): the views stage, signoff's liberty and arcs checks and the fifo4
       stages (place and route, handshake, delays in check mode, clear) are built and timed (the
       closing notes of the views and fifo4 issues). The sizing and margin stages are not built
       yet.
   * - R3-3
     - Committing the output of ``make corners`` would make CI characterise and judge 19 corners,
       53 to 144 min.
     - medium
     - ``make corners`` writes into build/corners and ends with its own configuration. CI keeps
       the five locked corners (section 7).
     - A later issue: a ``make corners`` run at its review (pending row plan:corners).
     - open
   * - R3-4
     - A mu_cplat_1 candidate takes 100 to 130 s, 160 transients of a 26-device latch, so 400
       evaluations on 8 cores take 1.4 to 1.8 h, more than an issue.
     - medium
     - Exact pruning stops a candidate once its partial maxima give a score no better, leaving
       path and result unchanged. A double-height cell is sized in its own issue (sections 4.4
       and 8).
     - The sizing issue: pruned and unpruned searches give the same widths on a small case.
     - open
   * - R3-5
     - The layout faults have only ``make lib`` as their build, 14 to 38 min each.
     - medium
     - ``make layout CELL=...`` is their build, and signoff logic catches them (sections 3 and 7).
     - ``make layout CELL=...``, the build of the fault entries cplat_swapped and c2b_bubble.
       Signoff's logic check catches cplat_swapped on Q (faults check of the signoff run of
       2026-12-20 23:01 UTC). It catches c2b_bubble, mu_c2b_1 with its bubble moved to input A,
       on Y, and still catches cplat_swapped, in the faults and logic run of 2026-12-21
       00:10 UTC.
     - covered

Table 2: cases from the second review
-------------------------------------

S1 is fixed in the design of mu_c2_1 and mu_c2b_1. fifo4 is built with the rout matched delay
of S5 and the Cd ordering of S6, but no margin has been measured, because the margin bench does
not exist yet. The rule of each of S2 to S6 is carried into the margin bench's description and
stands as a row of the pending list (signoff/pending, review:S2 to review:S6) until the margin
issue lands.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 26 22

   * - id
     - where
     - failing case
     - status
     - covered by
   * - S1
     - Mutrim architecture, section 1 (mu_c2_1, mu_c2b_1, mu_c3_1) and section 4.3 (the sizing
       figures)
     - In a stalled stage, a C-element that copies A while A = B keeps its pass gate on as A
       changes. A slow edge reaches the storage node before the gate closes and, at a skewed
       corner, can flip the output and overwrite a word not yet read.
     - fixed in the design: mu_c2_1 is drawn in the suggested form. Input B selects NOR(A, Y)
       or NAND(A, Y) through transmission gates. The selected input equals the stored value
       whenever the element must hold, so no input edge reaches the storage node unless both
       inputs agree.
     - mu_c2_1: the cell bench's slow-edge hold vectors at the five corners, where Y moved
       2.3 mV at most as extracted (1.5 mV as a schematic figure), in the cell bench run of
       2026-12-20 21:44 UTC. The bench's schematic study of the plan's first form showed the
       case in another shape: as a schematic, that form held under 1.5 ns edges but lost its
       state at every corner when A fell alone with a 50 ps edge, since A reaches 0 before the
       enable closes. mu_c2b_1: drawn in the same form with B's sense inverted, B selecting
       NAND(A, Y) (B = 1) or NOR(A, Y) (B = 0), which equals X in every hold with A = B; the
       cell bench holds each of its four hold states under 50 ps and 1.5 ns edges at the five
       corners, and the long-hold check holds them for 1 ms. mu_c3_1: the rule written into the
       cell description of the issue that builds it.
   * - S2
     - Mutrim architecture, section 6 (Bundling margin)
     - Presetting alternate stages full starts the bench in a state that is not stable. The
       internal transfers then have no launching event, and their data have settled before the
       margin is measured.
     - not built yet
     - The margin issue. Rule: start from the cleared pipeline, send words in from rin and din,
       and fail a run whose launching edge or data transition is missing.
   * - S3
     - Mutrim architecture, section 6 (Bundling margin), locked row bundling_margin
     - Two-phase signalling alternates control edges and latch halves. A bench that fires each
       stage once measures one of the two phases and can pass a stage whose other edge fails.
     - not built yet
     - The margin issue. Rule: fire every stage on both control edges, with rising and falling
       data and both changes of the select, and report the least margin.
   * - S4
     - Mutrim architecture, section 6 (Bundling margin, the data delay)
     - Settling "within 10 % of its final level" counts a bit that never switches as settled, so
       a stuck bit passes.
     - not built yet
     - The margin issue. Rule: settle within 10 % of the expected rail, and compare every
       captured word with the word sent.
   * - S5
     - Mutrim architecture, section 6 (Bundling margin)
     - The margin leaves out the output channel, where dout must settle before rout arrives.
     - partly built: rout has a matched delay, chosen from the transistor-level run of the
       output segment (stage 4's latches and the Gray decode against rout) at ss_100C_1v60
       in the matched-delay run of 2026-12-21 06:57 UTC,
       confirmed on the final route by the check run of 07:30 UTC: rout comes 387.7 ps after the
       last dout bit settles at ss_100C_1v60, against 251.9 ps needed.
     - The matched-delay run (``make fifo4-delays``). The margin issue: rout's arrival minus the
       last dout bit's settling, with the pipeline empty and full.
   * - S6
     - Mutrim architecture, section 6 (Bundling margin)
     - Nothing checks that a stage's old data stay until the next stage has captured them.
     - built in fifo4, not measured: mu_cplat_1's Cd = !CN is driven from CN, the net that
       switches its capture gates, so it moves one inverter delay after them whatever the router
       puts on the capture net. fifo4/fifo4.v takes stage k's pass control from latch_{k+1}_0's
       Cd, and the routed block keeps that wiring (signoff's routed LVS).
     - fifo4/fifo4.v and signoff's routed check; the handshake test's fill and stall steps, where
       every word held in a full pipeline arrives in order. The margin issue: the hold margin with
       adjacent stages full, in every corner and sample.

Table 3: found while building
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 10 30

   * - finding
     - case
     - status
     - covered by
   * - standard-Vt pfets in an hd row
     - The plan puts pass pfets in pfet_01v8. The hd row carries hvtp from 1.25 to 2.72 um across
       every cell, and a hole in it for standard-Vt devices left hvtp edges closer than 0.38 um
       (hvtp.2) with a flipped row above, in signoff's abutment check of mu_c2_1.
     - superseded by R5-1
     - The first fix made every pfet pfet_01v8_hvt, against the specification. The cells are now
       redrawn with their pass pfets in a hole under a strip of hvtp along the top edge (table 4).
   * - slow state-controlled select in mu_c2_1
     - The first drawing of mu_c2_1 drove its transmission gates from the stored node X, so X
       fell and rose through a device whose gate is its own drain. At start widths Y rose
       873 ps after the second input at tt_025C_1v80 and 2540 ps at ss_100C_1v60 (schematic
       figures).
     - fixed
     - mu_c2_1 is redrawn in the input-selected form. At the same start widths its worst arc is
       199 ps at tt_025C_1v80 and 318 ps at ss_100C_1v60 as schematic figures, and 315.0 ps and
       532.3 ps extracted, in the cell bench run of 2026-12-20 21:44 UTC. The cell bench keeps the
       first drawing as its schematic study c2_state_select.
   * - Magic's mask-hint message
     - Loading either cell, Magic printed "Mask-hint property number of values is not divisible
       by four. Truncated." Magic 8.3.629 prints it once for every complete rectangle of a
       ``string MASKHINTS_`` property, the opposite of its text, and drops a trailing partial
       rectangle without a message of its own. The kit's tapvpwrvgnd_1 draws it too. The
       ``dimension`` keyword silences it, but Magic then crashes in ``gds write``.
     - mended in the build
     - ``make layout`` reads each hint line itself, fails on a partial rectangle or a value that is
       not an integer, and checks that the region Magic holds is the file's (tests hints-partial,
       hints-garbled and hints-report). The message stays, because it is Magic's.
   * - hvtp over a standard-Vt gate goes unseen
     - Magic's hvtp.4 rule compares device types and never sees the hvtp mask hint, and the kit's
       KLayout deck has only hvtp.1 and hvtp.2. A hint over a pfet_01v8 gate passed both.
     - mended in the build
     - ``make layout`` keeps every standard-Vt gate 0.18 um from the hint and 0.36 um from every
       high-Vt gate (the hints test file: cases at and 0.005 um inside each limit).
   * - mu_c2_1 grows to 14 sites
     - Lowering the standard-Vt transmission gates left no channel track for B's pad and X's
       route to the output inverter at 13 sites.
     - accepted
     - B now reaches the gates of MNT1 and MPT0 over a poly strip from the B inverter's gate, and
       the nfet row splits between MNT0 and MNNY. The cell grows from 16.266 to 17.517 um2
       (signoff lvs figure mu_c2_1.area_um2).

   * - a double-height cell in the DRC frame
     - The frame refused any cell that is not one row high, so mu_cplat_1 could not be checked at
       the offsets that signoff's abutment check leaves out.
     - mended in the build
     - The frame places a double-height cell in frames of its own, 135 placements for the
       19-site mu_cplat_1. A trial with n-diffusion 0.065 um from the top edge fails difftap.3
       against copies above in FS at offsets 0, 1 and 18 sites and in S at 1 and 2, and nowhere
       else (test frame-double-ndiff-top).
   * - ringing in the long-hold decks
     - With ngspice's default trapezoidal integration at steps of up to 1 us, small nodes rang:
       UF and LF of mu_cplat_1's open latch moved by up to 64 mV as extracted and 89 mV on the
       schematic, and mu_c2_1's ND by 15 mV, with no leakage behind it.
     - mended
     - The hold decks integrate with Gear's method. In the run of 2026-12-20 22:59 UTC no node
       of the three state-holding cells comes further than 1.5 mV from its rail, and the planted
       fault c2_no_mpny still fails, naming ND at 0.825 V at ss_100C_1v60 (a schematic figure).
   * - state-holding views unknown from time 0
     - Under Icarus's ``-g2012``, inputs held from time 0 left mu_c2_1, mu_c2b_1 and mu_cplat_1
       unknown, so fifo4 never cleared.
     - fixed
     - Each model evaluates before its first wait: tests/start.test, fault views_time0.

Table 4: review of the first two cells
--------------------------------------

One reviewer worked cases on the extracted netlists with kit drivers and loads, a second tried the
user guide's hvtp claim, and a bench outside the project compared both cells with their kit
neighbours. The figures in the failing cases are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 29 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R5-1
     - Every pfet was made high-Vt, against the specification's pfet_01v8 in the pass networks.
       A hole in hvtp that reaches the top edge fails at some site offsets of the flipped row
       above, but one opened downward under a 0.38 um strip of hvtp does not. mu_exor2_1's
       slowest arc, A falls with B = 0, took 309 ps at tt against 191 ps for xor2_1.
     - high
     - Pass pfets are pfet_01v8 in a hole under a 0.38 um strip of hvtp along the top edge, with
       their gates at or below 2.16 um (section 2).
     - Redrawn cells: mu_c2_1's MPT0 and MPT1 and mu_exor2_1's MPT and MPB. signoff's drc,
       abutment, lvs, pex, lef and original pass, and the extracted netlists name
       sky130_fd_pr__pfet_01v8 for these four and pfet_01v8_hvt for the rest. Mutrim's frame
       passes both cells at every offset. reports/redraw_arcs.md gives each arc before and after:
       the XOR's slowest arc falls from 332.6 to 291.8 ps at tt_025C_1v80 and from 584.0 to
       483.2 ps at ss_100C_1v60 on the project's bench. mu_c2b_1, mu_cplat_1 and
       mu_gdimux2_1 are drawn the same way from the start.
     - fixed. The lowered devices can widen by 0.105 um at most, some not at all (pending rows
       known:std_vt_width, known:std_vt_width:mu_cplat_1, known:gdimux_width).
   * - R5-2
     - mu_exor2_1's A drives MNB's source, so its capacitance is 2.7 fF with B = 0 and 4.8 fF with
       B = 1, and a held B bumps by 95 to 300 mV. mu_c2_1 spends 4.9 fJ on an input edge that
       leaves Y unchanged.
     - medium
     - Pin capacitance of a diffusion input from its worst-state charge, hidden power on input
       pins and the held-input disturbance in the datasheet (section 5).
     - ``mutrim views``: each input's rise and fall capacitance is the greatest charge over
       swing of its edges on the walk, which meets every state of the other inputs, and the
       Liberty's input internal_power holds the energy of edges that move no output; signoff's
       arcs check finds both within its bound at all five corners (signoff run of 2026-12-21
       01:28 UTC). At tt_025C_1v80 mu_exor2_1's A is 3.49 to 7.53 fF in signoff's own runs, and
       its Liberty gives 7.51 fF. The held-input disturbance bench, CI stage disturb, drives every input
       through the kit's inv_1 on the extracted netlists: mu_exor2_1's held B moves 133.4 mV
       held at 0 V and 149.1 mV held at the supply, both when A rises, at tt_025C_1v80 (report
       reports/disturbance.md). tests/disturb.test holds the bench to a second deck within 2 mV.
       The datasheets show each pin's worst excursion.
     - covered
   * - R5-3
     - A copy of mu_c2_1 without XMPNY leaves ND floating in the hold A = 1, B = 0 and passed
       every figure of the schematic bench, because each hold was sampled once, 3 ns after its
       event, on Y alone. At ss X decays to 0.81 V after 1 ms and Y flips after 1.43 ms.
     - high
     - Every state-holding cell holds each state for 1 ms at ss_100C_1v60 and sf_025C_1v80, with
       every storage node within 10 % of its rail; the copy without XMPNY is a planted case that
       must fail (section 1).
     - The long-hold check, CI stage hold, on the extracted netlists of mu_c2_1, mu_c2b_1 and
       mu_cplat_1. In the run of 2026-12-20 22:59 UTC no node comes further than 1.5 mV from its
       rail. The fault entry c2_no_mpny fails the check on the schematic, naming ND at 0.825 V at
       ss_100C_1v60 and 0.875 V at sf_025C_1v80 (schematic figures, run of 2026-12-20 22:53 UTC
       on a patched copy), in signoff's faults check and in the hold test file.
     - covered
   * - R5-4
     - The schematic has no diffusion geometry, so its delays are 1.6 to 1.95 times shorter than
       the extracted netlist's (mu_c2_1's worst arc 199 against 320 ps at tt).
     - medium
     - Benches run on the netlist that ``signoff extract`` writes, and schematic figures are
       labelled as such wherever they appear (section 1).
     - ``make extract`` and CI stage extract. The cell bench runs each cell on its extracted
       netlist and its schematic side by side, the schematic columns labelled. In the run of
       2026-12-20 21:44 UTC the slowest arcs are, extracted against schematic, 315.0 against
       198.4 ps for mu_c2_1 and 291.8 against 166.3 ps for mu_exor2_1 at tt_025C_1v80. The
       ratio runs from 1.41 to 1.85 over the five corners.
     - covered
   * - R5-5
     - signoff's abutment check places the flipped row above at one offset, so a cell whose hvtp
       hole reaches the row boundary passes it and fails at other offsets.
     - medium
     - Mutrim's own frame places the flipped row above at every site offset; a 'tool:' row
       records why it stands in (section 4.1, step 2).
     - ``make layout`` runs the frame on every cell, with the flipped rows above and below at
       every offset. Its tests fail a trial mu_exor2_1 whose hole reaches the top edge at named
       offsets (3, 4, 5 and 7 of the flipped row above, 0, 2, 3 and 7 of the flipped and
       mirrored one) and a notch 0.375 um wide, and pass one 0.38 um wide.
     - covered by an own check (pending row known:abutment_offsets)

Table 5: review of the revised fifo4 section
--------------------------------------------

One reviewer read the revised section 6 of the plan, the budgets and the draft fifo4 work order,
and worked cases with two small ngspice decks at ss_100C_1v60. The figures in the failing cases
are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 29 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R4-1
     - A word rippling through empty stages carries every upstream stage's slack and din's lead
       over rin, so its margin looked +0.15 ns while a pass-launched transfer had -0.1 ns with the
       same delays. The least margin stayed positive while a stream lost words.
     - high
     - din changes together with rin, and each stage has a rippled and a pass-launched transfer on
       both control edges; a missing one fails the run (section 6, Bundling margin).
     - The margin issue (pending row review:R4-1). The matched-delay run already times both
       launches of every segment at ss_100C_1v60.
     - open
   * - R4-2
     - The GDI node rose to 0.77 V only 628 ps after B rose at ss, and the restored output crossed
       50 % after 1.46 ns, where Liberty and the SDF see 0.2 to 0.8 ns. A matched delay chosen
       from Liberty is 0.6 to 1.2 ns short, and the SDF test still passes.
     - high
     - The GDI stage's matched delay comes from a transistor-level run with the restoring input
       and the routed wire; the SDF test claims no timing for that path (section 6).
     - The matched-delay run (``make fifo4-delays``, benches/fifo4/delays.tcl) on the routed
       block as extracted cells, kit cells and routed net capacitance: the swap and unswap data
       paths through mu_gdimux2_1 and its inv_1 pair take 2682.1 and 2794.9 ps at ss_100C_1v60
       and still 2157.3 and 2204.7 ps at tt_025C_1v80, so their chains are five and seven cells
       long (run of 2026-12-21 06:57 UTC, check run of 07:30 UTC). The handshake test claims no
       timing for this path. The run also found that at sf_025C_1v80 no kit receiver sees the
       GDI's low level (pending row known:gdi_receiver_sf).
     - covered for the choice of delays at ss, tt, ff and fs; fails at sf (known:gdi_receiver_sf);
       the margin bench is to confirm them over corners and samples
   * - R4-3
     - A margin deck that instantiates cells gets each cell's own extraction and no routed wire;
       3 fF more on the GDI node added 0.53 ns at ss.
     - medium
     - fifo4 is listed as a cell that is not a row cell, with the routed GDS as its layout, so the
       margin deck runs on the block as extracted with its wires (section 6).
     - The margin issue (pending row review:R4-3). The routed GDS exists: build/fifo4/6_final.gds.
     - open
   * - R4-4
     - At 3.5 s of run time per simulated ns, 40 runs of a 38 ns bench take 32 to 135 min on two
       cores, while the other stages' low estimates add 38 min.
     - medium
     - One stream of at most 15 ns at ss; tmax from the accuracy test; every stage at or under its
       low estimate, shrunk by design, never by a dropped check or sample (sections 6 and 8).
     - The margin issue (pending row review:R4-4). The fifo4 issue's CI stages are timed in its
       closing note.
     - open
   * - R4-5
     - clr forces each C-element to its copy condition within about 0.3 ns, but a request already
       inside a 1.5 ns matched delay still arrives. If clr falls first, stage 3 fires on a phantom
       word while every stage output reads 0.
     - high
     - Every matched delay's output, rout and ain must be 0 before clr falls; clr has a stated
       least width (section 6).
     - The master clear run (``make fifo4-clear``, CI stage clear): the routed block at
       ss_100C_1v60 from four power-up states of the C-elements brings every stage net, every
       delay line node, rout and ain within 10 % of 0 V before clr falls, with none leaving it
       in the 5 ns after. With clr already high at the gates the stages clear in 4126.8 ps; a
       clr of a quarter of that leaves 22 nets high and fires capture_3 and capture_4 after clr
       falls, and the run requires that failure (run of 2026-12-21 07:31 UTC).
     - open (partly covered): clr's least width at its pin, which adds clr's own delay to the
       gates and mismatch, is not stated (pending row review:R4-5)

Table 6: review after fifo4
---------------------------

A review read the five cells' views as a user's own flow does (OpenSTA, Yosys and ABC as ORFS
runs them, OpenROAD, Icarus). The figures in the failing case are the review's. The other
findings of that review, R6-1 and R6-3 to R6-5, belong to the receiver, stretch and CI-time
issues and get their rows there.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 29 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R6-2
     - The views pass signoff but stop a user's flow: Yosys reading the libraries as ORFS does
       prints ``Can't resolve wire name IQ in mu_c2_1``; ABC maps every 2:1 mux onto
       mu_gdimux2_1; mu_cplat_1 has combinational C to Q arcs and 1 x 1 constraints, so a clock
       on C travels through it; the GDI select's power report totals -7.8e-10 W at 8 fF;
       leakage runs at the default gmin, 10 to 20 times a small cell's own at tt.
     - high
     - state_function over statetable pins, a dont-use list, the latch modelled as the kit's,
       no negative internal energy where the supplies do not charge the load, leakage at
       gmin = 1e-15 S (section 5).
     - tests/flow.test: Yosys and ABC read all ten libraries as ORFS does, and a copy in the old
       form fails both; a 4-bit ``s ? b : a`` maps onto 4 mu_gdimux2_1 without lib/dont_use.mk
       and onto 4 sky130_fd_sc_hd__mux2_1 with it. tests/latch.test: mu_cplat_1's clock pin,
       edge arcs and 3 x 3 tables at every corner, copies without them failing, and OpenSTA
       starting the path to a kit flop at the latch. tests/gdipower.test: OpenSTA's
       report_power against a transistor run of the same events, a copy with negative tables
       failing. tests/leakage.test: mu_exor2_1's leakage against a hand-run operating point at
       gmin = 1e-15 S, a doubled figure failing. signoff's arcs check simulates the new setup,
       hold and pulse widths again and takes the leakage and the GDI energy.
     - covered
