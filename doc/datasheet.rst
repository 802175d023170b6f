.. ===========================================================================
.. datasheet.rst  Lunsa match-line sensing channel, datasheet
.. ===========================================================================

Lunsa match-line sensing channel
================================

1 Description
-------------

Lunsa is the match-line sensing channel of a ternary CAM for packet
classification, on IHP SG13G2 with the sg13_lv devices at 1.2 V. One channel
holds a 16-trit word of NOR-type TCAM cells on one match line (ML), the
search-line drivers of the word, a transmission-gate precharge switch, a
sampled reference, a clocked rail-to-rail sense amplifier and a flag latch.
A SystemVerilog sequencer derives precharge, search-line enable and the
sense clock from a 1 GHz system clock, four periods for each search
(250 MHz).

The amplifier has an NMOS and a PMOS input pair folded into one latch, so
it decides at any common mode from 0.05 to 1.0 V. A cut gate watches the
latch outputs against the latch nodes. Once exactly one output is high and
the other low, it turns the PMOS tail off and a keeper on, so a decided
amplifier draws no static current through its PMOS stage. With the cut
defeated the schematic core draws 58.6 uA at vcm 0.3 V after a decision,
and with the cut 1.4 nA (run 3 of section 12). The extracted core draws at
most 6.8 nA either way at tt and 242.5 nA at ff_hot (section 5).

2 Block diagram
---------------

The channel contains the blocks below. Every analog block is a hand-written
SPICE subcircuit under ``ip/``, and the sense core (mlsa) is drawn by
``layout/mlsa.py``.

::

   KEY[15:0] MASK[15:0]              other 15 words (sl_load)
         |                                  |
    sl_driver x16 ---- SL/SLB[15:0] --------+------ tcam_word (16 x tcam_cell) ----- ML
         ^ SLEN               D0/D1[15:0] -- bl_driver x32 -- bit lines --^            |
         |                                                                             |
    lunsa_seq (SV)                VPRE --[ml_precharge]---------------------------- ML +--> INP
    clk rst_n en sdly[1:0]        REF  --[ref_sample]---- REFS (cap_cmim) -------------+--> INN
    -> pre slen sclk valid                                       sense_amp + cut --> sr_latch --> MATCH
       key_request                                                (SCLK buffered on VDDA)

3 Pins
------

The table below gives the pins of the analog channel (subcircuit lunsa).

==============  =========  ===================================================
Pin             Direction  Function
==============  =========  ===================================================
WL              in         word line, writes D0 and D1 into the cells while high
D0_i, D1_i      in         write data of trit i (0 is D0 = 1, 1 is D1 = 1, X is both 0)
KEY_i, MASK_i   in         search trit i (MASK high gives X); taken while SLEN is low
SLEN            in         search-line enable, from the sequencer's slen
PRE             in         precharge, from the sequencer's pre
SCLK            in         sense clock, from the sequencer's sclk
VPRE            in         precharge level, 0.3 V or 0.9 V
REF             in         reference, VPRE/2, sampled onto REFS while SLEN is low
MLX             in         match lines of the other 15 words (load of the search lines)
MATCH, MATCHB   out        flag of the last search and its complement
VDD             supply     array, drivers and flag latch, 1.2 V
VDDA            supply     sense core (amplifier, cut gate, clock buffer, switches); 1.08 to 1.32 V (1.2 V typical), one supply: VDD and VDDA are tied
VSS             supply     ground
==============  =========  ===================================================

The table below gives the pins of the sequencer (rtl/lunsa_seq.sv).

============  =========  =====================================================
Pin           Direction  Function
============  =========  =====================================================
clk           in         1 GHz system clock
rst_n         in         asynchronous reset, active low; every output is low in reset
en            in         run searches, sampled once a search
sdly[1:0]     in         evaluate time d = 1.0, 1.5, 2.0, 2.0 ns
pre           out        precharge, 0.5 to 1.0 ns of a search
slen          out        search-line enable, 1.0 to 4.0 ns
sclk          out        sense clock, 1.0 + d to 4.0 ns
valid         out        flag of the previous search valid, 0 to 1.0 ns
key_request   out        next KEY, MASK and sdly may be launched, 2.0 to 4.0 ns
============  =========  =====================================================

