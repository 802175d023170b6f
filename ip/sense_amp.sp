* sense_amp
* ===========================================================================
* sense_amp.sp  Rail-to-rail StrongARM latch with feedback-cut PMOS path
* ===========================================================================
* LP, LN and PTG are ports only so that the benches can probe them by the
* same name in the schematic and in the extracted core.
.subckt sense_amp CLK SCLK INP INN OUTP OUTN LP LN PTG VDDA VSS

* ---------------------------------------------------------------------------
* NMOS input stage
* ---------------------------------------------------------------------------
XMN_TAIL TAIL CLK  VSS  VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 $ wide: little headroom lost at mid-rail
XMN_INP  DP   INP  TAIL VSS sg13_lv_nmos w=6.0u l=0.3u ng=4 $ 1.8 um2, clear of the short-channel Vt roll-off
XMN_INN  DN   INN  TAIL VSS sg13_lv_nmos w=6.0u l=0.3u ng=4

* ---------------------------------------------------------------------------
* PMOS input stage and fold
* ---------------------------------------------------------------------------
* The pair shares the VDDA n-well. A well of its own on CSP would swing by a
* volt every decision, and at ss_cold its 14 fF cost as much at vcm 0.3
* (705 against 637 ps) as the body effect costs at vcm 0.55 (727 against
* 614 ps). Magic extracts no well, so only a well on a DC net is fully
* represented in the extracted core.
XMP_TAIL CSP  PTG  VDDA VDDA sg13_lv_pmos w=4.0u l=0.2u ng=2 $ off after the cut with VDDA across it: 4 nA/um at ff_hot against 15 at 0.13 um
XMP_INP  FP   INP  CSP  VDDA sg13_lv_pmos w=4.0u l=0.25u ng=4
XMP_INN  FN   INN  CSP  VDDA sg13_lv_pmos w=4.0u l=0.25u ng=4 $ at 0.15 um, 2 nm of L mismatch gave 4.5 mV; its gate charge comes from VDDA

XMN_FDP  FP   FP   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u   $ long L: fold mismatch
XMN_FDN  FN   FN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u
XMN_FMP  DP   FN   TAIL VSS  sg13_lv_nmos w=3.0u l=0.3u ng=2 $ crossed: INP up pulls DP; its Vt counts 1:1 at vcm 0.05
XMN_FMN  DN   FP   TAIL VSS  sg13_lv_nmos w=3.0u l=0.3u ng=2

* Fold nodes and CSP are grounded whenever the tail is off, in reset and
* from the cut on, so that neither decays through the weak fold diodes
* while the rest of the sense phase runs.
XMN_FRP  FP   PTG  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_FRN  FN   PTG  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_PARK CSP  PTG  VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Latch and reset
* ---------------------------------------------------------------------------
XMN_LP   LP   LN   DP   VSS  sg13_lv_nmos w=4.0u l=0.2u ng=2 $ its Vt counts 1.2:1 at vcm 1.0; at 3 um the offset rose from 10.2 to 11.0 mV
XMN_LN   LN   LP   DN   VSS  sg13_lv_nmos w=4.0u l=0.2u ng=2
XMP_LP   LP   LN   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u
XMP_LN   LN   LP   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u

XMP_RLP  LP   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u  $ at 0.2 um the search took 11 fC more
XMP_RLN  LN   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XMP_RDP  DP   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XMP_RDN  DN   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u

* Once DONE is high the NMOS pair may be off (vcm 0.05) and the high side's
* drain node would float below the latch; both are tied to the tail, which
* floats in reset so that the resets still win.
XMN_HDP  DP   DONE TAIL VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_HDN  DN   DONE TAIL VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
XMN_OP   OUTP LP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_OP   OUTP LP   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u
XMN_ON   OUTN LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_ON   OUTN LN   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u

* ---------------------------------------------------------------------------
* Cut gate
* ---------------------------------------------------------------------------
* DONEB = XNOR(OUTP, OUTN), with LP and LN as the complements. Both stacks
* of the pull-up stay on while the latch nodes fall together, so a
* metastable latch never reads as done. At ff_hot both outputs rise while
* the latch nodes sit near 0.57 V, so the pull-up must win there: with a
* 0.2 um pull-up and a 0.7 um pull-down the 1 mV decision was cut with only
* 282 mV between the outputs.
XMP_X1   XU1  OUTP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMP_X2   DONEB OUTN XU1 VDDA sg13_lv_pmos w=0.3u l=0.13u
XMP_X3   XU2  LP   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMP_X4   DONEB LN  XU2  VDDA sg13_lv_pmos w=0.6u l=0.13u
XMN_X1   DONEB OUTP XD1 VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X2   XD1  LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X3   DONEB OUTN XD2 VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X4   XD2  LP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* A stack node whose upper device is off would otherwise decay towards the
* PMOS threshold through the lower one for nanoseconds after the decision.
* The dummies give OUTN and LN the same gate load as OUTP and LP.
XMN_XU1  XU1  OUTP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMN_XU2  XU2  LP   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMN_XD1  VSS  OUTN VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMN_XD2  VSS  LN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

XMN_DN   DONE DONEB VSS VSS  sg13_lv_nmos w=0.3u l=0.13u
XMP_DN   DONE DONEB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* PTG = NAND(SCLK, DONEB): the PMOS tail conducts while SCLK is high and
* DONE low. The DONEB device sits on top, so the stack node is grounded
* after the cut and draws no slow source-follower current from VDDA.
XMP_G1   PTG  SCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=2
XMP_G2   PTG  DONEB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=2 $ the cut: PTG rises 60 ps after DONEB at tt
XMN_G1   PTG  DONEB GS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2
XMN_G2   GS   SCLK VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Keepers
* ---------------------------------------------------------------------------
* Only the side already decided low conducts, since its output is the high one.
XMN_KP1  LP   OUTP KP   VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_KP2  KP   DONE VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_KN1  LN   OUTN KN   VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_KN2  KN   DONE VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* Wire loads come from the extraction of the drawn layout.

.ends sense_amp
