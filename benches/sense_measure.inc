* ===========================================================================
* sense_measure.inc  Decision timing and supply current of mlsa
* ===========================================================================
* Included by benches/sense.sp, and by tests/measure/sense_known.sp with
* waveforms of known timing in place of mlsa. Searches start every 5 ns:
* set-up decision at 1.5 ns, match at 6.5 ns, miss at 11.5 ns, 1 mV at 16.5 ns.
* Each precharge ends 0.5 ns before its decision.
.control
set num_threads=1
save v(vdda) v(sclk) v(pre) v(slen) v(vpre) v(ref) v(match) v(matchb) v(ml) v(xdut.refs)
+ v(xdut.outp) v(xdut.outn) v(xdut.lp) v(xdut.ln) v(xdut.ptg) i(vvdda)
* A 5 ps step moved the delay by 0.3 ps and the kick by 0.04 mV against
* 2 ps, at a third of the CPU time.
tran 5p 35n

let vh = vdd_c / 2
* an edge of a pin starts as it leaves its rail
let vstart_rise = 0.1 * vdd_c
let vstart_fall = 0.9 * vdd_c
let vin = v(ml) - v(xdut.refs)
let vml_settle = v(ml) - v(vpre)
let vrefs_settle = v(xdut.refs) - v(ref)
let vout = v(xdut.outp) - v(xdut.outn)

