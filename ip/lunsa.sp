* lunsa.sp
* ============================================================================
* lunsa.sp  Match-line sensing channel, one 16-trit word
* ============================================================================
.subckt lunsa WL
+ D0_0  D1_0  D0_1  D1_1  D0_2  D1_2  D0_3  D1_3
+ D0_4  D1_4  D0_5  D1_5  D0_6  D1_6  D0_7  D1_7
+ D0_8  D1_8  D0_9  D1_9  D0_10 D1_10 D0_11 D1_11
+ D0_12 D1_12 D0_13 D1_13 D0_14 D1_14 D0_15 D1_15
+ KEY_0  MASK_0  KEY_1  MASK_1  KEY_2  MASK_2  KEY_3  MASK_3
+ KEY_4  MASK_4  KEY_5  MASK_5  KEY_6  MASK_6  KEY_7  MASK_7
+ KEY_8  MASK_8  KEY_9  MASK_9  KEY_10 MASK_10 KEY_11 MASK_11
+ KEY_12 MASK_12 KEY_13 MASK_13 KEY_14 MASK_14 KEY_15 MASK_15
+ SLEN PRE SCLK VPRE REF MLX MATCH MATCHB VDD VDDA VSS

* ----------------------------------------------------------------------------
* Write drivers
* ----------------------------------------------------------------------------
* The bit lines stay inside: ngspice 45 puts a .param of the same name in place
* of a node (VDD, VPRE) in every subcircuit called from one with more than 100
* ports, and the bench sets vdd and vpre.
Xwr0_0  D0_0  BL0_0  BL0B_0  VDD VSS bl_driver
Xwr1_0  D1_0  BL1_0  BL1B_0  VDD VSS bl_driver
Xwr0_1  D0_1  BL0_1  BL0B_1  VDD VSS bl_driver
Xwr1_1  D1_1  BL1_1  BL1B_1  VDD VSS bl_driver
Xwr0_2  D0_2  BL0_2  BL0B_2  VDD VSS bl_driver
Xwr1_2  D1_2  BL1_2  BL1B_2  VDD VSS bl_driver
Xwr0_3  D0_3  BL0_3  BL0B_3  VDD VSS bl_driver
Xwr1_3  D1_3  BL1_3  BL1B_3  VDD VSS bl_driver
Xwr0_4  D0_4  BL0_4  BL0B_4  VDD VSS bl_driver
Xwr1_4  D1_4  BL1_4  BL1B_4  VDD VSS bl_driver
Xwr0_5  D0_5  BL0_5  BL0B_5  VDD VSS bl_driver
Xwr1_5  D1_5  BL1_5  BL1B_5  VDD VSS bl_driver
Xwr0_6  D0_6  BL0_6  BL0B_6  VDD VSS bl_driver
Xwr1_6  D1_6  BL1_6  BL1B_6  VDD VSS bl_driver
Xwr0_7  D0_7  BL0_7  BL0B_7  VDD VSS bl_driver
Xwr1_7  D1_7  BL1_7  BL1B_7  VDD VSS bl_driver
Xwr0_8  D0_8  BL0_8  BL0B_8  VDD VSS bl_driver
Xwr1_8  D1_8  BL1_8  BL1B_8  VDD VSS bl_driver
Xwr0_9  D0_9  BL0_9  BL0B_9  VDD VSS bl_driver
Xwr1_9  D1_9  BL1_9  BL1B_9  VDD VSS bl_driver
Xwr0_10 D0_10 BL0_10 BL0B_10 VDD VSS bl_driver
Xwr1_10 D1_10 BL1_10 BL1B_10 VDD VSS bl_driver
Xwr0_11 D0_11 BL0_11 BL0B_11 VDD VSS bl_driver
Xwr1_11 D1_11 BL1_11 BL1B_11 VDD VSS bl_driver
Xwr0_12 D0_12 BL0_12 BL0B_12 VDD VSS bl_driver
Xwr1_12 D1_12 BL1_12 BL1B_12 VDD VSS bl_driver
Xwr0_13 D0_13 BL0_13 BL0B_13 VDD VSS bl_driver
Xwr1_13 D1_13 BL1_13 BL1B_13 VDD VSS bl_driver
Xwr0_14 D0_14 BL0_14 BL0B_14 VDD VSS bl_driver
Xwr1_14 D1_14 BL1_14 BL1B_14 VDD VSS bl_driver
Xwr0_15 D0_15 BL0_15 BL0B_15 VDD VSS bl_driver
Xwr1_15 D1_15 BL1_15 BL1B_15 VDD VSS bl_driver

