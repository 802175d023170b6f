.. ===========================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ===========================================================================

Lunsa design review
===================

The plan was reviewed by reading before design work, and a second reading of
the plan and the specification followed. Each finding is kept below with its
failing case, severity, fix and the test or run that covers it, and its result
in the sign-off run of this tree (``signoff run signoff/lunsa.toml`` at the
five locked corners, with the sense core extracted from its layout and the
rest from schematics). No limit was eased for any of them.

1 First review
--------------

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - A 0.5 ns evaluate time decides before a far-cell miss at 0.3 V has
       discharged ML at ss_cold, so the miss reads as a match.
     - Serious
     - d is 1.0, 1.5, 2.0 and 2.0 ns for sdly 0 to 3.
     - Sequencer bench (every setting against the timing table). Channel
       bench: every key at sdly 0, the match keys again at sdly 3, ML less
       REFS printed at each decision, at every corner.
     - Sequencer bench: 0 failures. keys_corners: 0 wrong flags at all five
       corners, both levels. Least margin before sclk 135 mV (ff_hot, 0.3 V).
   * - R2
     - Half-period register paths fail setup at the slow corner, and the kit
       has no falling-edge flop.
     - Serious
     - No register path crosses edges. Each edge group has its own reset
       synchroniser and a one-hot ring, and every output gate takes one flop
       of each group.
     - Flow bench at slow and fast with a 5 % derate. Sequencer bench with
       reset released in either clock phase.
     - Sequencer bench: 0 failures over nine release phases. Flow bench
       (``signoff sim signoff/lunsa.toml flow``): setup slack +0.094 ns
       (slow), hold slack +0.118 ns (fast), 0 routing and antenna violations.
   * - R3
     - Kickback lands on the floating ML but not on the driven REF, so a
       far-cell miss can read as a match.
     - Serious
     - REF is sampled onto a cap_cmim at REFS, matched to the array's 25 fF
       on ML, so both inputs float. The PMOS common source floats in reset.
     - Sense bench row kickback and channel row channel_kickback, both read
       from just before the amplifier's own clock edge to resolution (R16).
     - Sense bench: 10.2 mV at worst (extracted core). Channel: 168 to 203 mV
       at every corner after decisions on large inputs (pending, R16).
   * - R4
     - At 0.05 V the fold mirrors carry the whole signal, and their mismatch
       referred to the input can exceed the limit.
     - Serious
     - Total budget 9.5 mV. The PMOS pair runs at low overdrive, the fold
       devices at L = 0.25 um.
     - Offset bench at all five common modes, 30 samples. A make target with
       mismatch on one device group at a time.
     - offset_sigma met on the extracted core: 8.24 mV at worst (vcm 1.0),
       8.14 mV at vcm 0.05. make offset-shares: fold mirrors 4.16 mV and
       input pairs 4.52 mV at vcm 0.05 (ten samples, design notes 6).
   * - R5
     - An OR of the outputs cuts the PMOS path during metastability, before
       any decision exists.
     - Serious
     - DONE is XOR(OUTP, OUTN). The keeper pulls down only the side already
       decided low.
     - Sense bench at 1 mV: OUTP less OUTN when the PMOS tail's gate crosses
       VDDA/2 (row cut_after_decision, at least 540 mV).
     - 1071 mV at worst (fs_hot), so the cut always follows the decision.
   * - R6
     - The search current left out the amplifier clock and switch drive,
       about 11 uA.
     - Moderate
     - The clock buffer and both switches' gate drivers sit in mlsa on VDDA.
     - Channel bench prints each part of the current. make clock-load-check
       adds 25 fF on the amplifier clock.
     - search_current missed on the extracted core: 96.90 uA (pending);
       62.75 uA on the schematic. make clock-load-check (schematic): 70.1 uA,
       7.4 uA more, against 7.5 uA expected.
   * - R7
     - With the search device on the ML side, a change of precharge level
       shares charge from the stack middle nodes onto ML.
     - Moderate
     - The data device sits on the ML side.
     - Every channel run starts with an all-match search at the other
       level, then steps VPRE and REF, and runs the far-cell miss first.
     - keys_typical and keys_corners met at both levels.
   * - R8
     - The model's delay law cannot separate its constants, and a random
       offset decides its row.
     - Serious
     - Fit A and tau_r together, and compare with Vos = 0 at a point that is
       not a fitting point.
     - Model bench (model_delay_agreement), tests/test_model_fit.py (known
       log law within 1 %, swapped sign, missing point).
     - Met: 2.41 % at tt, 2.25 to 3.15 % at the other corners (model bench,
       extracted sense core); the fitter's tests pass.
   * - R9
     - A no-corner bench cannot obtain the model's parameters.
     - Moderate
     - The sequencer bench checks the RTL alone. The model bench runs the
       keys through the RTL and the fitted model.
     - Sequencer bench (no model). Model bench (model_flag_errors), and the
       compare-length fault against one_miss_time.
     - Sequencer bench met. The model bench gives no wrong flag at any
       corner. With the fault applied the fitted one-trit miss at tt goes
       from 520.4 to 820.4 ps (``signoff sim`` of the model bench on a
       patched copy), and sign-off catches the fault.
   * - R10
     - One CI run would take about 44 minutes.
     - Moderate
     - Kit buffers only on pre, slen and sclk. A CPU budget for each run.
     - Wall time of CI and CPU time of each bench.
     - Channel 6.1 CPU-minutes a run (budget 5, over: thirteen searches a
       level with the extracted core), sense 11 s (30 s), offset sample
       13 s (18 s), model 3.7 CPU-minutes a corner (10 minutes; 18.5
       CPU-minutes for the five corners of one ``signoff sim`` run), flow
       about 1 CPU-minute (5 minutes). CI on a clean clone took 22.8 minutes
       on 8 cores, 15.9 of them in the rows of signoff/lunsa.toml and 6.1 in
       its faults.

