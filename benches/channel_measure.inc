* ===========================================================================
* channel_measure.inc  Flags, timing, kick, settling and current of the channel
* ===========================================================================
* Included by benches/channel.sp, and by tests/measure/channel_known.sp with
* waveforms of known answers. The schedule (n_search, t_first, t_search,
* key_lead, early_lead, miss_from, miss_to), the expected flags (expect_bits,
* bit k for search k + 1) and the early launches (early_bits) come as
* .csparam lines.
.control
set num_threads=1
save v(pre) v(slen) v(sclk) v(match) v(valid) v(key_request) v(vpre) v(ref)
+ v(xdut.ml) v(xdut.xsense.refs) v(xdut.xsense.clk) v(xdut.xsense.outp) v(xdut.xsense.outn)
+ i(vvdd) i(vvdda) i(vvpre) i(vref) i(vlogic)
+ v(xdut.sl_0)  v(xdut.slb_0)  v(xdut.sl_1)  v(xdut.slb_1)  v(xdut.sl_2)  v(xdut.slb_2)
+ v(xdut.sl_3)  v(xdut.slb_3)  v(xdut.sl_4)  v(xdut.slb_4)  v(xdut.sl_5)  v(xdut.slb_5)
+ v(xdut.sl_6)  v(xdut.slb_6)  v(xdut.sl_7)  v(xdut.slb_7)  v(xdut.sl_8)  v(xdut.slb_8)
+ v(xdut.sl_9)  v(xdut.slb_9)  v(xdut.sl_10) v(xdut.slb_10) v(xdut.sl_11) v(xdut.slb_11)
+ v(xdut.sl_12) v(xdut.slb_12) v(xdut.sl_13) v(xdut.slb_13) v(xdut.sl_14) v(xdut.slb_14)
+ v(xdut.sl_15) v(xdut.slb_15)
run

