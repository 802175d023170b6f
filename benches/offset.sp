* offset: input-referred offset of mlsa by bisection
* ===========================================================================
* offset.sp  Flip point of the sense core, one mismatch sample
* ===========================================================================
.include ip/mlsa.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Ramped from 0 V: with steady supplies the operating point has to solve
* the bistable latches, fails, and falls back to a transient start.
VVDD   VDD  0 PWL(0 0 0.15n {vdd})
VVDDA  VDDA 0 PWL(0 0 0.15n {vdd})

* ---------------------------------------------------------------------------
* Input levels
* ---------------------------------------------------------------------------
* vtrial is the input difference of one trial, moved by the search below.
.param vtrial = 0
.param vmid   = {vcm}
VPRE_SRC VPRE_S 0 {vmid + vtrial/2}
VREF_SRC REF_S  0 {vmid - vtrial/2}
RPRE     VPRE_S VPRE 100
RREF     REF_S  REF  1k

* ---------------------------------------------------------------------------
* Precharge and sense clock through kit buffers
* ---------------------------------------------------------------------------
* Two decisions a trial, and the second one counts. The PMOS pair's common
* source floats in reset, so the first decision leaves it where it sits in
* steady operation, not where the supply ramp left it.
VPRE_CLK PRE_S  0 PWL(0 0 0.3n 0 0.35n {vdd} 0.8n {vdd} 0.85n 0
+ 2.3n 0 2.35n {vdd} 2.8n {vdd} 2.85n 0)
VSCLK    SCLK_S 0 PWL(0 0 1.3n 0 1.35n {vdd} 2.0n {vdd} 2.05n 0
+ 3.3n 0 3.35n {vdd})
VSLEN    SLEN_S 0 PWL(0 0 0.8n 0 0.85n {vdd} 2.0n {vdd} 2.05n 0
+ 2.8n 0 2.85n {vdd})
XBUF_PRE  PRE  PRE_S  VDD 0 sg13g2_buf_4
XBUF_SLEN SLEN SLEN_S VDD 0 sg13g2_buf_4
XBUF_SCLK SCLK SCLK_S VDD 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
XDUT  PRE SLEN SCLK VPRE ML REF MATCH MATCHB VDD VDDA 0 mlsa
XW_ARRAY ML 0 cparasitic c=25f
XLOAD MATCH_N MATCH VDD 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Mismatch probe
* ---------------------------------------------------------------------------
* A tied-off kit device of the bench's own, whose Vth draw shows that one
* mismatch sample holds across the search's resets. Devices inside mlsa
* cannot serve, since they are renumbered in an extracted netlist.
XMN_PROBE 0 0 0 0 sg13_lv_nmos w=1.0u l=0.13u

.include benches/offset_measure.inc


.end
