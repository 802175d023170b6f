* ===========================================================================
* channel_measure.inc  Flags, key timing and search current of the channel
* ===========================================================================
* Included by benches/channel.sp, and by tests/measure/channel_known.sp with
* waveforms of known flags and currents. The schedule (n_search, t_first,
* t_search, key_lead, miss_from, miss_to) and the expected flags
* (expect_bits, bit k for search k + 1) come as .csparam lines.
.control
set num_threads=1
save v(pre) v(slen) v(sclk) v(match) v(xdut.ml) v(xdut.xsense.refs) v(key_request) i(vvdd) i(vvdda) i(vvpre) i(vref) i(vlogic)
run

let half = vdd_c / 2
let high = 0.8 * vdd_c
let low  = 0.2 * vdd_c
let errors = 0
let late = 0
let k = 0
while k < n_search
  let number = k + 1
  let expected = floor(expect_bits / 2^k) - 2 * floor(expect_bits / 2^(k + 1))
  let t_start = t_first + k * t_search

  * flag, read in the next search's precharge phase, before its decision
  let t_read = t_start + t_search + 0.5e-9
  let flag_read = -1
  meas tran flag_read find v(match) at=$&t_read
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

  * ML less the sampled REF at the decision
  let t_sclk = -1
  meas tran t_sclk when v(sclk)=$&half rise=$&number
  if t_sclk < 0
    let errors = errors + 1
    echo "search $&number: no sclk edge"
  end
  let t_before = t_sclk - 10e-12
  let t_after  = t_sclk + 100e-12
  meas tran ml_before find v(xdut.ml) at=$&t_before
  meas tran refs_before find v(xdut.xsense.refs) at=$&t_before
  meas tran ml_after find v(xdut.ml) at=$&t_after
  meas tran refs_after find v(xdut.xsense.refs) at=$&t_after
  let before_mv = (ml_before - refs_before) * 1e3
  let after_mv  = (ml_after - refs_after) * 1e3
  if t_sclk >= 0
    echo "ml_less_refs_mv_before_$&number = $&before_mv"
    echo "ml_less_refs_mv_after_$&number = $&after_mv"
  end

  * inputs of this search must change while key_request is high
  if k > 0
    let t_key = t_start - key_lead + 25e-12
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
