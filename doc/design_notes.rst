.. ===========================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ===========================================================================

Lunsa design notes
==================

Each failure met while the first-cut channel was built is kept here with its
cause and fix. Figures are from schematic runs unless a note says otherwise.

1 Channel and benches
---------------------

1.1 Sequencer clocked twice per period in d_cosim
   The channel's input bridge had in_low and in_high at 30 % and 70 % of the
   supply. Between them adc_bridge gives X, and Verilog takes both 0-to-X and
   X-to-1 as rising edges, so every clock edge counted twice and a search
   took 2 ns. Both thresholds are now at half the supply.

1.2 Sequencer outputs one period late
   d_cosim delays its outputs by 1 ns unless told otherwise. The model is
   given delay=1p, and every bridge its own 1 ps delay and 20 ps edges.

1.3 Supplies of every block inside lunsa were open
   ngspice 45 puts a .param in place of a node of the same name (VDD, VPRE)
   in every subcircuit that is called from one with more than 100 ports.
   The plan's lunsa had 108 ports (64 bit lines among them), and the bench
   sets vdd and vpre, so all of the array, drivers and latch floated and no
   flag was right. lunsa now takes two write-data bits per cell (76 ports)
   and drives the bit lines through its own bl_driver, as an array's column
   periphery would. tcam_word has exactly 100 ports and is not affected.

1.4 A comparison read as an output redirect
   In a .control line, ``let x = (a > b)`` is taken as a redirect to a file
   named b. The bench compares with ``gt``.

1.5 Correct low flags counted as errors
   The flag was read as low only at or above 0 V, so a flag a fraction of a
   millivolt below ground was taken for a failed measure. The failed-measure
   sentinel is -1 V, and the test is now against -0.5 V.

1.6 Operating points of the sense and offset benches fell back to transients
   With steady supplies the operating point has to solve the bistable
   latches, fails, and ngspice starts from a transient instead, which can
   leave a latch metastable. Both benches now ramp VDD and VDDA from 0 V in
   0.15 ns, before the first precharge.

