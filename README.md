# Lunsa

Lunsa is the match-line sensing channel of a ternary CAM for packet classification, on IHP
SG13G2 with sg13_lv devices at 1.2 V. It holds one 16-trit word of NOR-type TCAM cells, its
search-line drivers, a transmission-gate precharge switch, and a clocked rail-to-rail sense
amplifier whose PMOS input stage is cut by a gate on the latch outputs once a decision has
latched. A SystemVerilog sequencer derives precharge, search-line enable and the sense clock
from a 1 GHz system clock, four periods per search (250 MHz).

## 1 Block diagram

```
 KEY[15:0] MASK[15:0]              other 15 words (sl_load)
       |                                  |
  sl_driver x16 ---- SL/SLB[15:0] --------+------ tcam_word (16 x tcam_cell) ----- ML
       ^ SLEN               D0/D1[15:0] -- bl_driver x32 -- bit lines --^            |
       |                                                                             |
  lunsa_seq (SV)                VPRE --[ml_precharge]---------------------------- ML +--> INP
  clk rst_n en sdly[1:0]        REF  --[ref_sample]---- REFS (cap_cmim) -------------+--> INN
  -> pre slen sclk valid                                       sense_amp + cut --> sr_latch --> MATCH
     key_request                                               (SCLK buffered on VDDA)
                          mlsa = ml_precharge + ref_sample + cap_cmim + clock buffer + sense_amp + sr_latch
```

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file. The
sequencer is `rtl/lunsa_seq.sv`. VDDA feeds the sense core (amplifier, cut gate, clock
buffer, precharge switches and their drivers) and VDD the array, drivers and flag latch. They are
one supply of 1.08 to 1.32 V: VDD and VDDA are tied.
ML is precharged to VPRE while pre is high. REF is sampled onto REFS by a switch of its own for
the whole time slen is low, so both inputs float while the amplifier decides. Each PMOS switch
sits in its own n-well tied to its source, which keeps it conducting at mid-rail, and REF is
decoupled by a 152 fF MIM inside the core, so that both switches open into a stiff source. The sense
core is drawn by `layout/mlsa.py` (`make gds`), and every row on mlsa is judged on its
extracted netlist.

The cut gate asserts DONE once exactly one latch output is high and the other low (an XNOR of
the outputs against the latch nodes), so a latch near its flip point never reads as done. DONE
turns the PMOS tail off and turns on a keeper on the side already decided low, and from then
on the fold nodes, the PMOS common source and both drain nodes are held, so no node keeps moving.
At tt the extracted core draws -4.9 to 1.6 nA from VDDA 1 ns after resolution (sense bench).
With the cut gate defeated on a copy (`make cut-defeated`, schematic) the same core draws 60.6,
58.6, 52.2, 20.8 and 3.8 uA at vcm 0.05, 0.3, 0.55, 0.8 and 1.0 V, against 0.7 to 1.5 nA with the
cut in place on the same schematic.

The search interface is timed by the sequencer. The search-line drivers take KEY and MASK
while slen is low and hold them from its rise at 1.0 ns to the end of the search, so the next
key can be launched while a flag is still being sensed. KEY, MASK and sdly of a search are
launched while key_request is high in the search before (2.0 to 4.0 ns) or in an idle frame,
and must not change again before key_request rises in their own search. sdly[0] is sampled
at 3.5 ns of the search before, so a later change of sdly can give the next search the
evaluate time of a mixed setting. The table below gives the sequencer's ports.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 GHz system clock |
| rst_n | in | asynchronous reset, active low; every output is low in reset |
| en | in | run searches, sampled once per search |
| sdly[1:0] | in | evaluate time d = 1.0, 1.5, 2.0, 2.0 ns |
| pre | out | precharge, 0.5 to 1.0 ns |
| slen | out | search-line enable, 1.0 to 4.0 ns |
| sclk | out | sense clock, 1.0 + d to 4.0 ns |
| valid | out | flag of the previous search valid, 0 to 1.0 ns |
| key_request | out | next KEY, MASK and sdly may be launched, 2.0 to 4.0 ns and all of an idle frame |

The word is written through lunsa's write-data inputs (two bits a cell) and bl_driver, which
drives the bit lines inside lunsa.

## 2 Results

