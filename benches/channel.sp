* Lunsa channel bench: thirteen searches with the sequencer co-simulated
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

* The maximum step would default to the 5 ps print step. At 20 ps the run
* takes a quarter less CPU time, and no figure of a row moved by more than
* 0.2 mV or 0.06 uA at tt. KLU saves a little more and leaves every figure
* unchanged. This deck has no .noise, which KLU would break.
.option klu
.tran 5p {t_stop} 0 20p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.include benches/channel_measure.inc

.end
