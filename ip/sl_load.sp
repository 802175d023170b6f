* sl_load
* ===========================================================================
* sl_load.sp  Search-line load of the other 15 words
* ===========================================================================
.subckt sl_load SL SLB MLX VDD VSS

* ---------------------------------------------------------------------------
* Compare stacks of 15 words
* ---------------------------------------------------------------------------
* The data gates are tied to VDD, so every stack conducts and each middle
* node falls against the rising search line. MLX must be held at a precharge
* level (0.9 V is the heavier case). Sizes follow tcam_cell.
XCSD  MLX  VDD  nsl   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        m=15  $ data device, held on
XCSS  nsl  SL   VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=4  m=15  $ search device
XCBD  MLX  VDD  nslb  VSS  sg13_lv_nmos  w=0.15u  l=0.13u        m=15  $ data device, held on
XCBS  nslb SLB  VSS   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=4  m=15  $ search device

* ---------------------------------------------------------------------------
* Column wire
* ---------------------------------------------------------------------------
* Metal3 over 16 words at a 4.0 um cell height, 64 um at 0.15 fF/um.
XCWS  SL   VSS  cparasitic  c=9.6f
XCWB  SLB  VSS  cparasitic  c=9.6f

.ends sl_load
