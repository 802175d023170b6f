* array block bench
* ===========================================================================
* array.sp  Block bench of the word, drivers and search-line loads
* ===========================================================================
.include ip/tcam_word.sp
.include ip/sl_driver.sp
.include ip/sl_load.sp

* ---------------------------------------------------------------------------
* Supplies, ramped from 0 V
* ---------------------------------------------------------------------------
VVDD  vdd  0  PWL(0 0 1n {vdd})
VVPR  vpre_source  0  PWL(0 0 1n 0.9 13.10n 0.9 13.15n 0.3)
RVPR  vpre_source  vpre  100

* ---------------------------------------------------------------------------
* Word under test
* ---------------------------------------------------------------------------
* Vml is a zero-volt probe of the charge that the word takes from ML.
Xword wl
+ bl0_0 bl0b_0 bl1_0 bl1b_0 bl0_1 bl0b_1 bl1_1 bl1b_1
+ bl0_2 bl0b_2 bl1_2 bl1b_2 bl0_3 bl0b_3 bl1_3 bl1b_3
+ bl0_4 bl0b_4 bl1_4 bl1b_4 bl0_5 bl0b_5 bl1_5 bl1b_5
+ bl0_6 bl0b_6 bl1_6 bl1b_6 bl0_7 bl0b_7 bl1_7 bl1b_7
+ bl0_8 bl0b_8 bl1_8 bl1b_8 bl0_9 bl0b_9 bl1_9 bl1b_9
+ bl0_10 bl0b_10 bl1_10 bl1b_10 bl0_11 bl0b_11 bl1_11 bl1b_11
+ bl0_12 bl0b_12 bl1_12 bl1b_12 bl0_13 bl0b_13 bl1_13 bl1b_13
+ bl0_14 bl0b_14 bl1_14 bl1b_14 bl0_15 bl0b_15 bl1_15 bl1b_15
+ sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3
+ sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11
+ sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15 slb_15
+ ml_word vdd 0 tcam_word
Vml   ml  ml_word  0

* ---------------------------------------------------------------------------
* Search-line drivers and the other 15 words
* ---------------------------------------------------------------------------
XD0   key_0   mask_0   slen sl_0   slb_0   vdd 0 sl_driver
XD1   key_1   mask_1   slen sl_1   slb_1   vdd 0 sl_driver
XD2   key_2   mask_2   slen sl_2   slb_2   vdd 0 sl_driver
XD3   key_3   mask_3   slen sl_3   slb_3   vdd 0 sl_driver
XD4   key_4   mask_4   slen sl_4   slb_4   vdd 0 sl_driver
XD5   key_5   mask_5   slen sl_5   slb_5   vdd 0 sl_driver
XD6   key_6   mask_6   slen sl_6   slb_6   vdd 0 sl_driver
XD7   key_7   mask_7   slen sl_7   slb_7   vdd 0 sl_driver
XD8   key_8   mask_8   slen sl_8   slb_8   vdd 0 sl_driver
XD9   key_9   mask_9   slen sl_9   slb_9   vdd 0 sl_driver
XD10  key_10  mask_10  slen sl_10  slb_10  vdd 0 sl_driver
XD11  key_11  mask_11  slen sl_11  slb_11  vdd 0 sl_driver
XD12  key_12  mask_12  slen sl_12  slb_12  vdd 0 sl_driver
XD13  key_13  mask_13  slen sl_13  slb_13  vdd 0 sl_driver
XD14  key_14  mask_14  slen sl_14  slb_14  vdd 0 sl_driver
XD15  key_15  mask_15  slen sl_15  slb_15  vdd 0 sl_driver

XL0   sl_0   slb_0   mlx vdd 0 sl_load
XL1   sl_1   slb_1   mlx vdd 0 sl_load
XL2   sl_2   slb_2   mlx vdd 0 sl_load
XL3   sl_3   slb_3   mlx vdd 0 sl_load
XL4   sl_4   slb_4   mlx vdd 0 sl_load
XL5   sl_5   slb_5   mlx vdd 0 sl_load
XL6   sl_6   slb_6   mlx vdd 0 sl_load
XL7   sl_7   slb_7   mlx vdd 0 sl_load
XL8   sl_8   slb_8   mlx vdd 0 sl_load
XL9   sl_9   slb_9   mlx vdd 0 sl_load
XL10  sl_10  slb_10  mlx vdd 0 sl_load
XL11  sl_11  slb_11  mlx vdd 0 sl_load
XL12  sl_12  slb_12  mlx vdd 0 sl_load
XL13  sl_13  slb_13  mlx vdd 0 sl_load
XL14  sl_14  slb_14  mlx vdd 0 sl_load
XL15  sl_15  slb_15  mlx vdd 0 sl_load