* ---------------------------------------------------------------------------
* Decisions: the match at 6.5 ns and the miss at 11.5 ns
* ---------------------------------------------------------------------------
* Resolution is the first amplifier output to cross VDDA/2, whichever way the
* latch went, so that the latched-state figures hold for a wrong decision too.
* The flag delay needs both decisions right.
let wrong = 0
let k = 1
while k < 3
  let t_from = 1e-9 + 5e-9 * k
  let ts = -1
  let th = -1
  let te = -1
  let tp = -1
  let tn = -1
  meas tran ts when v(sclk)=$&vh rise=1 td=$&t_from
  meas tran th when v(sclk)=$&vstart_rise rise=1 td=$&t_from
  meas tran te when v(sclk)=$&vstart_fall fall=1 td=$&t_from
  meas tran tp when v(xdut.outp)=$&vh rise=1 td=$&t_from
  meas tran tn when v(xdut.outn)=$&vh rise=1 td=$&t_from
  * only a crossing inside this sense phase counts
  let t_to = t_from + 3.5e-9
  if tp > t_to
    let tp = -1
  end
  if tn > t_to
    let tn = -1
  end
  let tr = tp
  let side = 1
  if tp < 0 | (tn > 0 & tn < tp)
    let tr = tn
    let side = 2
  end
  if side ne k
    let wrong = wrong + 1
  end
  if k = 1
    let ts1 = ts
    let th1 = th
    let te1 = te
    let tr1 = tr
    let side1 = side
    let tf1a = -1
    let tf1b = -1
    meas tran tf1a when v(match)=$&vh rise=1 td=$&t_from
    meas tran tf1b when v(matchb)=$&vh fall=1 td=$&t_from
  else
    let ts2 = ts
    let th2 = th
    let te2 = te
    let tr2 = tr
    let side2 = side
    let tf2a = -1
    let tf2b = -1
    meas tran tf2a when v(match)=$&vh fall=1 td=$&t_from
    meas tran tf2b when v(matchb)=$&vh rise=1 td=$&t_from
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* ---------------------------------------------------------------------------
* Clock to flag
* ---------------------------------------------------------------------------
* The flag counts as valid once both latch outputs have crossed.
if wrong = 0 & ts1 > 0 & tf1a > 0 & tf1b > 0 & ts2 > 0 & tf2a > 0 & tf2b > 0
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
  * the low latch node is on the side whose output went high
  if side1 = 1
    meas tran vq1 find v(xdut.lp) at=$&ia1
  else
    meas tran vq1 find v(xdut.ln) at=$&ia1
  end
  if side2 = 1
    meas tran vq2 find v(xdut.lp) at=$&ia2
  else
    meas tran vq2 find v(xdut.ln) at=$&ia2
  end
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
* Residual current settled: its size 1 ns after resolution, and its change
* from 1 ns to 2 ns after
* ---------------------------------------------------------------------------
* Current returned to VDDA is a node still moving, so the size is judged
* either way. A window that reaches the SCLK pin's fall would read the
* reset. The second window ends 0.1 ns before the fall where a slow decision
* leaves less than 2 ns, since the clock buffer draws from VDDA as soon as
* the pin starts to fall, and the shortest span between the windows is printed;
* a span under 0.5 ns gives no change figure, and its row then fails.
if tr1 > ts1 & ts1 > 0 & tr2 > ts2 & ts2 > 0 & te1 > ts1 & te2 > ts2
  let ja1 = tr1 + 1n
  let jb1 = tr1 + 1.1n
  let la1 = tr1 + 2n
  let ja2 = tr2 + 1n
  let jb2 = tr2 + 1.1n
  let la2 = tr2 + 2n
  if la1 + 0.2n > te1
    let la1 = te1 - 0.2n
  end
  if la2 + 0.2n > te2
    let la2 = te2 - 0.2n
  end
  let lb1 = la1 + 0.1n
  let lb2 = la2 + 0.1n
  let one1 = 1
  let one2 = 1
  let two1 = 1
  let two2 = 1
  if jb1 <= te1 & jb2 <= te2
    meas tran one1 avg i(vvdda) from=$&ja1 to=$&jb1
    meas tran one2 avg i(vvdda) from=$&ja2 to=$&jb2
  end
  if one1 < 1 & one2 < 1
    let i_resid_abs_na = abs(one1) * 1e9
    if abs(one2) * 1e9 > i_resid_abs_na
      let i_resid_abs_na = abs(one2) * 1e9
    end
    echo "i_resid_abs_na = $&i_resid_abs_na"
    let span = la1 - ja1
    if la2 - ja2 < span
      let span = la2 - ja2
    end
    if span >= 0.5n
      meas tran two1 avg i(vvdda) from=$&la1 to=$&lb1
      meas tran two2 avg i(vvdda) from=$&la2 to=$&lb2
    end
    if two1 < 1 & two2 < 1
      let di_resid_na = abs(two1 - one1) * 1e9
      if abs(two2 - one2) * 1e9 > di_resid_na
        let di_resid_na = abs(two2 - one2) * 1e9
      end
      let t_resid_span_ns = span * 1e9
      echo "di_resid_na = $&di_resid_na"
      echo "t_resid_span_ns = $&t_resid_span_ns"
    else
      echo "residual current: less than 0.5 ns between the window 1 ns after resolution and the end of the sense phase"
    end
  else
    echo "residual current: the window 1 ns after resolution passes the end of the sense phase"
  end
end