* ----------------------------------------------------------------------------
* Word
* ----------------------------------------------------------------------------
Xword WL
+ BL0_0  BL0B_0  BL1_0  BL1B_0   BL0_1  BL0B_1  BL1_1  BL1B_1
+ BL0_2  BL0B_2  BL1_2  BL1B_2   BL0_3  BL0B_3  BL1_3  BL1B_3
+ BL0_4  BL0B_4  BL1_4  BL1B_4   BL0_5  BL0B_5  BL1_5  BL1B_5
+ BL0_6  BL0B_6  BL1_6  BL1B_6   BL0_7  BL0B_7  BL1_7  BL1B_7
+ BL0_8  BL0B_8  BL1_8  BL1B_8   BL0_9  BL0B_9  BL1_9  BL1B_9
+ BL0_10 BL0B_10 BL1_10 BL1B_10  BL0_11 BL0B_11 BL1_11 BL1B_11
+ BL0_12 BL0B_12 BL1_12 BL1B_12  BL0_13 BL0B_13 BL1_13 BL1B_13
+ BL0_14 BL0B_14 BL1_14 BL1B_14  BL0_15 BL0B_15 BL1_15 BL1B_15
+ SL_0  SLB_0  SL_1  SLB_1  SL_2  SLB_2  SL_3  SLB_3
+ SL_4  SLB_4  SL_5  SLB_5  SL_6  SLB_6  SL_7  SLB_7
+ SL_8  SLB_8  SL_9  SLB_9  SL_10 SLB_10 SL_11 SLB_11
+ SL_12 SLB_12 SL_13 SLB_13 SL_14 SLB_14 SL_15 SLB_15
+ ML VDD VSS tcam_word

* ----------------------------------------------------------------------------
* Search-line drivers
* ----------------------------------------------------------------------------
Xdrv0  KEY_0  MASK_0  SLEN SL_0  SLB_0  VDD VSS sl_driver
Xdrv1  KEY_1  MASK_1  SLEN SL_1  SLB_1  VDD VSS sl_driver
Xdrv2  KEY_2  MASK_2  SLEN SL_2  SLB_2  VDD VSS sl_driver
Xdrv3  KEY_3  MASK_3  SLEN SL_3  SLB_3  VDD VSS sl_driver
Xdrv4  KEY_4  MASK_4  SLEN SL_4  SLB_4  VDD VSS sl_driver
Xdrv5  KEY_5  MASK_5  SLEN SL_5  SLB_5  VDD VSS sl_driver
Xdrv6  KEY_6  MASK_6  SLEN SL_6  SLB_6  VDD VSS sl_driver
Xdrv7  KEY_7  MASK_7  SLEN SL_7  SLB_7  VDD VSS sl_driver
Xdrv8  KEY_8  MASK_8  SLEN SL_8  SLB_8  VDD VSS sl_driver
Xdrv9  KEY_9  MASK_9  SLEN SL_9  SLB_9  VDD VSS sl_driver
Xdrv10 KEY_10 MASK_10 SLEN SL_10 SLB_10 VDD VSS sl_driver
Xdrv11 KEY_11 MASK_11 SLEN SL_11 SLB_11 VDD VSS sl_driver
Xdrv12 KEY_12 MASK_12 SLEN SL_12 SLB_12 VDD VSS sl_driver
Xdrv13 KEY_13 MASK_13 SLEN SL_13 SLB_13 VDD VSS sl_driver
Xdrv14 KEY_14 MASK_14 SLEN SL_14 SLB_14 VDD VSS sl_driver
Xdrv15 KEY_15 MASK_15 SLEN SL_15 SLB_15 VDD VSS sl_driver

* ----------------------------------------------------------------------------
* Other 15 words on each search line
* ----------------------------------------------------------------------------
Xload0  SL_0  SLB_0  MLX VDD VSS sl_load
Xload1  SL_1  SLB_1  MLX VDD VSS sl_load
Xload2  SL_2  SLB_2  MLX VDD VSS sl_load
Xload3  SL_3  SLB_3  MLX VDD VSS sl_load
Xload4  SL_4  SLB_4  MLX VDD VSS sl_load
Xload5  SL_5  SLB_5  MLX VDD VSS sl_load
Xload6  SL_6  SLB_6  MLX VDD VSS sl_load
Xload7  SL_7  SLB_7  MLX VDD VSS sl_load
Xload8  SL_8  SLB_8  MLX VDD VSS sl_load
Xload9  SL_9  SLB_9  MLX VDD VSS sl_load
Xload10 SL_10 SLB_10 MLX VDD VSS sl_load
Xload11 SL_11 SLB_11 MLX VDD VSS sl_load
Xload12 SL_12 SLB_12 MLX VDD VSS sl_load
Xload13 SL_13 SLB_13 MLX VDD VSS sl_load
Xload14 SL_14 SLB_14 MLX VDD VSS sl_load
Xload15 SL_15 SLB_15 MLX VDD VSS sl_load

* ----------------------------------------------------------------------------
* Sense core
* ----------------------------------------------------------------------------
* ML route from cell 0 to the amplifier, about 5 um of Metal2
Xml_route ML VSS cparasitic c=0.6f
Xsense PRE SLEN SCLK VPRE ML REF MATCH MATCHB VDD VDDA VSS mlsa
.ends lunsa