* The other words' match lines sit at the higher precharge level, so that
* every stack in sl_load swings its middle node against the rising search
* line. That is the heavier load, and it draws a large current that only
* this source carries.
Vmlx  mlx  0  PWL(0 0 1n 0.9)

* ---------------------------------------------------------------------------
* Match-line load and bench precharge switch
* ---------------------------------------------------------------------------
* Amplifier inputs and switch. With the array and the bench switch below,
* ML carries about 42 fF, a little over the 40 fF budget.
XCML  ml  0  cparasitic  c=12f

XPRN  ml  pre   vpre  0    sg13_lv_nmos  w=1.0u  l=0.13u
XPRP  ml  preb  vpre  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
VPC   pre_source   0  PWL(0 0
+ 5.50n 0 5.55n {vdd} 6.00n {vdd} 6.05n 0
+ 9.50n 0 9.55n {vdd} 10.00n {vdd} 10.05n 0
+ 13.50n 0 13.55n {vdd} 14.00n {vdd} 14.05n 0
+ 17.50n 0 17.55n {vdd} 18.00n {vdd} 18.05n 0)
VPCB  preb_source  0  PWL(0 0 1n {vdd}
+ 5.50n {vdd} 5.55n 0 6.00n 0 6.05n {vdd}
+ 9.50n {vdd} 9.55n 0 10.00n 0 10.05n {vdd}
+ 13.50n {vdd} 13.55n 0 14.00n 0 14.05n {vdd}
+ 17.50n {vdd} 17.55n 0 18.00n 0 18.05n {vdd})
RPRE  pre_source   pre   1k
RPREB preb_source  preb  1k

* ---------------------------------------------------------------------------
* Search enable, through a kit buffer
* ---------------------------------------------------------------------------
VSLEN slen_source  0  PWL(0 0
+ 6.05n 0 6.10n {vdd} 8.50n {vdd} 8.55n 0
+ 10.05n 0 10.10n {vdd} 12.50n {vdd} 12.55n 0
+ 14.05n 0 14.10n {vdd} 16.50n {vdd} 16.55n 0
+ 18.05n 0 18.10n {vdd} 20.50n {vdd} 20.55n 0)
RSLEN slen_source  slen_in  1k
XBSLEN slen  slen_in  vdd  0  sg13g2_buf_4

* ---------------------------------------------------------------------------
* Keys
* ---------------------------------------------------------------------------
* The key equals the stored word except trit 15, which misses in the first
* search at each precharge level.
VKEY  key_source  0  PWL(0 0 9.20n 0 9.25n {vdd} 13.20n {vdd} 13.25n 0 17.20n 0 17.25n {vdd})
RK0   key_0   0    1k
RK1   key_1   vdd  1k
RK2   key_2   0    1k
RK3   key_3   vdd  1k
RK4   key_4   0    1k
RK5   key_5   vdd  1k
RK6   key_6   0    1k
RK7   key_7   vdd  1k
RK8   key_8   0    1k
RK9   key_9   vdd  1k
RK10  key_10  0    1k
RK11  key_11  vdd  1k
RK12  key_12  0    1k
RK13  key_13  vdd  1k
RK14  key_14  0    1k
RK15  key_15  key_source 1k

RM0   mask_0   0 1k
RM1   mask_1   0 1k
RM2   mask_2   0 1k
RM3   mask_3   0 1k
RM4   mask_4   0 1k
RM5   mask_5   0 1k
RM6   mask_6   0 1k
RM7   mask_7   0 1k
RM8   mask_8   0 1k
RM9   mask_9   0 1k
RM10  mask_10  0 1k
RM11  mask_11  0 1k
RM12  mask_12  0 1k
RM13  mask_13  0 1k
RM14  mask_14  0 1k
RM15  mask_15  0 1k