4 Operating conditions
----------------------

The table below gives the operating conditions; figures are given at the
five corners below, and a figure can be worse between them. The five
corners are the locked sign-off corners.

==========================  ==========================================
Condition                   Range
==========================  ==========================================
Supply VDD, VDDA            1.08 to 1.32 V (1.2 V typical), one supply: VDD and VDDA are tied
Junction temperature        -40 to 125 C
Search rate                 250 MHz (clk at 1 GHz)
Precharge level VPRE        0.3 V (low power) or 0.9 V (robust)
Reference REF               VPRE/2, from a 1 kohm source
Offset trim                 none; every offset is untrimmed
==========================  ==========================================

=========  =======  =======  =========  ========
Corner     Process  Supply   Temp       Passives
=========  =======  =======  =========  ========
tt         tt       1.20 V   27 C       typical
ss_cold    ss       1.08 V   -40 C      wcs
ff_hot     ff       1.32 V   125 C      bcs
sf_cold    sf       1.08 V   -40 C      typical
fs_hot     fs       1.08 V   125 C      typical
=========  =======  =======  =========  ========

5 Electrical characteristics
----------------------------

The table below gives the specification's rows and the project's main
figures. The source column names the netlist of the sense core: extracted
(capacitance only, from the drawn core), schematic, or model. The sense
and offset benches load ML with 25 fF in place of the word; the channel
and array benches carry the schematic word. Runs are numbered as in
section 12. A miss is marked, and every miss stands in the pending list
with its attempts.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - tt
     - Worst corner
     - Source, run
   * - Wrong flags, five keys, both levels
     - channel bench, sdly 0 and 3
     - 0
     - 0
     - 0 (every corner)
     - extracted, run 1
   * - Clock-to-flag delay
     - 50 mV between VPRE and REF, vcm 0.05 to 1.0 V, SCLK, PRE and SLEN
       from sg13g2_buf_4, MATCH loaded by an sg13g2_inv_1
     - 600 ps
     - 479.4 ps
     - 1020.9 ps (ss_cold, vcm 0.55), missed at ss_cold and sf_cold and
       failing on typical process at 1.08 V and -40 C
     - extracted, run 1
   * - Offset sigma, 30 samples
     - worst of five common modes
     - 12 mV
     - 6.25 mV (vcm 1.0)
     - (tt only)
     - extracted, run 1
   * - Flip point with no mismatch
     - five common modes
     - 3 mV
     - -2.25 to 2.75 mV with 25 fF on ML; with the word on ML the flip
       point moves with the stored data and fails the 3 mV row
     - (tt only)
     - extracted, run 1
   * - Amplifier current 1 ns after resolution
     - sense phase held 3 ns
     - 400 nA
     - 1.6 nA
     - 242.5 nA (ff_hot, vcm 1.0)
     - extracted, run 1
   * - Change of that current to 2 ns after resolution
     - sense phase held 3 ns
     - 50 nA
     - 8.3 nA
     - 175.5 nA (ss_cold, vcm 0.05), missed at ss_cold and fs_hot
     - extracted, run 1
   * - Search current, all-miss, 250 MHz
     - VPRE 0.3 V, VDDA + VPRE + REF
     - 70 uA
     - 84.39 uA, missed
     - (tt only)
     - extracted, run 1
   * - Amplifier current in reset
     - settled
     - 400 nA
     - 52.8 nA
     - 241.7 nA (ff_hot)
     - extracted, run 1
   * - Kick on ML less REFS, to resolution
     - sense bench, 50 mV, from the SCLK pin
     - 20 mV
     - 6.3 mV
     - 8.9 mV (ss_cold)
     - extracted, run 1
   * - Kick on ML less REFS, to resolution
     - channel bench, every decision, from the SCLK pin
     - 20 mV
     - 211.1 mV, missed
     - 211.1 mV (tt)
     - extracted, run 1
   * - ML less VPRE as ML is held
     - channel bench
     - 10 mV
     - 34.7 mV, missed
     - 52.3 mV (ss_cold, 0.3 V)
     - extracted, run 1
   * - REFS less REF as REFS is held
     - channel bench
     - 5 mV
     - 14.7 mV, missed
     - 27.1 mV (ss_cold, 0.9 V)
     - extracted, run 1
   * - One-trit miss at the far cell, ML to REF less 50 mV
     - from slen, worse level
     - 700 ps
     - 452.3 ps
     - 729.3 ps (ss_cold), missed
     - model fitted on extracted, run 1
   * - Model delay against transistors
     - 50 mV, Vos = 0, five common modes
     - 15 %
     - 2.36 %
     - (tt only)
     - model and extracted, run 1
   * - Model flag errors, five keys, both levels
     - sequencer RTL and model
     - 0
     - 0
     - 0 (every corner)
     - model, run 1
   * - Sequencer flow: setup, hold slack
     - 1 GHz, slow and fast, 5 % derate
     - 0 ns
     - +0.094 ns, +0.118 ns
     - 
     - routed layout, run 1
   * - Sequencer flow: violations
     - routing and antenna
     - 0
     - 0
     - 
     - routed layout, run 1