let half = vdd_c / 2
let high = 0.8 * vdd_c
let low  = 0.2 * vdd_c
* a pin's edge starts as it leaves ground, a search line's as it leaves by 5 %
let start = 0.1 * vdd_c
let sl_start = 0.05 * vdd_c
let errors = 0
let late = 0
let unresolved = 0
let unsettled = 0
let kick_worst = 0
let ml_worst = 0
let refs_worst = 0
let k = 0
while k < n_search
  let number = k + 1
  let expected = floor(expect_bits / 2^k) - 2 * floor(expect_bits / 2^(k + 1))
  let early = floor(early_bits / 2^k) - 2 * floor(early_bits / 2^(k + 1))
  let t_start = t_first + k * t_search

  * Each input is read as it is held, before the next edge reaches it.
  * REFS is read as the SCLK pin leaves ground, where the kick window
  * opens. ML is read as the first search line leaves ground (5 % of VDD),
  * since the lines couple into ML from there on. Its switch's PMOS gate
  * crosses VDD/2 about 40 ps before that on the schematic at tt, and at
  * the same instant on the extracted core, so there the PMOS device is
  * still turning off at the 0.9 V level. With no search line moving (all
  * X) the SCLK pin's edge is the next one, and ML is read there.
  let t_pre = -1
  let t_slen = -1
  let t_hold = -1
  meas tran t_pre when v(pre)=$&half fall=1 td=$&t_start
  meas tran t_slen when v(slen)=$&half rise=1 td=$&t_start
  meas tran t_hold when v(sclk)=$&start rise=1 td=$&t_start
  let held = 0
  if t_pre > t_start & t_slen > t_start & t_hold > t_pre & t_hold > t_slen
    let held = 1
  end
  if held = 0
    let unsettled = unsettled + 1
    echo "search $&number: no end of precharge and sampling ahead of the sense clock"
  else
    let t_ml = t_hold
    let line = 0
    while line < 16
      let t_line = -1
      meas tran t_line when v(xdut.sl_$&line)=$&sl_start rise=1 td=$&t_pre
      if t_line > t_pre & t_line < t_ml
        let t_ml = t_line
      end
      let t_line = -1
      meas tran t_line when v(xdut.slb_$&line)=$&sl_start rise=1 td=$&t_pre
      if t_line > t_pre & t_line < t_ml
        let t_ml = t_line
      end
      let line = line + 1
    end
    let ml_end = -9
    let vpre_end = -9
    let refs_end = -9
    let ref_end = -9
    meas tran ml_end find v(xdut.ml) at=$&t_ml
    meas tran vpre_end find v(vpre) at=$&t_ml
    meas tran refs_end find v(xdut.xsense.refs) at=$&t_hold
    meas tran ref_end find v(ref) at=$&t_hold
    if ml_end > -9 & vpre_end > -9 & refs_end > -9 & ref_end > -9
      let ml_settle = (ml_end - vpre_end) * 1e3
      let refs_settle = (refs_end - ref_end) * 1e3
      let t_ml_ps = (t_ml - t_pre) * 1e12
      echo "ml_less_vpre_mv_$&number = $&ml_settle"
      echo "refs_less_ref_mv_$&number = $&refs_settle"
      echo "t_ml_read_ps_$&number = $&t_ml_ps"
      if abs(ml_settle) gt ml_worst
        let ml_worst = abs(ml_settle)
      end
      if abs(refs_settle) gt refs_worst
        let refs_worst = abs(refs_settle)
      end
    else
      let unsettled = unsettled + 1
      echo "search $&number: settling not read"
    end
  end

  * The flag is read where valid rises at the start of the next search,
  * which is where valid promises it.
  let t_next = t_start + t_search
  let t_valid_from = t_next - 0.25e-9
  let t_valid_to = t_next + 0.5e-9
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=1 td=$&t_valid_from
  let flag_read = -1
  if t_valid > t_valid_from & t_valid < t_valid_to
    meas tran flag_read find v(match) at=$&t_valid
  else
    echo "search $&number: valid does not rise at the start of the next search"
  end
  let got = -1
  if flag_read > high
    let got = 1
  end
  * -1 is the sentinel of a failed measure
  if flag_read < low
    if flag_read > -0.5
      let got = 0
    end
  end
  echo "search $&number: flag $&got, expected $&expected (MATCH at $&flag_read V)"
  if got ne expected
    let errors = errors + 1
  end

  * ML less REFS from the SCLK pin's edge, where both inputs are held, to
  * the first output crossing, which is where the decision is taken. The
  * PMOS tail's gate follows the pin, so the PMOS stage moves the inputs
  * before the amplifier's own clock rises.
  let t_sclk = -1
  meas tran t_sclk when v(sclk)=$&half rise=1 td=$&t_start
  let t_clk = -1
  if t_sclk < 0
    let errors = errors + 1
    echo "search $&number: no sclk edge"
  else
    meas tran t_clk when v(xdut.xsense.clk)=$&half rise=1 td=$&t_sclk
  end
  let t_resolved = -1
  if t_clk > 0
    * one output never rises, so each crossing is looked for only where
    * that output's peak in the sense phase shows one
    let t_clk_fall = -1
    meas tran t_clk_fall when v(xdut.xsense.clk)=$&half fall=1 td=$&t_clk
    let outp_peak = -1
    let outn_peak = -1
    if t_clk_fall gt t_clk
      meas tran outp_peak max v(xdut.xsense.outp) from=$&t_clk to=$&t_clk_fall
      meas tran outn_peak max v(xdut.xsense.outn) from=$&t_clk to=$&t_clk_fall
      if outp_peak gt half
        let t_outp = -1
        meas tran t_outp when v(xdut.xsense.outp)=$&half rise=1 td=$&t_clk
        let t_resolved = t_outp
      end
      if outn_peak gt half
        let t_outn = -1
        meas tran t_outn when v(xdut.xsense.outn)=$&half rise=1 td=$&t_clk
        if t_resolved < 0
          let t_resolved = t_outn
        end
        if t_outn < t_resolved
          let t_resolved = t_outn
        end
      end
    end
  end
  if t_resolved < 0 | t_hold < 0 | t_resolved < t_hold
    let unresolved = unresolved + 1
    echo "search $&number: no sense clock edge or no resolution in its sense phase"
  else
    let ml_before = -9
    let refs_before = -9
    let ml_resolved = -9
    let refs_resolved = -9
    meas tran ml_before find v(xdut.ml) at=$&t_hold
    meas tran refs_before find v(xdut.xsense.refs) at=$&t_hold
    meas tran ml_resolved find v(xdut.ml) at=$&t_resolved
    meas tran refs_resolved find v(xdut.xsense.refs) at=$&t_resolved
    if ml_before > -9 & refs_before > -9 & ml_resolved > -9 & refs_resolved > -9
      let before_mv = (ml_before - refs_before) * 1e3
      let resolved_mv = (ml_resolved - refs_resolved) * 1e3
      let kick_mv = resolved_mv - before_mv
      echo "ml_less_refs_mv_before_$&number = $&before_mv"
      echo "ml_less_refs_mv_resolved_$&number = $&resolved_mv"
      echo "dv_kick_mv_$&number = $&kick_mv"
      if abs(kick_mv) gt kick_worst
        let kick_worst = abs(kick_mv)
      end
    else
      let unresolved = unresolved + 1
      echo "search $&number: kick not read"
    end
  end

  * inputs of this search must change while key_request is high
  if k > 0
    let t_key = t_start - key_lead + 25e-12
    if early > 0
      let t_key = t_start - early_lead + 25e-12
    end
    let request = -1
    meas tran request find v(key_request) at=$&t_key
    if request < half
      let late = late + 1
      echo "search $&number: KEY and MASK change while key_request is low"
    end
  end
  let k = k + 1