* ---------------------------------------------------------------------------
* Write, complement first and then the stored word
* ---------------------------------------------------------------------------
* Stored trit i is i mod 2, so even cells hold 0 (D0=1, D1=0) and odd cells 1.
VWL   wl_source  0  PWL(0 0 1.50n 0 1.55n {vdd} 2.50n {vdd} 2.55n 0 3.50n 0 3.55n {vdd} 4.50n {vdd} 4.55n 0)
RWL   wl_source  wl  1k
VBLP  bp  0  PWL(0 0 2.90n 0 2.95n {vdd})
VBLN  bn  0  PWL(0 0 1n {vdd} 2.90n {vdd} 2.95n 0)
RB00   bl0_0   bp 1k
RBB00   bl0b_0   bn 1k
RB10   bl1_0   bn 1k
RBB10   bl1b_0   bp 1k
RB01   bl0_1   bn 1k
RBB01   bl0b_1   bp 1k
RB11   bl1_1   bp 1k
RBB11   bl1b_1   bn 1k
RB02   bl0_2   bp 1k
RBB02   bl0b_2   bn 1k
RB12   bl1_2   bn 1k
RBB12   bl1b_2   bp 1k
RB03   bl0_3   bn 1k
RBB03   bl0b_3   bp 1k
RB13   bl1_3   bp 1k
RBB13   bl1b_3   bn 1k
RB04   bl0_4   bp 1k
RBB04   bl0b_4   bn 1k
RB14   bl1_4   bn 1k
RBB14   bl1b_4   bp 1k
RB05   bl0_5   bn 1k
RBB05   bl0b_5   bp 1k
RB15   bl1_5   bp 1k
RBB15   bl1b_5   bn 1k
RB06   bl0_6   bp 1k
RBB06   bl0b_6   bn 1k
RB16   bl1_6   bn 1k
RBB16   bl1b_6   bp 1k
RB07   bl0_7   bn 1k
RBB07   bl0b_7   bp 1k
RB17   bl1_7   bp 1k
RBB17   bl1b_7   bn 1k
RB08   bl0_8   bp 1k
RBB08   bl0b_8   bn 1k
RB18   bl1_8   bn 1k
RBB18   bl1b_8   bp 1k
RB09   bl0_9   bn 1k
RBB09   bl0b_9   bp 1k
RB19   bl1_9   bp 1k
RBB19   bl1b_9   bn 1k
RB010  bl0_10  bp 1k
RBB010  bl0b_10  bn 1k
RB110  bl1_10  bn 1k
RBB110  bl1b_10  bp 1k
RB011  bl0_11  bn 1k
RBB011  bl0b_11  bp 1k
RB111  bl1_11  bp 1k
RBB111  bl1b_11  bn 1k
RB012  bl0_12  bp 1k
RBB012  bl0b_12  bn 1k
RB112  bl1_12  bn 1k
RBB112  bl1b_12  bp 1k
RB013  bl0_13  bn 1k
RBB013  bl0b_13  bp 1k
RB113  bl1_13  bp 1k
RBB113  bl1b_13  bn 1k
RB014  bl0_14  bp 1k
RBB014  bl0b_14  bn 1k
RB114  bl1_14  bn 1k
RBB114  bl1b_14  bp 1k
RB015  bl0_15  bn 1k
RBB015  bl0b_15  bp 1k
RB115  bl1_15  bp 1k
RBB115  bl1b_15  bn 1k

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Every measure is sent to /dev/null, so that only the figures below are
* printed under a name.
.control
set num_threads=1
save v(vdd) v(slen) v(ml) i(vml) v(sl_1) v(slb_0)
+ v(xword.x0.d0) v(xword.x0.d1) v(xword.x1.d0) v(xword.x1.d1)
+ v(xword.x2.d0) v(xword.x2.d1) v(xword.x3.d0) v(xword.x3.d1)
+ v(xword.x4.d0) v(xword.x4.d1) v(xword.x5.d0) v(xword.x5.d1)
+ v(xword.x6.d0) v(xword.x6.d1) v(xword.x7.d0) v(xword.x7.d1)
+ v(xword.x8.d0) v(xword.x8.d1) v(xword.x9.d0) v(xword.x9.d1)
+ v(xword.x10.d0) v(xword.x10.d1) v(xword.x11.d0) v(xword.x11.d1)
+ v(xword.x12.d0) v(xword.x12.d1) v(xword.x13.d0) v(xword.x13.d1)
+ v(xword.x14.d0) v(xword.x14.d1) v(xword.x15.d0) v(xword.x15.d1)
tran 5p 21n

* thresholds
meas tran supply find v(vdd) at=4.9n > /dev/null
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let failed = 0

* SLEN 50 % of each search
let slen1 = -1
let slen2 = -1
let slen3 = -1
let slen4 = -1
meas tran slen1 when v(slen)=$&half rise=1 td=5n > /dev/null
meas tran slen2 when v(slen)=$&half rise=1 td=9n > /dev/null
meas tran slen3 when v(slen)=$&half rise=1 td=13n > /dev/null
meas tran slen4 when v(slen)=$&half rise=1 td=17n > /dev/null
if slen1 < 0 | slen2 < 0 | slen3 < 0 | slen4 < 0
  let failed = 1