2 Second review
---------------

The second reading found the cases below. Each was run in the shortest
simulation that shows it, on a copy patched as the plan first had it where
that applies (the make targets name the patches in tests/experiments). All
but S3 held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - S1
     - The two edge groups can start one period apart, depending on the
       phase of the reset release, and en can reach one group a period
       before the other.
     - Serious
     - One kit clock gate holds both groups' clock until the synchronised
       reset is released, so the first edge is a rising one. en is taken in
       the rising group only, which gates every output. Each sdly bit is
       taken by one group only.
     - Sequencer bench: nine release phases, en raised and dropped in both
       phases, sdly changed while running: 0 failures. On scratch copies,
       one synchroniser per group without the gate gave 769 failures, and
       en registered in both groups 44.
   * - S2
     - A key launched on valid reaches the search lines after slen has
       risen, and the old key can empty ML first.
     - Serious
     - The search-line drivers hold KEY and MASK from the rise of slen to
       the end of the search. A sequencer output, key_request, is high when
       idle and from 2.0 to 4.0 ns, and the channel bench launches every key
       in that window, two of them 50 ps after it opens.
     - make key-hold-check (drivers without the hold, channel bench at tt,
       schematic): the matches at sdly 1 and 3 that are followed by an
       all-miss key launched 50 ps after key_request rises read as misses,
       2 wrong flags at each level, against none with the hold. Rows
       keys_corners and key_timing: 0 at tt, ss_cold and ff_hot with the
       hold, and at sf_cold in the 0.3 V run (``signoff sim`` of the
       channel bench; fs_hot not run). make late-key-check (keys launched
       1.1 ns into their search, after the hold has closed): every search
       after the first runs on the key of the one before, 10 wrong flags
       at each level, and
       key_timing counts all 12 launches. The sequencer bench checks
       key_request.
   * - S3
     - If every reset of the offset search drew new mismatch, the search
       would report too small a sigma.
     - Serious
     - One sample holds across alterparam and reset. The bench reads an
       input device's Vth mismatch at the first and last trial.
     - Did not hold here: with one seed a run, this ngspice keeps the
       sample across reset. Row offset_sample_held: 0 uV change in all 150
       samples.
   * - S4
     - Holding the PMOS pair's common source at VDDA in reset opens a path
       from VDDA through the pair into the held-low fold nodes.
     - Moderate
     - The common source floats in reset.
     - make csp-hold-check (a 0.3 um holder on CLK, schematic): 63.9 uA in
       reset at every common mode, since the holder now also fights the
       device that parks CSP at ground. Row reset_current (at most 400 nA in
       settled reset, every corner and common mode): 267.9 nA at worst
       (ff_hot, extracted core).
   * - S5
     - The plan relied on the DRC deck alone for LU.b and the wide-line
       spacing, which the specification asks to measure separately.
     - Moderate
     - A klayout.db script of the project's own measures both rules on the
       finished mlsa layout, held to zero violations by a row.
     - Rules command bench on the drawn mlsa: 0 LU.b violations and 0
       wide-line spacing violations, held by two rows at zero.

3 Review of the first-cut channel
---------------------------------

