* mlsa
* ===========================================================================
* mlsa.sp  Match-line sense core with reference sampling and flag latch
* ===========================================================================
.include ml_precharge.sp
.include ref_sample.sp
.include sense_amp.sp
.include sr_latch.sp

.subckt mlsa PRE SLEN SCLK VPRE ML REF MATCH MATCHB VDD VDDA VSS

* ---------------------------------------------------------------------------
* Precharge and reference sampling
* ---------------------------------------------------------------------------
XPRE_ML  PRE VPRE ML   VDDA VSS ml_precharge
* REF is sampled whenever the search lines are off, and both inputs are
* released as evaluation starts.
XPRE_REF SLEN REF REFS VDDA VSS ref_sample

* The MIM stands in for the array's 25 fF on ML (25.3 fF at typical, area
* and fringe). Switch, amplifier input and wire loads are the same on both
* sides, so they need no correction.
XC_REFS  REFS VSS cap_cmim w=4.05u l=4.05u

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
XMN_CK1  SCLKB SCLK  VSS  VSS  sg13_lv_nmos w=0.7u l=0.13u
XMP_CK1  SCLKB SCLK  VDDA VDDA sg13_lv_pmos w=1.4u l=0.2u ng=2 $ off through the sense phase: long L for leakage
XMN_CK2  CLK   SCLKB VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u  $ at 1.5 um the buffer drew 9 uA more a search
XMP_CK2  CLK   SCLKB VDDA VDDA sg13_lv_pmos w=2.0u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Amplifier and flag latch
* ---------------------------------------------------------------------------
XAMP     CLK SCLK ML REFS OUTP OUTN LP LN PTG VDDA VSS sense_amp
XFLAG    OUTP LP OUTN LN MATCH MATCHB VDD VSS sr_latch

* Wire loads come from the extraction of the drawn layout.

.ends mlsa