end

* far-cell miss, ML to VPRE/2 - 50 mV
let miss09 = -1
let miss03 = -1
meas tran miss09 when v(ml)=0.40 fall=1 td=$&slen1 > /dev/null
meas tran miss03 when v(ml)=0.10 fall=1 td=$&slen3 > /dev/null
if miss09 < 0 | miss03 < 0
  let failed = 1
end

* all-match droop over 2.0 ns
let end2 = slen2 + 2n
let end4 = slen4 + 2n
meas tran ml_start09 find v(ml) at=$&slen2 > /dev/null
meas tran ml_end09 find v(ml) at=$&end2 > /dev/null
meas tran ml_start03 find v(ml) at=$&slen4 > /dev/null
meas tran ml_end03 find v(ml) at=$&end4 > /dev/null

* search-line rise, both polarities
let rise_sl = -1
let rise_slb = -1
meas tran rise_sl trig v(sl_1) val=$&low rise=1 td=10n targ v(sl_1) val=$&high rise=1 td=10n > /dev/null
meas tran rise_slb trig v(slb_0) val=$&low rise=1 td=10n targ v(slb_0) val=$&high rise=1 td=10n > /dev/null
if rise_sl < 0 | rise_slb < 0
  let failed = 1
end

* search-line fall, SLEN 50 % to 10 %, before the next precharge
let slen_fall = -1
let fall_sl = -1
let fall_slb = -1
meas tran slen_fall when v(slen)=$&half fall=1 td=12n > /dev/null
meas tran fall_sl when v(sl_1)=$&low fall=1 td=12n > /dev/null
meas tran fall_slb when v(slb_0)=$&low fall=1 td=12n > /dev/null
if slen_fall < 0 | fall_sl < 0 | fall_slb < 0
  let failed = 1
end

* ML capacitance from the precharge charge, ML starting discharged
meas tran q09 integ i(vml) from=9.45n to=10.0n > /dev/null
meas tran v09_start find v(ml) at=9.45n > /dev/null
meas tran v09_end find v(ml) at=10.0n > /dev/null
meas tran q03 integ i(vml) from=17.45n to=18.0n > /dev/null
meas tran v03_start find v(ml) at=17.45n > /dev/null
meas tran v03_end find v(ml) at=18.0n > /dev/null

* stored word after each write and after the searches
let write_errors = 0
foreach t 2.9n 4.9n 20.9n
  foreach i 0 2 4 6 8 10 12 14 1 3 5 7 9 11 13 15
    meas tran bit0 find v(xword.x{$i}.d0) at=$t > /dev/null
    meas tran bit1 find v(xword.x{$i}.d1) at=$t > /dev/null
    let wanted = 1
    if $i = 1 | $i = 3 | $i = 5 | $i = 7 | $i = 9 | $i = 11 | $i = 13 | $i = 15
      let wanted = 0
    end
    if $t = 2.9n
      let wanted = 1 - wanted
    end
    if wanted = 1
      if bit0 < high | bit1 > low
        let write_errors = write_errors + 1
      end
    else
      if bit0 > low | bit1 < high
        let write_errors = write_errors + 1
      end
    end
  end
end

if failed = 0
  let t_far_miss_09_ps = (miss09 - slen1)*1e12
  let t_far_miss_03_ps = (miss03 - slen3)*1e12
  let droop_09_mv = (ml_start09 - ml_end09)*1e3
  let droop_03_mv = (ml_start03 - ml_end03)*1e3
  let sl_edge_ps = rise_sl*1e12
  if rise_slb > rise_sl
    let sl_edge_ps = rise_slb*1e12
  end
  let sl_fall_ps = (fall_sl - slen_fall)*1e12
  if fall_slb > fall_sl
    let sl_fall_ps = (fall_slb - slen_fall)*1e12
  end
  let c_ml_ff = q09/(v09_end - v09_start)*1e15
  let c03 = q03/(v03_end - v03_start)*1e15
  if c03 > c_ml_ff
    let c_ml_ff = c03
  end
  echo "t_far_miss_09_ps = $&t_far_miss_09_ps"
  echo "t_far_miss_03_ps = $&t_far_miss_03_ps"
  echo "droop_09_mv = $&droop_09_mv"
  echo "droop_03_mv = $&droop_03_mv"
  echo "sl_edge_ps = $&sl_edge_ps"
  echo "sl_fall_ps = $&sl_fall_ps"
  echo "c_ml_ff = $&c_ml_ff"
  echo "write_errors = $&write_errors"
else
  echo "array bench: a measure failed, no figures printed"
end
.endc

.end