The first-cut channel was reviewed from the sense bench's internal nodes at
tt and ss_cold, a device-by-device split of the supply current, channel runs
and a reading of the netlists. The table below lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R11
     - At ss_cold, vcm 0.55, both precharge switches barely conduct, ML and
       REFS keep the last decision's kick, and the 50 mV match is decided
       wrongly. The robust mode's REF of 0.45 V sits in the same band.
     - Serious
     - Each PMOS switch in its own n-well on its source, 2 um and 4 um
       devices, and REF sampled onto REFS by a switch of its own for the
       whole time SLEN is low. CSP parked to ground once the tail is cut.
     - Rows ml_precharge_settle_sense and refs_sample_settle_sense (sense
       bench, every corner and common mode), ml_precharge_settle and
       refs_sample_settle (channel bench, both levels, the robust REF
       included), clock_to_flag at ss_cold, vcm 0.55.
     - Settling rows met at tt, ff_hot and fs_hot on ML, missed at ss_cold
       (ML 125.9 mV in the channel, 32.9 mV in the sense bench at vcm
       0.55) and sf_cold, and for REFS also at fs_hot (extracted core,
       pending). No decision is wrong at any corner, and the 50 mV match at
       ss_cold, vcm 0.55 resolves in 991.6 ps (547 ps on the schematic).
   * - R12
     - The fold nodes start at ground and take about 230 ps to reach the
       mirrors' threshold, so ss_cold takes 998 ps at vcm 0.3.
     - Serious
     - Integrating fold (0.15 um by 0.5 um diodes), the PMOS tail started
       from SCLK ahead of the amplifier clock, and a flag latch driven in
       one stage.
     - clock_to_flag at every corner and common mode.
     - On the schematic only ss_cold at vcm 0.3 misses (666.7 ps). On the
       extracted core ss_cold (1154.4 ps at worst), sf_cold (692.8 ps) and
       fs_hot (675.2 ps) miss (pending).
   * - R13
     - The residual current is mostly displacement current of the floating
       CSP, which drifts by about 30 mV/ns after the cut.
     - Moderate
     - CSP parked to ground by a device on PTG once the tail is cut.
     - residual_current and its stretch row at every corner and common mode.
     - Schematic: 333.1 nA at worst (ff_hot), 16 nA at tt. Extracted:
       522.2 nA at ff_hot (missed, pending) and 178.3 nA at tt; at vcm 0.05
       the current is negative (returned to VDDA), so something still
       settles 1 ns after resolution.
   * - R14
     - The offset meets its row with 3 % margin, before the drawn core's
       share.
     - Serious
     - Devices sized from a sensitivity run: pairs and fold mirrors at
       0.25 to 0.3 um length, latch NMOS 4 um by 0.2 um.
     - offset_sigma on the extracted core. make offset-shares, recorded in
       the design notes.
     - offset_sigma on the extracted core: 5.05 to 8.24 mV over the five
       common modes, within the 9.5 mV budget. Shares in the design notes
       (section 6).
   * - R15
     - The search current meets its row with 3 % margin, before the drawn
       core's wiring.
     - Moderate
     - VDDA, VPRE and REF printed apart. Clock buffer and switch drivers
       kept at their first sizes while the pairs grew.
     - search_current on the extracted core (at most 60 uA on the schematic
       as the target).
     - 62.75 uA on the schematic, over the 60 uA target. 96.90 uA on the
       extracted core, over the 70 uA limit (pending): the drawing switches
       about 113 fF more on VDDA every search.
   * - R16
     - The kick figures were read after resolution in the channel and before
       the amplifier's own clock edge in the sense bench.
     - Moderate
     - Both benches read the change of the input difference from just
       before the amplifier's own clock edge (xdut.clk) to the first output
       crossing.
     - Rows kickback (sense bench) and channel_kickback (channel bench).
     - kickback met (10.2 mV at worst). channel_kickback missed at every
       corner (168 to 203 mV, after decisions on 150 to 520 mV inputs;
       pending). No flag was wrong.
   * - R17
     - With sdly 2 or 3 the next key reaches the search lines while SLEN is
       still high and can turn a match into a miss.
     - Serious
     - Every sl_driver holds KEY and MASK while SLEN is high.
       key_request rises at 2.0 ns.
     - Channel cases at sdly 1 and 3 in which a match is followed by an
       all-miss key launched 50 ps after key_request rises. make
       key-hold-check (drivers without the hold).
     - keys_typical, keys_corners and key_timing: 0 at every corner on the
       extracted core, both matches followed by an early all-miss key
       included. make key-hold-check (on the sizes before the offset
       work): 2 wrong flags at each level without the hold.
   * - R18
     - Only six nets of the sense core carried wire loads, and the PMOS
       pair's n-well on CSP carried none.
     - Moderate
     - Every switched net of the schematic carries an estimated load and
       CSP 9 fF for its well. The drawn cells' schematics lose them, since
       the extraction replaces them.
     - Every row on mlsa simulates the extracted core.
     - The drawn cells carry no estimated loads. The extraction holds 182 fF
       of wiring but no well capacitance, so the CSP well is missing from
       every extracted figure.