* ---------------------------------------------------------------------------
* Kickback: ML less REFS, from the SCLK pin's edge to resolution
* ---------------------------------------------------------------------------
* The window opens as the SCLK pin leaves ground, where each input is read
* as held. The PMOS tail's gate follows the pin, so the PMOS stage moves
* the inputs before the amplifier's own clock rises. The input difference
* can dip inside the window and recover by resolution, so the largest
* excursion is printed beside the change.
if th1 > 0 & tr1 > th1 & th2 > 0 & tr2 > th2
  let ka1 = th1
  let ka2 = th2
  let ua1 = -9
  let ub1 = -9
  let ua2 = -9
  let ub2 = -9
  let hi1 = -9
  let lo1 = 9
  let hi2 = -9
  let lo2 = 9
  meas tran ua1 find vin at=$&ka1
  meas tran ub1 find vin at=$&tr1
  meas tran ua2 find vin at=$&ka2
  meas tran ub2 find vin at=$&tr2
  meas tran hi1 max vin from=$&ka1 to=$&tr1
  meas tran lo1 min vin from=$&ka1 to=$&tr1
  meas tran hi2 max vin from=$&ka2 to=$&tr2
  meas tran lo2 min vin from=$&ka2 to=$&tr2
  if ua1 > -9 & ub1 > -9 & ua2 > -9 & ub2 > -9
    let dk1 = abs(ub1 - ua1)
    let dk2 = abs(ub2 - ua2)
    let dv_kick_mv = dk1 * 1e3
    if dk2 > dk1
      let dv_kick_mv = dk2 * 1e3
    end
    echo "dv_kick_mv = $&dv_kick_mv"

    * The change is the least excursion, since max and min see only time
    * points and miss the interpolated ends of the window.
    if hi1 > -9 & lo1 < 9 & hi2 > -9 & lo2 < 9
      let pk1 = dk1
      if hi1 - ua1 > pk1
        let pk1 = hi1 - ua1
      end
      if ua1 - lo1 > pk1
        let pk1 = ua1 - lo1
      end
      let pk2 = dk2
      if hi2 - ua2 > pk2
        let pk2 = hi2 - ua2
      end
      if ua2 - lo2 > pk2
        let pk2 = ua2 - lo2
      end
      let dv_kick_peak_mv = pk1 * 1e3
      if pk2 > pk1
        let dv_kick_peak_mv = pk2 * 1e3
      end
      echo "dv_kick_peak_mv = $&dv_kick_peak_mv"
    end
  end
end

* ---------------------------------------------------------------------------
* Settling: ML less VPRE and REFS less REF as each input is held
* ---------------------------------------------------------------------------
* Both switches are open once PRE has fallen and SLEN has risen, and the
* SCLK pin is the next edge to reach the amplifier, so both inputs are read
* as that pin leaves ground, where the kick window opens. What a switch
* injects as it opens is part of the figure. Every precharge ahead of a
* measured decision counts: the match, the miss and the 1 mV case. The
* set-up precharge starts from the supply ramp and is left out.
let settled = 0
let ml_settle_mv = 0
let refs_settle_mv = 0
let k = 1
while k < 4
  let t_from = 5e-9 * k
  let t_to = t_from + 2e-9
  let tq = -1
  let tl = -1
  let th = -1
  meas tran tq when v(pre)=$&vh fall=1 td=$&t_from
  meas tran tl when v(slen)=$&vh rise=1 td=$&t_from
  meas tran th when v(sclk)=$&vstart_rise rise=1 td=$&t_from
  if tq > t_from & tl > t_from & th > tq & th > tl & th < t_to
    let sm = -9
    let sr = -9
    meas tran sm find vml_settle at=$&th
    meas tran sr find vrefs_settle at=$&th
    if sm > -9 & sr > -9
      let ml_less_vpre_mv = sm * 1e3
      let refs_less_ref_mv = sr * 1e3
      echo "ml_less_vpre_mv_$&k = $&ml_less_vpre_mv"
      echo "refs_less_ref_mv_$&k = $&refs_less_ref_mv"
      if abs(ml_less_vpre_mv) > ml_settle_mv
        let ml_settle_mv = abs(ml_less_vpre_mv)
      end
      if abs(refs_less_ref_mv) > refs_settle_mv
        let refs_settle_mv = abs(refs_less_ref_mv)
      end
      let settled = settled + 1
    end
  end
  let k = k + 1
end
if settled = 3
  echo "ml_settle_mv = $&ml_settle_mv"
  echo "refs_settle_mv = $&refs_settle_mv"
end

* ---------------------------------------------------------------------------
* Output split when the PMOS tail is cut, 1 mV input
* ---------------------------------------------------------------------------
let ts3 = -1
let tc3 = -1
meas tran ts3 when v(sclk)=$&vh rise=1 td=16n
if ts3 > 0
  meas tran tc3 when v(xdut.ptg)=$&vh rise=1 td=$&ts3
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