The noise of the clocked core is not quoted.

6 Search timing
---------------

A search takes four periods of clk. The sequencer counts them on both clock
edges, so its outputs move on a 0.5 ns grid. The table below gives one
search, with d = 1.0, 1.5, 2.0 and 2.0 ns for sdly = 0 to 3.

==============  ===  ====  ====  ===================================================
Interval (ns)   pre  slen  sclk  What happens
==============  ===  ====  ====  ===================================================
0.0 to 0.5      0    0     0     search lines fall and the amplifier resets
0.5 to 1.0      1    0     0     ML is precharged to VPRE
1.0 to 1.0+d    0    1     0     ML evaluates
1.0+d to 4.0    0    1     1     the amplifier decides and holds; the latch takes the flag
==============  ===  ====  ====  ===================================================

The flag is valid while valid is high, the first period of the next search.
KEY, MASK and sdly of a search are launched while key_request is high in
the search before. The search-line drivers hold them from the rise of slen
to the end of the search, so a key can be launched while the last flag is
still being sensed.

7 Modes
-------

The channel has two precharge levels, chosen by VPRE with REF at VPRE/2.
At 0.3 V (low power) ML swings little and the amplifier decides near
ground through its PMOS pair. At 0.9 V (robust) ML has three times the
swing and the amplifier decides near mid-rail and above through its NMOS
pair. The sdly setting trades evaluate time for sense time. The default is
sdly = 1 (d = 1.5 ns). At sdly = 2 and 3 the sense phase is 1.0 ns, which
the low-power mode does not always meet at ss_cold (section 9), so sdly = 0
or 1 must be used there.

8 Real-number model
-------------------

``model/lunsa_model.sv`` models the channel at its ports with the stored
word, KEY, MASK, PRE, SLEN and SCLK as logic and VPRE and REF as reals. It
counts the mismatched trits n as slen rises and takes the match line at the
rise of sclk, a time t after slen, as

   V_ML(t) = (VPRE + V_c) · exp(-n · (t - t0) / tau) - droop · t,

where V_c is the lift that the rising search lines couple onto ML. The
amplifier decides MATCH when V_ML - REF exceeds its offset Vos, which is
the fitted systematic offset at that common mode plus a normal draw of the
fitted sigma, taken once for each instance from its SEED. The flag follows
sclk after

   t_flag = A - tau_r · ln|dV - Vos|   (t in ps, dV in mV),

with A, tau_r and the systematic offset fitted at five common modes and
interpolated between them. A flag that would come after the end of the
sense phase is given wrong.