4 Review of the drawn core
--------------------------

The drawn, extracted core was reviewed from a clean-clone run, the internal
nodes of the sense bench at tt and ss_cold and a reading of the netlists,
benches and layout script. The table below lists its findings, with results
from run 1 of the datasheet (clean-clone CI of commit 4df53f4) unless a
cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R19
     - The settling rows were read as the PRE pin fell, before either switch
       opened; with no mismatch the core flipped at -13.75 mV at vcm 0.05
       (tt), from REFS taking more injection through REF's 1 kohm.
     - Serious
     - Both benches read each input at the instant it is held. REF is
       decoupled by a 152 fF MIM inside ref_sample, so both switches open
       into a stiff source (design notes 4.9, 1.13).
     - Row flip_point_nominal (offset bench with no mismatch, tt, five
       common modes); the four settling rows read at the held instant.
     - flip_point_nominal met: 1.25, 2.75, 2.25, -0.25 and -2.25 mV. The
       settling rows miss at every corner (ML 52.3 mV, REFS 37.3 mV at
       worst): what each switch injects as it opens, nearly alike on both
       inputs (pending).
   * - R20
     - The search-error rate counts one trial a hundred times.
     - Serious
     - Not taken up with the sense core; the model and its search-error
       rate are renewed next.
     - make ser with independent trials (not built).
     - Open; the datasheet's rate is that of the earlier core (run 2).
   * - R21
     - The kick windows opened 10 ps before the amplifier's clock, after the
       PMOS stage had started to move on the SCLK pin.
     - Moderate
     - Both benches open the kick window as the SCLK pin leaves ground.
     - Rows kickback and channel_kickback.
     - kickback met (8.9 mV at worst). channel_kickback missed at every
       corner (177.8 to 211.1 mV after decisions on large inputs, pending).
   * - R22
     - The residual row passed negative currents, from nodes still moving
       1 ns after resolution (-76 nA at tt, vcm 0.05; -264.6 nA at sf_cold).
     - Serious
     - The XNOR stack nodes are pulled down, the fold nodes grounded at the
       cut, the drain nodes held to the tail once DONE is high, and the off
       devices drawn for their leakage at ff_hot (design notes 4.10, 4.13).
     - Rows residual_current_size (size 1 ns after resolution, at most
       400 nA) and residual_current_settled (change to 2 ns after, at most
       50 nA), every corner and common mode.
     - residual_current and residual_current_size met (242.5 nA at ff_hot;
       -4.9 to 1.6 nA at tt). residual_current_settled met at tt, ff_hot
       and sf_cold (49.0 nA), missed at ss_cold (175.5 nA) and fs_hot
       (88.9 nA), where the latch nodes recover from a millivolt past the
       rails (pending). Schematic: 1.0 nA at tt, 22 nA at ss_cold.
   * - R23
     - Magic extracts no well, so the PMOS pair's well on CSP was missing
       from every extracted figure.
     - Moderate
     - The pair moved into the VDDA well, so every well sits on a DC net
       (design notes 4.12, 5.4). Pending row mlsa_wells (tool).
     - make well-check: the sense bench at five corners, the channel at tt
       and the flip point with no mismatch with every well added as the
       kit's ddnwpsub diode.
     - No decision changed; clock_to_flag moved by 1.5 ps at most, the
       search current not at all, the flip point by one 0.5 mV step.
   * - R24
     - At ss_cold, vcm 0.3 the extracted core waited about 400 ps for CSP
       to climb, and each later stage ran twice as slow as on the
       schematic (MATCH at 1052 to 1154 ps).
     - Serious
     - A mirrored compact drawing (561 um2, PTG 4.27 fF and CSP 4.09 fF of
       wiring). Two reset levels of CSP near its operating level were
       built and were slower at mid-rail; CSP stays parked at ground
       (design notes 4.11, 5.5).
     - clock_to_flag at every corner; stage times at ss_cold, vcm 0.3
       (design notes 5.6).
     - CSP at 0.8 V after 215 ps and the flag after 785 ps at ss_cold,
       vcm 0.3. clock_to_flag missed at ss_cold (1020.9 ps at vcm 0.55) and
       sf_cold (679.8 ps), met elsewhere (pending).
   * - R25
     - The channel read MATCH 0.5 ns into the next search; the fold diode
       and its mirror sat on opposite sides of the axis.
     - Minor
     - The channel reads MATCH where valid rises; the drawing places the
       fold devices mirror-symmetric about the axis. sdly sampling, the
       supply difference, the flow's output skew and the flag latch's dip
       are not taken up here.
     - keys_typical and keys_corners with the flag read at valid; LVS and
       the flip point with no mismatch.
     - keys_typical and keys_corners met (0 wrong flags, five corners, both
       levels).
