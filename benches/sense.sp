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
XBUF_PRE  PRE  PRE_S  VDD 0 sg13g2_buf_4
XBUF_SCLK SCLK SCLK_S VDD 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
XDUT  PRE SCLK VPRE ML REF MATCH MATCHB VDD VDDA 0 mlsa
XW_ARRAY ML 0 cparasitic c=25f
XLOAD MATCH_N MATCH VDD 0 sg13g2_inv_1

.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(vdda) v(sclk) v(match) v(matchb) v(ml) v(xdut.refs) v(xdut.outp) v(xdut.outn)
+ v(xdut.xamp.lp) v(xdut.xamp.ln) v(xdut.xamp.ptg) i(vvdda)
tran 2p 35n

let vh = vdd_c / 2
let vin = v(ml) - v(xdut.refs)
let vout = v(xdut.outp) - v(xdut.outn)

* ---------------------------------------------------------------------------
* Match decision: OUTP resolves, LP is the low latch node
* ---------------------------------------------------------------------------
let ts1 = -1
let tr1 = -1
let tf1a = -1
let tf1b = -1
meas tran ts1  when v(sclk)=$&vh rise=1 td=6n
meas tran tr1  when v(xdut.outp)=$&vh rise=1 td=6n
meas tran tf1a when v(match)=$&vh rise=1 td=6n
meas tran tf1b when v(matchb)=$&vh fall=1 td=6n

* ---------------------------------------------------------------------------
* Miss decision: OUTN resolves, LN is the low latch node
* ---------------------------------------------------------------------------
let ts2 = -1
let tr2 = -1
let tf2a = -1
let tf2b = -1
meas tran ts2  when v(sclk)=$&vh rise=1 td=11n
meas tran tr2  when v(xdut.outn)=$&vh rise=1 td=11n
meas tran tf2a when v(match)=$&vh fall=1 td=11n
meas tran tf2b when v(matchb)=$&vh rise=1 td=11n

* ---------------------------------------------------------------------------
* Clock to flag
* ---------------------------------------------------------------------------
* The flag counts as valid once both latch outputs have crossed.
if ts1 > 0 & tf1a > 0 & tf1b > 0 & ts2 > 0 & tf2a > 0 & tf2b > 0
  let d1 = tf1a - ts1
  if tf1b > tf1a
    let d1 = tf1b - ts1
  end
  let d2 = tf2a - ts2
  if tf2b > tf2a
    let d2 = tf2b - ts2
  end
  let dmax = d1
  if d2 > d1
    let dmax = d2
  end
  let t_clk_flag_ps = dmax * 1e12
  echo "t_clk_flag_ps = $&t_clk_flag_ps"
end

* ---------------------------------------------------------------------------
* Residual current and low latch node, 1 ns after resolution
* ---------------------------------------------------------------------------
if tr1 > ts1 & ts1 > 0 & tr2 > ts2 & ts2 > 0
  let ia1 = tr1 + 1n
  let ib1 = tr1 + 1.1n
  let ia2 = tr2 + 1n
  let ib2 = tr2 + 1.1n
  let iq1 = 1
  let iq2 = 1
  let vq1 = -1
  let vq2 = -1
  meas tran iq1 avg i(vvdda) from=$&ia1 to=$&ib1
  meas tran iq2 avg i(vvdda) from=$&ia2 to=$&ib2
  meas tran vq1 find v(xdut.xamp.lp) at=$&ia1
  meas tran vq2 find v(xdut.xamp.ln) at=$&ia2
  if iq1 < 1 & iq2 < 1
    let i_resid_na = -iq1 * 1e9
    if -iq2 * 1e9 > i_resid_na
      let i_resid_na = -iq2 * 1e9
    end
    echo "i_resid_na = $&i_resid_na"
  end
  if vq1 > -1 & vq2 > -1
    * distance from VSS, either side of it
    let v_low_latch_mv = abs(vq1) * 1e3
    if abs(vq2) * 1e3 > v_low_latch_mv
      let v_low_latch_mv = abs(vq2) * 1e3
    end
    echo "v_low_latch_mv = $&v_low_latch_mv"
  end
end

* ---------------------------------------------------------------------------
* Kickback: ML less REFS, just before the clock edge and 100 ps after
* ---------------------------------------------------------------------------
if ts1 > 0 & ts2 > 0
  let ka1 = ts1 - 50p
  let kb1 = ts1 + 100p
  let ka2 = ts2 - 50p
  let kb2 = ts2 + 100p
  let ua1 = -9
  let ub1 = -9
  let ua2 = -9
  let ub2 = -9
  meas tran ua1 find vin at=$&ka1
  meas tran ub1 find vin at=$&kb1
  meas tran ua2 find vin at=$&ka2
  meas tran ub2 find vin at=$&kb2
  if ua1 > -9 & ub1 > -9 & ua2 > -9 & ub2 > -9
    let dk1 = abs(ub1 - ua1)
    let dk2 = abs(ub2 - ua2)
    let dv_kick_mv = dk1 * 1e3
    if dk2 > dk1
      let dv_kick_mv = dk2 * 1e3
    end
    echo "dv_kick_mv = $&dv_kick_mv"
  end
end

* ---------------------------------------------------------------------------
* Output split when the PMOS tail is cut, 1 mV input
* ---------------------------------------------------------------------------
let ts3 = -1
let tc3 = -1
meas tran ts3 when v(sclk)=$&vh rise=1 td=16n
if ts3 > 0
  meas tran tc3 when v(xdut.xamp.ptg)=$&vh rise=1 td=$&ts3
  let tend3 = ts3 + 2.9n
  if tc3 > ts3 & tc3 < tend3
    let dc3 = -9
    meas tran dc3 find vout at=$&tc3
    if dc3 > -9
      let dv_out_at_cut_mv = abs(dc3) * 1e3
      echo "dv_out_at_cut_mv = $&dv_out_at_cut_mv"
    end
  end
end

* ---------------------------------------------------------------------------
* Settled reset current
* ---------------------------------------------------------------------------
let iz = 1
meas tran iz avg i(vvdda) from=33n to=35n
if iz < 1
  let i_reset_na = -iz * 1e9
  echo "i_reset_na = $&i_reset_na"
end
.endc

.end