The model bench (``signoff sim signoff/lunsa.toml model --corner C``) fits
the parameters at each corner from block runs of the extracted sense core
and the schematic array: ML discharge for n = 0, 1, 2, 4 and 16 at both
levels (benches/model_discharge.sp), the flag delay at 15, 20, 30 and
100 mV of each sign at each common mode (benches/model_sense.sp), and the
offset sigma from ten seeded mismatch samples of the offset bench at vcm
1.0 V. The 50 mV decisions are never fitted and give the agreement row.
The table below gives the parameters of run 4, fitted on the earlier drawing
of the sense core before its reset, leakage and drawing were renewed; run 1
fits the present core and gives the agreement and the far-cell time of
section 5, and its parameters are not tabled here.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - tau, t0 at 0.9 V (ps)
     - 451.9, 131.2
     - 704.5, 232.4
     - 389.5, 84.1
     - 603.4, 178.6
     - 582.8, 161.7
   * - tau, t0 at 0.3 V (ps)
     - 252.5, 127.6
     - 388.1, 225.2
     - 245.7, 81.1
     - 332.0, 173.5
     - 343.3, 156.1
   * - V_c at 0.9 V, 0.3 V (mV)
     - 47.9, 17.6
     - 45.2, 14.1
     - 43.1, 20.3
     - 47.5, 16.4
     - 43.7, 16.1
   * - droop at 0.9 V, 0.3 V (mV/ns)
     - 1.37, -0.22
     - 0.06, -0.42
     - 3.97, 1.60
     - 1.28, -0.10
     - 2.53, -0.09
   * - A at vcm 0.05, 0.55, 1.0 (ps)
     - 592, 690, 540
     - 1128, 1537, 965
     - 455, 462, 398
     - 730, 972, 738
     - 787, 792, 709
   * - tau_r at vcm 0.05, 0.55, 1.0 (ps)
     - 33.8, 44.5, 35.0
     - 50.6, 137.5, 79.7
     - 24.5, 25.8, 22.9
     - 40.4, 73.0, 54.6
     - 43.1, 51.5, 46.4
   * - systematic Vos at vcm 0.05, 0.55, 1.0 (mV)
     - -13.9, -4.4, -3.3
     - -14.5, 7.7, -1.6
     - -17.0, -9.3, -2.1
     - -13.0, -4.3, -1.8
     - -13.6, -4.1, -3.3
   * - offset sigma, 10 samples, vcm 1.0 (mV)
     - 8.46
     - 8.39
     - 9.05
     - 11.01
     - 12.35
   * - model delay error at 50 mV, Vos = 0 (%)
     - 2.41
     - 2.63
     - 3.15
     - 2.65
     - 2.25

The bench then runs the sequencer's RTL around the fitted model over the
channel bench's keys at both levels in Icarus (model/lunsa_model_tb.sv),
with no wrong flag at any corner.

9 Search-error rate
-------------------

``make ser`` runs a bank of 64 model channels, each with its own offset
draw and a random stored word, over keys with 0 to 16 mismatched trits at
each corner's fitted parameters of the earlier core (run 2), both levels and every sdly
setting. No error was seen at any corner and level with sdly = 0 or 1, nor
at any corner but ss_cold with sdly = 2 or 3. At ss_cold with VPRE 0.3 V
and sdly = 2 or 3, 1200 of 6400 all-match searches (18.8 %) gave a wrong
flag and no miss did. There a match puts about 165 mV on the amplifier at a
common mode of 0.23 V, where the fitted law gives a flag delay of about
1.0 ns, the whole sense phase, so the channels whose offset draw slows them
past its end fail. The channel bench's one nominal instance flagged its
sdly = 3 match right at ss_cold (run 4), and the transistors there give
1064 ps at 100 mV and vcm 0.3 V in the model bench. This is the clock_to_flag
miss at ss_cold seen as an error rate.

The table below is generated by model/ser.py.

.. include:: search_error_rate.rst

10 Layout
---------

