* sense: clock-to-flag, residual and reset current of mlsa
* ===========================================================================
* sense.sp  Decision timing and supply current of the sense core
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
* Four searches of 5 ns: a set-up decision, a match that sets the flag, a
* miss that clears it, and a 1 mV decision for the cut timing. The levels
* move 0.1 ns into each search, while the amplifier is in reset.
.param vhalf    = {vdiff/2}
.param vhi      = {vcm + vhalf}
.param vlo      = {vcm - vhalf}
.param vfine_hi = {vcm + 0.5m}
.param vfine_lo = {vcm - 0.5m}

VPRE_SRC VPRE_S 0 PWL(0 {vlo} 5.1n {vlo} 5.15n {vhi} 10.1n {vhi} 10.15n {vlo}
+ 15.1n {vlo} 15.15n {vfine_hi})
VREF_SRC REF_S  0 PWL(0 {vhi} 5.1n {vhi} 5.15n {vlo} 10.1n {vlo} 10.15n {vhi}
+ 15.1n {vhi} 15.15n {vfine_lo})
RPRE     VPRE_S VPRE 100
RREF     REF_S  REF  1k

* ---------------------------------------------------------------------------
* Precharge and sense clock through kit buffers
* ---------------------------------------------------------------------------
VPRE_CLK PRE_S 0 PWL(0 0
+ 0.5n 0 0.55n {vdd} 1.0n {vdd} 1.05n 0
+ 5.5n 0 5.55n {vdd} 6.0n {vdd} 6.05n 0
+ 10.5n 0 10.55n {vdd} 11.0n {vdd} 11.05n 0
+ 15.5n 0 15.55n {vdd} 16.0n {vdd} 16.05n 0)
VSCLK    SCLK_S 0 PWL(0 0
+ 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0
+ 6.5n 0 6.55n {vdd} 9.5n {vdd} 9.55n 0
+ 11.5n 0 11.55n {vdd} 14.5n {vdd} 14.55n 0
+ 16.5n 0 16.55n {vdd} 19.5n {vdd} 19.55n 0)
VSLEN    SLEN_S 0 PWL(0 0
+ 1.0n 0 1.05n {vdd} 4.5n {vdd} 4.55n 0
+ 6.0n 0 6.05n {vdd} 9.5n {vdd} 9.55n 0
+ 11.0n 0 11.05n {vdd} 14.5n {vdd} 14.55n 0
+ 16.0n 0 16.05n {vdd} 19.5n {vdd} 19.55n 0)
XBUF_PRE  PRE  PRE_S  VDD 0 sg13g2_buf_4
XBUF_SLEN SLEN SLEN_S VDD 0 sg13g2_buf_4
XBUF_SCLK SCLK SCLK_S VDD 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
XDUT  PRE SLEN SCLK VPRE ML REF MATCH MATCHB VDD VDDA 0 mlsa
XW_ARRAY ML 0 cparasitic c=25f
XLOAD MATCH_N MATCH VDD 0 sg13g2_inv_1

.csparam vdd_c = {vdd}

.include benches/sense_measure.inc


.end