end
echo "flag_errors = $&errors"
echo "key_timing_errors = $&late"
if unresolved > 0
  echo "kickback: $&unresolved decisions not measured"
else
  echo "dv_kick_mv = $&kick_worst"
end
if unsettled > 0
  echo "precharge settling: $&unsettled searches not measured"
else
  echo "ml_settle_mv = $&ml_worst"
  echo "refs_settle_mv = $&refs_worst"
end

* Search current, the last two all-miss searches
let vdda_avg = 1
let vpre_avg = 1
let ref_avg = 1
let vdd_avg = 1
let logic_avg = 1
meas tran vdda_avg  avg i(vvdda)  from=$&miss_from to=$&miss_to
meas tran vpre_avg  avg i(vvpre)  from=$&miss_from to=$&miss_to
meas tran ref_avg   avg i(vref)   from=$&miss_from to=$&miss_to
meas tran vdd_avg   avg i(vvdd)   from=$&miss_from to=$&miss_to
meas tran logic_avg avg i(vlogic) from=$&miss_from to=$&miss_to
let i_vdda_ua  = -vdda_avg * 1e6
let i_vpre_ua  = -vpre_avg * 1e6
let i_ref_ua   = -ref_avg * 1e6
let i_vdd_ua   = -vdd_avg * 1e6
let i_logic_ua = -logic_avg * 1e6
let i_search   = i_vdda_ua + i_vpre_ua + i_ref_ua
* an average that failed keeps its sentinel of +1 A
let failed = (vdda_avg gt 0.5) + (vpre_avg gt 0.5) + (ref_avg gt 0.5) + (vdd_avg gt 0.5) + (logic_avg gt 0.5)
if failed > 0
  echo "search current: $&failed averages failed"
else
  echo "i_vdda_ua = $&i_vdda_ua"
  echo "i_vpre_ua = $&i_vpre_ua"
  echo "i_ref_ua = $&i_ref_ua"
  echo "i_vdd_ua = $&i_vdd_ua"
  echo "i_logic_ua = $&i_logic_ua"
  echo "i_search_ua = $&i_search"
end
.endc