The sense core (mlsa) is drawn by ``layout/mlsa.py`` with the kit's PCells
placed by coordinates, each size read from the schematic, and measures
19.13 um by 29.34 um (561.1 um2, against the plan's 600 um2). It is built as
two mirror halves about the input pairs' axis, so ML and REFS see the same
wiring and neighbours; REFS's MIM has a bare plate and lead of the same
shape on ML's side, and REF's decoupling MIM sits over the latch. Every
PMOS device of the amplifier shares the VDDA n-well. The drawing carries
111.0 fF of extracted wiring (``make wiring``), LP and LN 8.2 fF each. DRC
and LVS pass (``signoff run signoff/mlsa.toml``, run 1). The array is not
drawn.

.. figure:: mlsa_layout.png

   The drawn sense core, rendered from build/gds/mlsa.gds by
   layout/plot_layout.py (``make layout-png``).

11 Curves
---------

.. figure:: clock_to_flag.png

   Clock-to-flag delay at 50 mV against the input common mode at the five
   corners, extracted sense core, run 1 (doc/plots/clock_to_flag.py,
   ``make plot-clock-to-flag``). The dashed line is the 600 ps limit.

.. figure:: supply_current.png

   VDDA current of the sense core at tt, vcm 0.3 V and 50 mV, through a
   match and a miss, with the cut in place (1.4 nA after resolution) and
   defeated (58.6 uA), schematic, run 3 (doc/plots/supply_current.py).

.. figure:: offset_histogram.png

   Offset of 30 mismatch samples at tt at each of the five common modes,
   extracted sense core, run 1 (doc/plots/offset_histogram.py,
   ``make plot-offset``).

.. figure:: ml_discharge.png

   ML against time from slen for 0, 1, 2, 4 and 16 mismatched trits at tt:
   crossings and samples of the transistors (dots, extracted sense core
   with the schematic array) and the fitted model (lines), both from run 4
   on the earlier core, drawn in run 2 (model/plot_discharge.py, ``make plot-discharge``). The dashed line is
   REF less 50 mV and the dotted one the plan's 0.7 ns.

.. figure:: search_error_rate.png

   Search-error rate against the count of mismatched trits at sdly = 3,
   the shortest sense phase, model only, run 2 (model/ser.py, ``make
   ser``). Triangles are the 95 % upper bounds where no error was seen, and
   the dot is the rate seen at ss_cold.

12 Runs
-------

Every figure above names one of the runs below.

====  ==========================================================================
Run   What was run
====  ==========================================================================
1     ``bash .ci/run`` on a clean clone of commit 4df53f4 with an empty HOME
      (30.8 minutes on 8 cores): ``signoff run signoff/lunsa.toml`` (the
      sense core extracted from its layout, the array, drivers and loads from
      their schematics, the model bench and the flow bench) and ``signoff run
      signoff/mlsa.toml`` (DRC, LVS, extraction). Later commits change only
      the pending list, documents, plots from this run, and the sense
      bench's window for the change of the residual current where a slow
      decision leaves less than 2 ns (ss_cold, vcm 0.55)
2     ``make ser`` and ``make plot-discharge`` on the model bench's output of
      run 4, model only (100 searches of each count on 64 channels, seed 7)
3     ``make supply-wave`` at commit e58412d (``signoff sim doc/plots/plots.toml
      supply_wave --corner tt --schematic``), on the product and on a copy
      with the cut defeated
4     ``bash .ci/run`` on a clean clone of commit bdf8489, the earlier drawing
      of the sense core (1150 um2), before its reset, leakage and drawing
      were renewed
====  ==========================================================================

13 Limits not met
-----------------

The rows below are missed and stand in the pending list (signoff/pending),
with their best figures and the attempts recorded in the design notes.
clock_to_flag misses at ss_cold (1020.9 ps at vcm 0.55) and sf_cold
(679.8 ps at vcm 0.55) on the extracted core. search_current misses on the
extracted core (84.39 uA against 70 uA). The change of the residual current
from 1 to 2 ns after resolution misses at ss_cold and fs_hot. The settling
of ML and REFS, read at the instant each is held, misses at every corner
from the switches' own injection, the channel's kick after large-input
decisions misses at every corner, and the one-trit miss at the far cell
misses its 0.7 ns at ss_cold (729.3 ps). No flag of the channel bench was
wrong at any corner, while the model of the earlier core gave search errors
in the low-power mode at ss_cold with sdly = 2 and 3 (section 9).