The table below gives the figures of the specification's rows from the sign-off run
(`signoff run signoff/lunsa.toml` in `make test` on a clean clone of commit 4df53f4, 30.8 minutes
on 8 cores). The datasheet (`doc/datasheet.rst`) gives the channel's characteristics, timing,
model and curves. Every row on mlsa simulates the extracted sense core (capacitance only, from
`make gds`). The sense and offset benches load ML with 25 fF in place of the word; the channel
and array benches carry the schematic word. The schematic column comes from `signoff sim
signoff/lunsa.toml BENCH --corner C --schematic` runs of the same sizes, whose schematics carry
no wire loads. The drawn core measures 19.13 um by 29.34 um (561.1 um2, against 600 um2 in the
architecture's budget) and carries 111.0 fF of extracted wiring (`make wiring`).

| Row | Limit | Extracted, typical | Extracted, worst over corners | Schematic, worst | Status |
|---|---|---|---|---|---|
| keys_typical, wrong flags | 0 | 0 (both levels) | | | met |
| keys_corners, wrong flags | 0 | 0 | 0 (five corners, both levels) | | met |
| clock_to_flag, 50 mV | 600 ps | 479.4 ps (vcm 0.55) | 1020.9 ps (ss_cold, vcm 0.55) | 714 ps (ss_cold, vcm 0.55) | missed at ss_cold and sf_cold and failing on typical process at 1.08 V and -40 C |
| offset_sigma, 30 samples | 12 mV | 6.25 mV (vcm 1.0) | | 8.09 mV (vcm 0.05) | met |
| residual_current, 1 ns after resolution | 400 nA | 1.6 nA (vcm 1.0) | 242.5 nA (ff_hot, vcm 1.0) | 242.8 nA (ff_hot, vcm 1.0) | met |
| search_current, all-miss, 0.3 V | 70 uA | 84.39 uA (VDDA 81.14) | | 63.07 uA (VDDA 59.85, VPRE 3.23) | missed |
| sequencer_bench, failures | 0 | 0 | | | met |
| sequencer_reset, unknown outputs | 0 | 0 | | | met |
| model_delay_agreement, model against transistors at 50 mV | 15 % | 2.36 % | | | met |
| flow_setup_slack, slow and fast, 5 % derate | 0 ns | +0.094 ns (slow) | | | met |
| flow_hold_slack, slow and fast, 5 % derate | 0 ns | +0.118 ns (fast) | | | met |
| flow_violations, routing and antenna | 0 | 0 | | | met |

The project's own rows add the flip point with no mismatch at tt (met, -2.25 to 2.75 mV with 25 fF
on ML; with the word on ML the flip point moves with the stored data and fails the 3 mV row), the
size of the residual current and its change from 1 to 2 ns after resolution (the size met, 242.5
nA at worst; the change missed at ss_cold and fs_hot, 175.5 nA at worst), the settling of ML and
REFS read at the instant each is held (missed at every corner, 52.3 mV at worst, from the
switches' own injection), the kick in the sense bench (met, 8.9 mV at worst) and in the channel
(missed, 211.1 mV at worst after large-input decisions), the cut after the decision (met), key
timing (met), the layout rules LU.b and wide-line spacing (0 violations), the model's wrong flags
over the keys (0 at every corner) and the model's time for a one-trit miss at the far cell to
take ML 50 mV below REF (452.3 ps at tt, missed at ss_cold with 729.3 ps against the plan's
700 ps). In `signoff run signoff/mlsa.toml` the drawn core passes DRC and LVS, and its planted
fault (one unit of the NMOS pair gated from the other input) is caught by LVS. The planted faults
are a far cell wired to a dead match-line node (keys_typical), a compare data device drawn 0.31
um long (one_miss_time_typical, the same budget at tt), the crossed pair unit (LVS) and sclk
raised half a period early (sequencer_bench). What is not met or not built stands in
`signoff/pending`, which `make test` prints.

## 3 Use

The project needs the sign-off tool `signoff`, installed on the design machines, together with
ngspice 45 (with d_cosim and Icarus support), Icarus Verilog 13, OpenROAD with Yosys and the
OpenROAD flow scripts under `$FLOW_HOME` (the flow bench), and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Builds the sequencer for d_cosim and runs the channel bench at the typical corner, printing the flag of every search at both levels; it fails on a wrong flag or a failed run, and not on the bench's other rows |
| `make test` | Builds everything, runs `signoff run` on every configuration in `signoff/`, runs the unit tests and prints `signoff/pending` |
| `make gds` | Draws the sense core from `layout/mlsa.py` with the kit's PCells into `build/gds/mlsa.gds` (part of `make all`) |
| `make layout-png` | Draws the core again and renders `doc/mlsa_layout.png` |
| `make rules` | Measures the latch-up tie distance (LU.b) and the wide-metal spacing on the drawn core |
| `make wiring` | Extracts the drawn core and prints each net's wiring and the total from `build/extracted/mlsa.spice` |
| `make flow-bench` | Runs the sequencer through the kit's OpenROAD flow (ihp-sg13g2, 1 GHz, slow and fast corners, 5 % derate) under `build/flow` and prints the worst setup and hold slack and the routing and antenna violations |
| `make model-fits` | Runs the model bench (`signoff sim signoff/lunsa.toml model`) at every corner into `build/model-fits`: block runs of the extracted core and the array, the model's fitted parameters, and the keys through the sequencer and the model in Icarus |
| `make ser` | Search-error rate of the fitted model against the count of mismatched trits, every corner, level and sdly (`FITS` names the model bench's output); writes `doc/search_error_rate.rst` and `.png` |

Each of the targets below runs one bench at tt on a copy patched from `tests/experiments/`, with
the sense core as its schematic, to show what one design choice buys. The patches are never applied to the product.

| Command | Patched copy | Bench and figure |
|---|---|---|
| `make cut-defeated` | DONE held low, so the PMOS tail is never cut | sense, i_resid_na |
| `make clock-load-check` | 25 fF more on the amplifier clock | channel, i_search_ua |
| `make late-key-check` | keys launched 1.1 ns into their search | channel, flags and key_timing_errors |
| `make key-hold-check` | search-line drivers without the KEY and MASK hold | channel, flags of the early-launch searches |
| `make csp-hold-check` | PMOS common source held at VDDA in reset | sense, i_reset_na |

The targets below run outside CI and fail only when a figure is missing.

| Command | What it runs | What it prints |
|---|---|---|
| `make offset-shares` | the offset bench at tt, 30 samples (`SAMPLES`) at vcm 0.05 and 1.0 V (`SHARE_VCM`), on schematic copies of the sense core with mismatch left on one device group at a time | offset sigma of each group, their root-sum-square and the whole core's |
| `make well-check` | the rows on mlsa once more with the n-wells that the extraction leaves out, added as the kit's ddnwpsub diode from `build/gds/mlsa_wells.txt`: the sense bench at every corner, the channel at tt and the flip point with no mismatch | each figure without and with the wells |
| `make crossings` | the sense and array benches once at each crossing that the corners leave out: ff and ss at 1.08 V and 125 C, ss at -40 C with bcs passives, ff at 125 C with wcs passives | the main figures of both benches at each crossing |

The targets below draw the datasheet's plots into `doc/` with the scripts in `doc/plots/`, which
need matplotlib (python3-matplotlib). SOURCE names the run and netlist on the plot, and each
target fails on a missing, garbled or incomplete input.

| Command | What it reads or runs | Plot |
|---|---|---|
| `make plot-clock-to-flag OUT=F SOURCE=S` | the clock_to_flag rows of `F/spec/values.csv` from a sign-off run | `doc/clock_to_flag.png` |
| `make plot-offset OUT=F SOURCE=S` | vos_mv of every offset run under `F/spec/offset`, 30 samples (`SAMPLES`) at each common mode | `doc/offset_histogram.png` |
| `make supply-wave` | the supply_wave bench of `doc/plots/plots.toml` at tt, vcm 0.3 V and 50 mV, on the schematic core and on the cut_defeated copy | `doc/supply_current.png` |
| `make plot-discharge FITS=F` | the discharge runs and fitted model of the model bench at tt (`CORNER`) under `F/spec/model` | `doc/ml_discharge.png` |

The design notes (`doc/design_notes.rst`) keep each design failure with its cause, fix and the
attempts at every open row; the review table (`doc/design_review.rst`) names each review
finding with the run that covers it. `doc/mlsa_layout.png` shows the drawn core, rendered from
`build/gds/mlsa.gds` by `layout/plot_layout.py` (`make layout-png`).
