* sense_amp
* ===========================================================================
* sense_amp.sp  Rail-to-rail StrongARM latch with feedback-cut PMOS path
* ===========================================================================
* LP, LN and PTG are ports only so that the benches can probe them by the
* same name in the schematic and in the extracted core.
.subckt sense_amp CLK CLKB SCLK INP INN OUTP OUTN LP LN PTG VDDA VSS

* ---------------------------------------------------------------------------
* NMOS input stage
* ---------------------------------------------------------------------------
XMN_TAIL TAIL CLK  VSS  VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 $ wide: little headroom lost at mid-rail
XMN_INP  DP   INP  TAIL VSS sg13_lv_nmos w=6.0u l=0.3u ng=4 $ 1.8 um2, clear of the short-channel Vt roll-off
XMN_INN  DN   INN  TAIL VSS sg13_lv_nmos w=6.0u l=0.3u ng=4

* ---------------------------------------------------------------------------
* PMOS input stage and fold
* ---------------------------------------------------------------------------
* The pair sits in its own n-well tied to CSP, which removes the body effect
* at mid-rail. CSP is left floating in reset, because holding it at VDDA
* opens a path through the pair into the held-low fold nodes.
XMP_TAIL CSP  PTG  VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u ng=2 $ small gate: the cut gate drives it
XMP_INP  FP   INP  CSP  CSP  sg13_lv_pmos w=4.0u l=0.25u ng=4
XMP_INN  FN   INN  CSP  CSP  sg13_lv_pmos w=4.0u l=0.25u ng=4 $ at 0.15 um, 2 nm of L mismatch gave 4.5 mV; its gate charge comes from VDDA

XMN_FDP  FP   FP   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u   $ long L: fold mismatch
XMN_FDN  FN   FN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u
XMN_FMP  DP   FN   TAIL VSS  sg13_lv_nmos w=3.0u l=0.3u ng=2 $ crossed: INP up pulls DP; its Vt counts 1:1 at vcm 0.05
XMN_FMN  DN   FP   TAIL VSS  sg13_lv_nmos w=3.0u l=0.3u ng=2

XMN_FRP  FP   CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_FRN  FN   CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMN_PARK CSP  PTG  VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Latch and reset
* ---------------------------------------------------------------------------
XMN_LP   LP   LN   DP   VSS  sg13_lv_nmos w=4.0u l=0.2u ng=2 $ its Vt counts 1.2:1 at vcm 1.0, where pre-gain is low
XMN_LN   LN   LP   DN   VSS  sg13_lv_nmos w=4.0u l=0.2u ng=2
XMP_LP   LP   LN   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u
XMP_LN   LN   LP   VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u

XMP_RLP  LP   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XMP_RLN  LN   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XMP_RDP  DP   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XMP_RDN  DN   CLK  VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u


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
* metastable latch never reads as done.
XMP_X1   XU1  OUTP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMP_X2   DONEB OUTN XU1 VDDA sg13_lv_pmos w=0.3u l=0.13u
XMP_X3   XU2  LP   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMP_X4   DONEB LN  XU2  VDDA sg13_lv_pmos w=0.3u l=0.13u
XMN_X1   DONEB OUTP XD1 VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X2   XD1  LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X3   DONEB OUTN XD2 VSS  sg13_lv_nmos w=0.5u l=0.13u
XMN_X4   XD2  LP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

XMN_DN   DONE DONEB VSS VSS  sg13_lv_nmos w=0.3u l=0.13u
XMP_DN   DONE DONEB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* PTG = NAND(CLK, DONEB): the PMOS tail conducts while CLK is high and DONE low.
* The DONEB device sits on top, so the stack node is grounded after the cut
* and draws no slow source-follower current from VDDA.
XMP_G1   PTG  SCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=2
XMP_G2   PTG  DONEB VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=2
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