1.7 Offset trials started from the supply ramp, not from steady operation
   The PMOS pair's common source floats in reset, so its level at the clock
   edge depends on the decisions before it, and a trial that starts from
   the ramp is not the steady case. The sigma at vcm 1.0 moved from 11.5 to
   12.1 mV with the ramp alone (the node's level itself was not probed). Each
   trial now makes one decision at the same input first and counts the
   second, which gives 11.6 mV.

1.8 Offset searches voided by a slow trial
   A trial within a fraction of a millivolt of the flip point could still be
   metastable 1 ns into the sense phase, and the bench then printed no
   offset (2 of 150 samples). Such a trial now runs 2 ns longer, and then
   the sign of the output difference decides, which is right to within the
   step of that trial. The bench prints how many trials needed it.

1.9 A wrong decision voided every figure of its run
   The sense bench took the resolution of the match decision from OUTP
   alone, so when the latch went the other way no figure of the run could
   be measured. Resolution is now the first output to cross VDDA/2, the low
   latch node is taken on that side, and only the flag delay needs both
   decisions right. The bench prints wrong_decisions.

1.10 The next key could corrupt a search still being sensed
   With sdly 2 or 3, key_request rose together with sclk, and the search
   lines followed KEY and MASK while SLEN was high. An all-miss key launched
   3.05 ns into an all-match search at sdly 3 took ML below REFS before the
   decision, and MATCH read 0 (tt, 0.3 V). Every sl_driver now holds KEY
   and MASK in a latch that is transparent while SLEN is low, and
   key_request rises at 2.0 ns. The channel bench launches the key after a
   match at sdly 1 and at sdly 3 50 ps after key_request rises. Without the
   hold (`make key-hold-check`) both matches read as misses.

1.11 Kick read outside the decision
   The channel read the change of ML less REFS 100 ps after sclk, after the
   latch had decided on a large input. It was then read from 10 ps before
   the amplifier's own clock edge (xdut.clk), but the PMOS tail's gate is a
   NAND of the SCLK pin, so CSP and the PMOS pair move both inputs about
   50 ps before that clock. Both benches now read the change from the
   instant the SCLK pin leaves ground (10 % of VDD), where both inputs are
   held, to the first output crossing. On the extracted core of the earlier
   drawing at tt the miss decision at vcm 0.3 reads 9.2 mV, against 5.4 mV
   from the amplifier's clock.

1.12 Experiments failed once the core was drawn
   Each experiment copies the tree, applies its patch and builds it. Once
   `make all` drew the core, a patch that rewires the sense core (the cut
   gate tied off) broke the layout script's track lists, and the copy
   failed before its bench ran. The experiments now build only the
   sequencer and the stimulus, and simulate the core as its schematic
   (``--schematic``), which is what their patches change. The patches were
   regenerated against the resized core.

1.13 Settling read before the switches opened
   The settling rows read ML and REFS as the PRE pin fell, 100 to 140 ps
   before either switch opened, so they never saw the switches' own
   injection. The sense bench now reads both inputs as the SCLK pin leaves
   ground. The channel reads REFS there, and ML as the first search line
   leaves ground (5 % of VDD), or at the SCLK pin where no line moves. Read
   there, the rows miss at every corner: ML sits 5 to 54 mV and REFS 5 to
   48 mV from their sources at tt (schematic), rising with common mode,
   where the PMOS device of each switch carries the level and its channel
   charge goes to the held node as it opens. The two pedestals are nearly
   equal, so the flip point with no mismatch stays within 1.25 mV (4.9).
   Half-size dummy devices driven one stage late took both to 3 to 10 mV on
   a schematic copy; they add a driver stage and two switched gates to each
   switch, whose search current was not measured, and they are not built.
   The four settling rows stay open.

1.14 make sim stopped before the flags
   `make sim` ran `signoff sim`, which exits non-zero on any missed row, so
   make stopped before it printed a flag. It now reads the flags from the
   channel's run logs with benches/channel_flags.py, prints every search at
   both levels, and fails only on a wrong flag, a missing level, an
   incomplete or garbled log, or a run that sign-off voided.

2 Sequencer
-----------

2.1 The two edge groups could start one period apart
   With a two-flop reset synchroniser per group, the phase of the reset
   release decided whether the falling group started half a period before
   or after the rising group, so one decode could not give the timing table
   in both cases. One kit clock gate (sg13g2_lgcp_1), opened one period
   after the rising group's release, now holds both groups' clock low while
   their asynchronous resets release, and the first edge either group sees
   is always a rising one.

2.2 en and sdly could differ between the groups
   en is taken in the rising group only and gates every output there. Each
   sdly bit is taken by one group only (sdly[1] rising, sdly[0] falling),
   so the two groups never hold different copies of one input. A change of
   sdly between the two sampling instants, 0.5 ns apart, gives that search
   the evaluate time of the mixed setting, which is always a table entry.

2.3 Setup missed with 2-bit counters
   A trial timing run of the synthesised netlist (slow corner, 5 % derate,
   ideal clocks, not a sign-off figure) gave -0.07 ns on the path from the
   count through its decode and hold multiplexer. Each group now counts in a
   one-hot ring of four flops, so every flop input is one gate from a flop.
   The same trial gave +0.09 ns.

2.4 Ports timed against the opposite clock edge
   The first run of the sequencer through the kit's OpenROAD flow left
   -0.24 ns of setup slack at the slow corner on the routed layout (-0.34 ns
   before repair). Its constraints gave every input a 0.2 ns budget and
   every output one against the rising edge only, but sdly[0] and rst_n
   reach registers of the falling group, and the falling group launches
   edges of pre and sclk, so those paths had half a period. Every input
   enters through a synchroniser, so the inputs are now asynchronous, with a
   bound of one period from the port and no hold check. Each output is
   timed at the next clock edge of the kind that launched it, from the mean
   clock arrival at the registers. The flow bench then gives +0.094 ns of
   setup slack (slow) and +0.118 ns of hold slack (fast).

2.5 Little margin on the clock gate's enable
   The clock gate is placed near the root of the tree, 0.45 ns ahead of the
   registers at the slow corner, while rise_reset_n, which drives its GATE,
   is clocked at the leaves. After clock tree synthesis the gate's setup
   check missed by 0.19 ns. The flow's repair upsizes the register and
   moves its other loads behind buffers, which leaves +0.094 ns after
   routing. With a setup margin of 0.1 ns the repair took another course
   and ended 6 ps short, so the flow keeps a margin of 0.02 ns.

3 Array
-------

3.1 Match-line droop with the data device on the ML side
   With D = 1 the node between the two compare devices charges only to
   about VDD less a threshold during a 0.9 V precharge and then draws charge
   slowly from ML, which droops 15 mV at tt. It stays at 23 mV or less at
   every corner, against the 50 mV margin, and is left as it is.

3.2 Far-cell miss too slow
   The first driver (NAND3 and three inverters) took 319 ps from SLEN to the
   search line, and the far-cell miss took 820 to 885 ps at ss_cold. The
   driver is now a static KEY/MASK decode, a NAND2 with SLEN and one 4 um
   inverter, and the search device is 0.6 um in four 0.15 um fingers, which
   drive more per micrometre in this kit and add little ML load. The miss is
   669 ps at ss_cold, 0.3 V.

3.3 Array ML capacitance over its share
   The first array put 31 fF on ML, mostly the middle nodes and the wire.
   The data device is now one 0.15 um finger, and the cell is 3.0 um along
   ML. The array is 24.9 fF at worst.

3.4 Search lines fell too slowly
   With a smaller SLEN pull-up the search lines took 542 ps to reach 10 %,
   into the next precharge. The pull-up went back to 0.5 um and the output
   pull-down to 1.0 um, which gives 406 ps at ss_cold.

3.5 Other words' load too light
   With MLX at 0 V the other words' middle nodes did not move, and the load
   looked light. MLX is held at 0.9 V, where each middle node falls while the
   search line rises (SL edge 98 ps against 88 ps at ss_cold).

3.6 Far-cell miss over its budget with the drawn core
   The model bench runs the word with the extracted sense core on ML, and
   there a one-trit miss at the far cell takes ML 50 mV below REF in 842.0
   ps at ss_cold and 0.9 V (531.4 ps at tt, 714.6 ps at sf_cold), against
   the plan's 0.7 ns. The array bench, with its 12 fF estimate of the
   amplifier inputs, gives 628.5 ps at ss_cold. The input pair was sized for
   offset (4.7), which put more gate on ML than the plan's 40 fF allowed for
   (the ML capacitance of the drawn core was not measured). A
   data device of 0.30 um in place of 0.15 um gave 787.3 ps at ss_cold and
   492.0 ps at tt (one run of the model bench's discharge deck at each of
   the two corners, extracted core), 6.5 % less, because the search lines
   still take 230 ps to rise at ss_cold and the drain load grows with the
   width. The device was left at 0.15 um and the row is listed. The flags
   stay right, since d is 1.0 ns at least.

3.7 Search lines lift ML as they rise
   The same runs show ML rising 47.9 mV above its precharge level at 0.9 V
   (17.6 mV at 0.3 V, tt) within 200 ps of slen, through the gate-drain
   capacitance of the search devices and the middle nodes of the stacks.
   This is the 70 mV excess of ML over REFS that the channel bench showed
   before 0.9 V matches. It adds margin to a match and delays a miss by the
   time it takes to discharge the step, so it is kept, and the model carries
   it as its coupling term.

4 Sense core
------------

4.1 The cut reached the PMOS tail about 200 ps late
   A 4 um by 0.25 um tail has about 17 fF of gate, and the cut gate drove it
   with 0.5 um devices. The tail is now 2 um by 0.13 um and the gate's NMOS
   1 um, which took the worst tt delay from 630 to 540 ps.

4.2 Tail current after the cut
   Once DONE rose, the stack node of the tail's gate kept charging through
   the clocked device, a slow source follower from VDDA. The DONEB device is
   now on top, so that node is held at ground after the cut.

4.3 Unequal charge injection left ML below REFS
   With both gates of each precharge switch moving together, the PMOS edge
   pumped charge through the still-on NMOS from the source side, which
   depends on the source impedance (100 ohm on VPRE, 1 kohm on REF), and ML
   sat 9 to 14 mV below REFS. PREB now switches one inverter after the NMOS
   gate, so the NMOS is off first. The residue is +2 to +6 mV.

4.4 Mid-rail decisions at ss_cold went the wrong way
   At 1.08 V and -40 C with the inputs near 0.55 V, both devices of each
   precharge switch have little overdrive. With 1 um NMOS and 2 um PMOS
   switches, their wells on VDD, ML and REFS still sat 63 and 118 mV above
   their sources after the 0.5 ns of precharge that follows a decision, so
   a 50 mV match met the amplifier as -5 mV and was decided wrongly.

   Attempt 1 widened the switches to 2.5 um and 5 um and halved the
   amplifier's clock buffer. The decision was right (1004 ps), but the
   search current rose to 69.3 uA and the offset sigma at vcm 1.0 to
   12.05 mV. It was taken back.

   Attempt 2 gave each PMOS switch its own n-well tied to its source (VPRE
   or REF), which removes its body effect at mid-rail, with 2 um NMOS and
   4 um PMOS devices. REF is now sampled onto REFS for the whole time SLEN
   is low (1.5 ns) by its own switch (ref_sample), not in the 0.5 ns of
   precharge. Every decision is now right, and ss_cold at vcm 0.55 took
   653 ps. ML still ends the precharge 26.7 mV and REFS 9.0 mV away from
   their sources there (sense bench), against 10 and 5 mV.

   Attempt 3 doubled the switches again (4 um and 8 um). ML then settled
   and vcm 0.55 took 596 ps, but the switches' drivers and gates added
   about 6 uA of VDDA current a search, over the 60 uA target, and it was
   taken back. The settling rows stay open at ss_cold, vcm 0.55. A switch
   that settles mid-rail at the slow cold corner needs a gate driven above
   VDDA or below VSS, which the sense core does not have.

4.5 ss_cold decisions too slow
   The first cut took 998 ps at ss_cold, vcm 0.3, and 782 ps at vcm 0.05.
   The fold nodes started each decision at ground and needed about 230 ps
   to reach the mirrors' threshold, while the NMOS pair is off there.

   Attempt 1 made the fold integrating: the fold diodes are 0.15 um by
   0.5 um, so the PMOS pair's current charges the fold nodes quickly past
   the mirrors' threshold. Attempt 2 starts the PMOS tail from SCLK, one
   buffer ahead of the amplifier clock, and drives the flag latch in one
   stage from the amplifier outputs and the latch nodes behind them (a NOR
   latch needed two stages, 190 ps at ss_cold). Attempt 3 sized the NMOS
   tail, the PMOS tail and the cut gate together (tail 4 um with a 3 um
   NAND helped vcm 0.3 but drew more current). These gave 498, 582, 653,
   483 and 538 ps at ss_cold (vcm 0.05 to 1.0) with the first-cut device
   sizes of the pairs and latch.

   The devices then grew for the offset (4.7), and vcm 0.3 at ss_cold went
   back over the limit: 726 ps at vcm 0.3, and 666.7 ps after the clock
   buffer was cut (4.8), on the schematic (``signoff sim signoff/lunsa.toml
   sense --corner ss_cold --schematic``). The larger fold mirrors load the
   fold nodes, which the PMOS pair alone charges at 0.3 V when cold. On the
   extracted core the same decision takes 1154 ps, and sf_cold and fs_hot
   miss as well (5.1). The row stays open.

4.6 ff_hot residual current over the limit
   One nanosecond after resolution the first cut drew 381 to 401.8 nA at
   ff_hot. At -40 C it still drew 95 to 105 nA, so most of it was not
   leakage but displacement current: the floating PMOS common source CSP
   drifted down by about 30 mV/ns, and the PMOS tail's gate driver carried
   that charge. A small NMOS (XMN_PARK, gate PTG) now pulls CSP to ground
   once the tail is cut, which took ff_hot to 271 to 276 nA and the cold
   corners to 2 to 25 nA.

   With the larger devices of 4.7 the leakage at ff_hot rose again, to
   375.7 to 387.7 nA with a 4 um PMOS tail and a 2 um latch PMOS. The tail
   is back at 3 um and the latch PMOS at 1 um (its offset share is small),
   which gave 270.8 to 378.2 nA at ff_hot, and 233.7 to 333.1 nA once the
   clock buffer was cut (schematic). The extracted core draws 263 to
   522 nA at ff_hot and misses the row at vcm 0.3 to 1.0. It also draws
   127 to 179 nA at tt, against 16 nA on the schematic. A run of the
   extracted core at tt, vcm 1.0, that printed every node 1 ns after
   resolution found one node still moving fast: the middle of the XNOR's
   pull-up stack that ends at DONEB (XU2 for this decision), at 0.51 V and
   falling by 52 mV/ns. Its lower device has its gate at ground, so the
   node decays towards the PMOS threshold in subthreshold, and in the
   drawing it carries 1.5 fF of wiring and two drain junctions to VDDA,
   which gives about 100 nA. The schematic carries neither. Each decision
   leaves one of the two stack nodes in this state. A small NMOS from each
   stack node to ground, gated by the input whose device above it is then
   off (OUTP for XU1, LP for XU2), would settle it at once; it is not built,
   since it loads OUTP and LP alone and the drawing would have to follow.
   The row stays open.

   At vcm 0.05 the figure is negative with these sizes (-85 nA at tt,
   -175 nA at ss_cold): 1 ns after resolution the core returns current to
   VDDA. An ammeter on every VDDA device (tt, schematic) put 98 nA of it
   through the latch PMOS on the high side, whose drain sat 0.46 mV above
   VDDA while DP, DN and the low latch node recovered from a few mV below
   ground. The source that lifts the high latch node was not found, so the
   stretch row of 100 nA stays unmet.

   Parking the fold nodes with the tail (the fold resets driven by PTG in
   place of the inverted clock) was tried and taken back. The fold nodes
   then fall at once, their mirrors' gate-drain capacitance pulls DP and DN
   below ground, and these recover so slowly that the supply current 1 ns
   later was -202 nA at tt and -567 nA at ss_cold (current returned to
   VDDA), and 474 nA at ff_hot.

4.7 Offset over its budget
   With the sizes of 4.5 the offset sigma at vcm 1.0 was 23.2 mV (ten
   samples), against 12 mV. `make offset-shares` split it by device group,
   and a sensitivity run moved one device at a time (a 10 mV source in
   series with its gate, or 2 nm on its length) on the nominal core. At
   vcm 1.0 a 10 mV step on a latch NMOS gate moved the flip point by
   12 mV, more than the same step on an input device (9 mV): the NMOS
   pair's pre-gain at 1.0 V of common mode is below one. At vcm 0.05 the
   fold mirror's gate counts 1:1, and 2 nm of length on a 0.15 um PMOS
   input device moved it by 4.5 mV. The kit's mismatch model draws 2 nm of
   length and 4 nm of width per device independent of area, so devices at
   minimum length match poorly whatever their width.

   The table below gives the sizing steps, each on top of the row before,
   with the offset sigma from 30 samples at tt and the slowest 50 mV
   decision at ss_cold (schematic, ``signoff sim signoff/lunsa.toml offset
   --corner tt --schematic --samples 30`` and ``signoff sim
   signoff/lunsa.toml sense --corner ss_cold --schematic``). A blank cell
   was not run.

   .. list-table::
      :header-rows: 1
      :widths: 52 12 12 14 10

      * - Step
        - vcm 0.05
        - vcm 1.0
        - ss_cold, worst
        - VDDA, uA
      * - latch NMOS 3 um by 0.15 um, latch PMOS 2 um by 0.15 um
        -
        - 13.2 mV
        - 720 ps
        -
      * - NMOS pair 6 um by 0.3 um
        -
        - 11.4 mV
        -
        -
      * - PMOS pair 6 um by 0.25 um, fold mirrors 4 um by 0.4 um, latch
          NMOS 4 um by 0.2 um
        - 5.9 mV
        - 9.2 mV
        - 783 ps
        -
      * - NMOS tail 2 um (taken back)
        -
        - 9.2 mV
        -
        -
      * - fold mirrors 3 um by 0.3 um, PMOS tail 4 um
        - 7.1 mV
        - 9.6 mV
        - 692 ps
        -
      * - PMOS tail back at 3 um, latch PMOS 1 um by 0.13 um
        - 6.6 mV
        - 9.4 mV
        - 711 ps
        - 72.6
      * - PMOS pair 4 um by 0.25 um, smaller cut gate, XNOR and output
          inverters (kept)
        - 7.1 mV
        - not rerun
        - 726 ps
        - 67.8
      * - clock buffer cut to two thirds (kept, 4.8)
        - 7.3 mV
        - 9.3 mV
        - 667 ps
        - 59.0

   The last column is the VDDA current of the channel bench at tt
   (all-miss, 0.3 V, schematic without junction areas). The sizes for the
   offset cost about 13 uA of VDDA current against the first sizes
   (59.9 uA), mostly gate charge of the larger pairs and latch devices,
   which 4.8 takes up. With the sizes kept, the schematic gives 7.3, 4.5,
   6.1, 6.5 and 9.3 mV at vcm 0.05 to 1.0, and the extracted core 8.1,
   5.0, 5.5, 6.3 and 8.2 mV (sign-off run). The two netlists need
   not draw the same samples, so the difference is within the sampling
   error and is not a gain from the drawing.


4.8 Search current over its target
   The channel's search current at tt was 63.6 uA with the first sizes
   (VDDA 59.9 uA), over the 60 uA target, and 76.7 uA with the sizes of
   4.7 (VDDA 72.6 uA), over the 70 uA limit. A split of the VDDA charge of
   one decision in the sense bench (tt, vcm 0.3, schematic, an ammeter in
   series with each device on VDDA) gave 288 fC in all: 74 fC through the
   PMOS tail (the pair's channel and common source, charged every
   decision), 75 fC through the latch and its resets, 48 fC for the gates
   of the two switches and their drivers, 37 fC for the clock buffer and
   42 fC for the cut gate, the XNOR and the output inverters.

   Attempt 1 took the PMOS pair from 6 um to 4 um (at 0.25 um) and the cut
   gate, XNOR and output inverters to about two thirds, which gave
   71.6 uA (VDDA 67.8 uA). Attempt 2 cut the amplifier's clock buffer to
   two thirds (0.7 um and 1.4 um, then 1.0 um and 2.0 um), which gave
   62.8 uA (VDDA 59.0 uA) and, against expectation, earlier decisions
   (tt 260 to 355 ps, ss_cold 667 ps at worst, schematic). The saving of
   about 36 fC a search is as large as the buffer's whole charge in the
   split above, so part of it must be current through the resets and the
   tails while the clock edge passes; it was not split further.
   Attempt 3 was the drawing itself (5.3). The search current stays open
   on the extracted core.

4.9 REFS below ML after the switches open
   With no mismatch the core flipped at -13.25 mV at vcm 0.05 and at -2.25
   to -6.75 mV elsewhere (tt, schematic, offset bench with no mismatch
   sample). REF comes through 1 kohm and VPRE through 100 ohm, so REFS took
   up to 12 mV more negative charge than ML as the switches opened. Driving
   REF through 100 ohm removed it, while matched driver chains (-12.25 to
   -4.25 mV) and wells tied to the held nodes (no change) did not. A
   152 fF MIM from REF to VSS inside ref_sample gives -0.25 to 1.25 mV at
   tt and within 0.75 mV at ff_hot. At ss_cold, vcm 0.55 the flip point is
   still -7.75 mV, from the mid-rail settling of 4.4.

4.10 Nodes still moving 1 ns after resolution
   The supply current 1 ns after resolution was -77 nA at tt, vcm 0.05 and
   -130 nA at ss_cold (schematic), current returned to VDDA by nodes still
   moving. Three were found in the decided state. The middle node of an
   XNOR pull-up stack whose upper device is off decayed through the lower
   one towards the PMOS threshold (4.6). The fold nodes, charged close to
   1 V by the pair at low common mode, decayed through the weak fold
   diodes once the tail was cut, and the pass devices' junctions and gates
   carried that to VDDA. At vcm 0.05 the NMOS pair is off, so the drain
   node on the high side floated below the latch once the fold mirror let
   go.

   Each stack node now has a 0.15 um NMOS to VSS, gated by the input of the
   device above it, and OUTN and LN carry matching dummy gates. The fold
   resets are driven by PTG in place of the inverted clock, so the fold
   nodes are grounded at the cut as well as in reset. DP and DN are tied to
   the tail once DONE is high. The first version tied them to VSS, and the
   latch then stayed decided through reset, since the hold beat the reset
   devices; the tail floats in reset, which ends that. The supply current
   1 ns after resolution is now 0.7 to 1.5 nA at tt and within 18 nA of
   zero at ss_cold, and it changes by at most 1.0 nA at tt and 22 nA at
   ss_cold, vcm 0.05, from 1 to 2 ns after resolution (sense bench,
   schematic). At ff_hot it is flat over common mode at 238 to 243 nA,
   which is leakage (4.13). The holds cost 17 fC a search at low common
   mode (sense bench, tt, vcm 0.05, 236 against 219 fC), since the high
   side's drain node is recharged from ground.

4.11 Reset level of CSP
   CSP is parked at ground once the tail is cut and stays there through
   reset, so each decision starts with CSP climbing to about a PMOS
   threshold above the lower input. Two reset levels nearer the operating
   level were built on the schematic and compared at ss_cold (vcm 0.05,
   0.3 and 0.55, 50 mV) with the parked core (491, 609 and 581 ps, all
   nodes held as in 4.10).

   Attempt 1 put a pass gate (1 um NMOS, 2 um PMOS) between each PMOS input
   device and its fold node, open in reset and after the cut, and left CSP
   floating at its last operating level with no park. The kick fell to 0.5
   to 1.6 mV and the residual current settled, but the decisions took 632,
   523 and 875 ps. Behind the pass gates the pair runs at 1 V of gate
   drive with 50 mV across it, so the fold nodes differ by 8 mV where the
   parked core's differ by 100 mV, and at mid-rail nothing offsets the
   NMOS channel's pull on the floating inputs as its tail falls, which
   takes both inputs down by about 75 mV. A weaker tail (0.6 to 1.5 um by
   0.3 um) made it slower still (643 to 952 ps).

   Attempt 2 stacked a second switch between the tail and the pair, so the
   pair's common source floated in reset and parked itself in subthreshold
   at about its threshold above the input. It took 544, 635 and 837 ps,
   and the node between the two switches was lifted to 1.43 V by the gate
   edge at the cut and drifted back through the tail, which left 117 to
   230 nA at tt 1 ns after resolution.

   The park is kept. On the schematic the climb costs little: the fold
   node passes 0.4 V 226 ps after SCLK at ss_cold, vcm 0.3 with the park
   and 248 ps with the common source parked at its threshold. At low
   common mode the climb through threshold sets the two halves of the pair
   racing at low overdrive, which is where the fold gets its differential.
   The 400 ps of the earlier drawing came from PTG and CSP wiring (10.7 and
   10.8 fF) and is the drawing's to remove (5.5).

4.12 Well of the PMOS pair
   The pair sat in its own n-well on CSP, about 14 fF to the substrate (the
   kit's ddnwpsub at 18 um2 and 27 um of edge), which swings by a volt every
   decision and which Magic does not extract. Added to the schematic at
   ss_cold it gave 571, 705, 614, 412 and 432 ps (vcm 0.05 to 1.0). With
   the pair in the VDDA well the same runs give 530, 637, 727, 416 and
   431 ps: the body effect costs mid-rail, and the well's charge costs low
   common mode. The worst cases are alike, so the pair now shares the VDDA
   well. Its capacitance no longer switches, every n-well of the core sits
   on a DC net (VDDA, VDD, VPRE, REF), and the drawing needs one well less.

4.13 Residual current at ff_hot
   At ff_hot the supply current 1 ns after resolution is leakage. A run that
   printed every device's drain current in the decided state (vcm 0.3,
   schematic, latch NMOS of 3 um in that run) found 66 nA through the latch
   NMOS on the high side (0.2 um long, 21 nA/um), 15 nA in each of the latch PMOS and output PMOS on the
   low side, 22 nA in the first clock-buffer PMOS, 17 nA in each switch
   driver's PMOS that is off while sensing, 14 nA in the NAND's DONEB
   device and 11 nA in the PMOS tail (4 um by 0.2 um; 45 nA at 3 um by
   0.13 um). The tail, the first clock-buffer PMOS and the two driver PMOS
   are now 0.2 um long (4.2 nA/um). With the cut gate of 4.14 and the resets
   of 4.15 the core draws 237.8 to 242.8 nA at ff_hot (schematic), against
   246.9 to 317.4 nA before this work and the 200 nA target. A latch NMOS of 3 um gave 11.0 mV of offset sigma at vcm 1.0
   against 10.2 mV (30 samples, tt, schematic), and one of 0.13 um gave
   200 nA but 30 to 65 ps more at ss_cold; neither is kept.

4.14 A metastable latch cut at ff_hot
   With a 0.2 um XNOR pull-up and a 0.7 um pull-down, which cut the tail
   sooner, the 1 mV decision at ff_hot, vcm 0.8 was cut with only 282 mV
   between the outputs (cut_after_decision, at least 540 mV). At 1.32 V the
   latch nodes sit near 0.57 V while metastable, below the output
   inverters' threshold, so both outputs rise and the latch-node stack of
   the pull-up alone must hold DONEB. Back at 0.13 um and 0.5 um the same
   case read 462 mV at vcm 0.55. With the latch-node stack at 0.6 um it
   reads 1266 mV or more at every common mode.

4.15 Search current of the settled core
   The channel's search current at tt (all-miss, 0.3 V, schematic) was
   56.79 uA before this work, with the finger counts in the schematic.
   Sense-bench charge per search (tt, vcm 0.05) split the rise: the drain
   holds of 4.10 17 fC, the longer tail 7 fC, and 0.2 um reset devices
   11 fC. The resets went back to 0.13 um, and the channel then reads
   63.07 uA on the schematic (VDDA 59.85 uA, VPRE 3.23 uA), against the
   55 uA target. The extracted core reads 84.39 uA (5.5), against 96.90 uA
   with the earlier drawing. The row stays open.

5 Drawn sense core
------------------

5.1 Extracted core twice as slow as the schematic
   The first drawing placed the devices in eight rows with Metal2 channels
   between them. It extracted to 139 fF of wiring (LP and LN 11.6 fF each,
   CLK 7.2 fF, TAIL 9 fF, against 1 to 2 fF in the schematic's estimates),
   and clock_to_flag at tt rose from 276 to 322 ps on the schematic to 461
   to 642 ps. The latch nodes ran through four channels to the output
   inverters, the XNOR and the flag latch.

5.2 Wrong decisions from the drawing's own offset
   The same drawing decided a 50 mV input wrongly at ss_cold (vcm 1.0) and
   ff_hot (vcm 0.05 and 1.0), always towards OUTP. FN coupled 1.67 fF into
   ML and FP 1.28 fF into REFS, so a fold node's swing of about 0.5 V moved
   an input by tens of mV, and LN coupled 0.80 fF into OUTP against 0.23 fF
   from LP into OUTN. The second drawing carries only ML and REFS in the
   input channel, each between VSS shields with mirrored lengths, moves the
   fold mirrors beside the fold diodes, gives every track of a pair a
   mirrored twin, and places LP and LN between two CLK tracks. The coupling
   from the fold nodes into the inputs fell to 0.01 fF, and no 50 mV
   decision was wrong at any corner. With no mismatch, the flip point of
   the extracted core lies within 3 mV of the schematic's at tt.

5.3 Search current of the drawn core
   On the extracted core the channel bench at tt reads 96.9 uA (VDDA
   93.0 uA, VPRE 3.9 uA, REF below 0.02 uA), against 62.8 uA on the
   schematic of the same sizes, which carries no junction areas. The
   drawing adds about 113 fF switched once a search on VDDA: 182 fF of
   wiring in all (LP and LN 10.2 fF, DP and DN 10 fF, TAIL 14.2 fF, CSP
   10.8 fF, PTG 10.7 fF, DONEB 15.9 fF) and the devices' junctions. The
   second and third drawings kept the rows and channels of the first, where
   every terminal lands on a Metal2 track and 64 tracks take 27 of the
   42 um of height. Moving the fold mirrors into the latch row cut DP, DN
   and TAIL but pushed the clock buffer out, raised the current to
   99.5 uA and slowed ss_cold at vcm 0.3 by 250 ps, and moving the DONEB
   track saved 0.1 uA and cost 50 ps, so both were taken back. The area is
   1150 um2 against the architecture's 600 um2. Meeting the row needs a
   compact latch cell placed by coordinates with shared diffusion, the
   clock buffer on the axis beside the tail and the cut gate beside the
   PMOS tail, which is not drawn yet.

5.4 Wells not extracted
   The extraction holds no capacitance or diode for any n-well. In the
   earlier drawings the PMOS pair sat in a well of its own on CSP (18 um2,
   26 um of edge), which swings by a volt every decision, so every extracted
   figure lacked it. The pair now shares the VDDA well (4.12), and every
   well of the drawn core sits on a DC net. The drawing writes each well's
   net, area and edge to build/gds/mlsa_wells.txt: seven wells on VDDA
   (87.5 um2 in all), two on VDD (16.2 um2), one on VPRE and one on REF
   (8.2 um2 each). `make well-check` adds each as the kit's ddnwpsub diode
   to the extracted core and runs the rows on mlsa again: the sense bench at
   the five corners and common modes, the channel at tt and the flip point
   with no mismatch at tt. No 50 mV decision changed. clock_to_flag moved by
   1.5 ps at most (ss_cold, vcm 0.55), the residual current by 0.8 nA and
   its change from 1 to 2 ns by 1.3 nA (fs_hot, vcm 0.8), the kick by
   0.09 mV, and the search current not at all (84.39 uA). The flip point
   with no mismatch moved by one step of the search, from 2.25 to 2.75 mV at
   vcm 0.55. The offset sigma was not run with the wells.

5.5 Compact drawing
   The core is now drawn by coordinates from the schematic's sizes, as two
   mirror halves about the pairs' axis: every shape and device on ML's side
   is mirrored onto REFS's side, DP and DN change sides under the axis, and a
   bare Metal5 plate with its TopMetal1 lead copies the strap of REFS's MIM
   on ML's side. The PTG NAND, the clock buffer and the DONE inverter sit
   over the PMOS tail, and the decoupling MIM of REF over the latch. The
   core measures 19.13 um by 29.34 um (561.1 um2) and extracts to 111.0 fF
   of wiring, against 1150 um2 and 182 fF before.

   The first compact pass (571 um2, 112 fF) routed the two inputs
   differently and decided a 50 mV input wrongly at ss_cold at vcm 0.05,
   0.3 and 1.0: REFS coupled 0.61 fF to CSP against 0.38 fF from ML, 0.18 fF
   to CLK against 0.02 fF and 0.21 fF to TAIL against 0.50 fF, and the latch
   nodes saw the cut-gate lines in different order. In the mirrored drawing
   ML and REFS couple alike to CLK, CSP, TAIL, PTG and the fold and drain
   nodes (within 0.02 fF), no decision is wrong at any corner, and the flip
   point with no mismatch lies between -2.25 and 2.75 mV at tt. The flip
   point moves by several millivolts for 0.4 fF of imbalance on one latch
   node: crossing LP and LN under the axis to mirror their neighbours put it
   at 5 to 8 mV, and was taken back.

   PTG (4.27 fF), CSP (4.09), TAIL (4.93), DP and DN (4.95) and FP and FN
   (2.45) meet their 5 fF budget. LP and LN carry 8.2 fF each against 5 fF,
   and the whole core 111.0 fF against 80 fF. The PCells alone carry about
   42 fF, and each latch node drives seven gates in five rows, so about 4 fF
   of it is the fringe of gate bars and columns to the substrate and wells,
   which the kit's deck gives nearly alike on every metal. A smaller figure
   needs a shorter latch cluster. The script is 802 lines against the 400
   that were aimed at.

5.6 Stage times of the drawn core
   The table below gives the stage times of the 50 mV match at ss_cold,
   vcm 0.3, on the earlier drawing as the review of the drawn core gave
   them, and from the SCLK pin's 50 % crossing on this drawing and on the
   schematic (signoff sim signoff/lunsa.toml sense --corner ss_cold, with
   and without --schematic, run folders read again with more nodes saved).

   ==========================  =================  ===========  =========
   Stage                       Earlier drawing    Extracted    Schematic
   ==========================  =================  ===========  =========
   CLK at VDDA/2               191 ps             123 ps       96 ps
   PTG falls                   208 to 221 ps      92 ps        57 ps
   CSP reaches 0.8 V           388 to 404 ps      215 ps       144 ps
   a fold node passes 0.5 V    598 to 618 ps      357 ps       283 ps
   a latch node below 0.8 V    829 to 852 ps      528 ps       439 ps
   MATCH and MATCHB settle     1052 to 1154 ps    785 ps       619 ps
   ==========================  =================  ===========  =========

   The drawing now adds 20 to 60 % to each stage, against about 100 %
   before, and CSP reaches 0.8 V at 215 ps where it took about 400 ps.

6 Offset by device group
------------------------

The table below gives the offset sigma with mismatch left on one device
group at a time (`make offset-shares SAMPLES=10 SHARE_VCM=0.05,1.0`, tt,
schematic, on the sizes before the clock buffer was cut, whose devices are
in "everything else"). Ten samples give each sigma a standard error of
about 23 %, so the table ranks the groups and no more.

============================  ==========  =========
Group                         vcm 0.05 V  vcm 1.0 V
============================  ==========  =========
input pairs                   4.52 mV     4.26 mV
fold mirrors                  4.16 mV     0.26 mV
latch and keepers             2.16 mV     4.98 mV
precharge switches            0.58 mV     1.14 mV
everything else               0.86 mV     2.20 mV
root-sum-square               6.60 mV     7.02 mV
whole core                    6.83 mV     11.89 mV
============================  ==========  =========

At vcm 0.05 the groups add as root-sum-square. At vcm 1.0 the whole core is
further above the root-sum-square than the sampling error explains, and the
same held on every sizing step (for example 16.6 mV against 9.3 mV with the
latch of 3 um by 0.15 um), while the input pairs and latch together gave
their own root-sum-square (8.9 against 8.8 mV). The offset at 1.0 V
therefore depends on the groups together, most likely through the latch's
referral to the input, which sets in with the pair's current. It was not
split further. The sigma that the row judges is the whole core's from 30
samples.

7 Corner crossings
------------------

`make crossings` ran the sense and array benches once at each crossing that
the locked corners leave out, on the extracted sense core of the mirrored
drawing, with 25 fF on ML in the sense bench (``signoff sim
tests/crossings/lunsa_crossings.toml BENCH --corner C``). No 50 mV decision
went the wrong way at any crossing, no write failed, and every array figure
stayed within its row. The table below gives the figures that missed a row
or came near one.

=============  =======================================================
Crossing       Result
=============  =======================================================
ff_hot_1v08    clock_to_flag 471.0 ps at worst; residual current
               180.7 to 212.1 nA; the settling rows miss at vcm 0.3
               and above as at every corner (1.13)
ss_hot_1v08    clock_to_flag 578.8 to 773.0 ps, over 600 ps at vcm 0.05
               to 0.55; the supply current 1 ns after resolution is
               -214.1 nA at vcm 0.05 (current returned to VDDA);
               far-cell miss 695.6 ps at 0.9 V
ss_cold_bcs    clock_to_flag 1022 ps at vcm 0.55 and 821.4 ps at vcm
               0.3, as at ss_cold; residual current -128.6 nA at vcm
               0.05
ff_hot_wcs     clock_to_flag 340.1 ps at worst; residual current
               242.4 nA at worst
=============  =======================================================

The delay misses at ss_hot_1v08 and ss_cold_bcs are those of the slow
corners (4.5, 4.11) and are listed with clock_to_flag. At ss_hot_1v08 and
ss_cold_bcs, vcm 0.05 and 0.3, the core returns current to VDDA 1 ns after
resolution, which the locked corners do not show so large (ss_cold gives
-136.6 nA at worst); it is listed as crossing_residual_slow. No block
stopped working at a crossing, so no row was added.

8 Real-number model
-------------------

The model bench (``signoff sim signoff/lunsa.toml model``) fits the model
from block runs of the extracted sense core and the schematic array at each
corner. The failures below were met while it was built.

8.1 Exponential fit too fast for one miss at 0.9 V
   At 0.9 V the compare stack starts in saturation, so ML first falls
   almost linearly and only later as an exponential. A fit of one tau to
   the crossings of 0.8 to 0.2 of VPRE, on absolute time errors, gave
   483.7 ps for a one-trit miss at tt against 531.4 ps on the transistors
   (-9.0 %). The fit is now made on relative errors, on the crossings of
   0.7 to 0.3 of VPRE, which bracket both decision levels (0.44 and 0.33 of
   VPRE), with the start time t0 fitted beside tau. It gives 520.4 ps at tt
   (-2.1 %) and 838.1 ps at ss_cold (-0.5 %).

8.2 The delay leaves the log law above 100 mV
   Between 100 and 200 mV of input the flag delay falls by 62 ps per unit
   of ln|dV| at tt and vcm 0.55, against 37 ps below 50 mV, because the
   input pair itself slews. The fitting points are 15, 20, 30 and 100 mV of
   each sign, and the 50 mV pair is the check point only.

8.3 Systematic offset in the delay law
   With no mismatch the delays at -15 mV and +15 mV differ by 111 ps at tt
   and vcm 0.05, which matches the -13.75 mV flip point that the offset
   bench finds there with no mismatch. Each common mode's law therefore fits its own systematic offset
   beside A and tau_r (-13.9 mV at vcm 0.05, tt). The model draws its
   random offset around it, and the agreement row compares the law with
   Vos = 0 against the transistors, as the specification asks.

8.4 Flags of the keys testbench read one search late
   The testbench took the first flag at the second rise of valid, so every
   flag was compared with the expectation of the search before, and the
   search-error rate showed one error a channel at each change of the count
   of misses. The first rise of valid after a search now reads that search.

8.5 A failed measure voided the model bench at ff_hot
   At ff_hot and vcm 0.05 the systematic offset turned the -15 mV decision,
   so its flag never moved and its measure failed. The bench took every
   ngspice error line as a void run. It now lets a failed measure pass,
   leaves a decision below 30 mV without a delay out of the fit and counts
   it (undecided_decisions), and fails on a missing delay at 30 mV or more.


8.6 Search errors of the low-power mode at ss_cold
   ``make ser`` on the fits of the clean-clone run gave 1200 wrong flags in
   6400 all-match searches at ss_cold with VPRE 0.3 V and sdly 2 or 3, and
   none elsewhere. A match there puts about 165 mV on the amplifier at a
   common mode of 0.23 V, where the fitted flag delay is about 1.0 ns, the
   whole sense phase of those settings, and each channel whose offset draw
   slows it past the end fails every such search. It is the clock_to_flag
   miss at ss_cold (4.5, 5.1) seen as an error rate. It is not mended: the
   datasheet restricts the low-power mode at ss_cold to sdly 0 and 1, and
   the result is listed.

8.7 The compare-length fault aimed at a row that already failed
   The planted fault (compare data devices at 0.31 um) was first aimed at
   one_miss_time, which holds every corner. Sign-off refused it, since that
   row already fails at ss_cold (3.6) and so could catch nothing. The fault
   now aims at one_miss_time_typical, the same budget at tt, where the
   product gives 520.4 ps and the fault 820.4 ps.
