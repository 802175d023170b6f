* bl_driver
* ===========================================================================
* bl_driver.sp  Bit-line pair driver for writing one bit
* ===========================================================================
.subckt bl_driver D BL BLB VDD VSS

* ---------------------------------------------------------------------------
* True and complement lines
* ---------------------------------------------------------------------------
* A write is won by the low-going line through the cell's access device, so
* the pull-downs are the wide devices.
XPI   db   D    VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u        $ drives one output stage
XNI   db   D    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u        $ minimum
XPT   BL   db   VDD  VDD  sg13_lv_pmos  w=1.00u  l=0.13u        $ restores the high line
XNT   BL   db   VSS  VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ng=2  $ about 1 kohm, wins at sf_cold
XPC   BLB  D    VDD  VDD  sg13_lv_pmos  w=1.00u  l=0.13u        $ restores the high line
XNC   BLB  D    VSS  VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ng=2  $ about 1 kohm, wins at sf_cold

* Bit-line wire of one column, 16 words at 4.0 um on Metal3
XWT   BL   VSS  cparasitic  c=9.6f
XWC   BLB  VSS  cparasitic  c=9.6f

.ends bl_driver
