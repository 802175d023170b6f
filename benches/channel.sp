* Lunsa channel bench: eleven searches with the sequencer co-simulated
* ============================================================================
* channel.sp  Whole channel, keys at both precharge levels
* ============================================================================
.include ip/tcam_word.sp
.include ip/lunsa.sp
.include benches/channel_stimulus.inc

* ----------------------------------------------------------------------------
* Supplies, ramped from 0 V
* ----------------------------------------------------------------------------
VVDD   vdd   0 pwl(0 0 1n {vdd})
VVDDA  vdda  0 pwl(0 0 1n {vdd})
VLOGIC vlog  0 pwl(0 0 1n {vdd})
* The other words' match lines, held at the robust level: their middle nodes
* then fall while a search line rises, the heavier load. The sl_load stacks
* draw a steady current from it, which no figure counts.
VMLX   mlx   0 0.9

* ----------------------------------------------------------------------------
* Sequencer in Icarus
* ----------------------------------------------------------------------------
VCLK  clk   0 pulse(0 {vdd} 0 20p 20p 480p 1n)
VRST  rst_n 0 pwl(0 0 6.25n 0 6.3n {vdd})
VEN   en    0 pwl(0 0 5.0n 0 5.05n {vdd})

* one threshold: a band between in_low and in_high gives X, and Verilog takes
* both 0 to X and X to 1 as rising edges
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.model seq     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lunsa_seq.vvp"] delay=1p

Aseq_in  [clk rst_n en sdly1 sdly0] [d_clk d_rst_n d_en d_sdly1 d_sdly0] seq_in
Aseq     [d_clk d_rst_n d_en d_sdly1 d_sdly0] [d_pre d_slen d_sclk d_valid d_key_request] seq
Aseq_out [d_pre d_slen d_sclk d_valid d_key_request] [pre_l slen_l sclk_l valid key_request] seq_out

* Chip logic drives the channel's three timing inputs
Xbuf_pre  pre  pre_l  vlog 0 sg13g2_buf_4
Xbuf_slen slen slen_l vlog 0 sg13g2_buf_4
Xbuf_sclk sclk sclk_l vlog 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
Xdut wl
+ d0_0  d1_0  d0_1  d1_1  d0_2  d1_2  d0_3  d1_3
+ d0_4  d1_4  d0_5  d1_5  d0_6  d1_6  d0_7  d1_7
+ d0_8  d1_8  d0_9  d1_9  d0_10 d1_10 d0_11 d1_11
+ d0_12 d1_12 d0_13 d1_13 d0_14 d1_14 d0_15 d1_15
+ key_0  mask_0  key_1  mask_1  key_2  mask_2  key_3  mask_3
+ key_4  mask_4  key_5  mask_5  key_6  mask_6  key_7  mask_7
+ key_8  mask_8  key_9  mask_9  key_10 mask_10 key_11 mask_11
+ key_12 mask_12 key_13 mask_13 key_14 mask_14 key_15 mask_15
+ slen pre sclk vpre ref mlx match matchb vdd vdda 0 lunsa

* Next stage on both flags
Xload_match  match_l  match  vlog 0 sg13g2_inv_1
Xload_matchb matchb_l matchb vlog 0 sg13g2_inv_1

.csparam vdd_c = {vdd}
.tran 5p {t_stop}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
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
.end
