* tcam_cell
* ===========================================================================
* tcam_cell.sp  NOR-type ternary CAM cell, two 6T bits
* ===========================================================================
.subckt tcam_cell WL BL0 BL0B BL1 BL1B SL SLB ML VDD VSS

* ---------------------------------------------------------------------------
* Bit D0
* ---------------------------------------------------------------------------
XP0A  d0   d0b  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u  $ long L: weak pull-up for sf writes
XN0A  d0   d0b  VSS  VSS  sg13_lv_nmos  w=0.40u  l=0.13u  $ beta 1.6 over access
XP0B  d0b  d0   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u  $ long L: weak pull-up for sf writes
XN0B  d0b  d0   VSS  VSS  sg13_lv_nmos  w=0.40u  l=0.13u  $ beta 1.6 over access
XA0A  BL0  WL   d0   VSS  sg13_lv_nmos  w=0.25u  l=0.13u  $ wins over pull-up through 1 kohm
XA0B  BL0B WL   d0b  VSS  sg13_lv_nmos  w=0.25u  l=0.13u  $ wins over pull-up through 1 kohm

* ---------------------------------------------------------------------------
* Bit D1
* ---------------------------------------------------------------------------
XP1A  d1   d1b  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u  $ long L: weak pull-up for sf writes
XN1A  d1   d1b  VSS  VSS  sg13_lv_nmos  w=0.40u  l=0.13u  $ beta 1.6 over access
XP1B  d1b  d1   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.18u  $ long L: weak pull-up for sf writes
XN1B  d1b  d1   VSS  VSS  sg13_lv_nmos  w=0.40u  l=0.13u  $ beta 1.6 over access
XA1A  BL1  WL   d1   VSS  sg13_lv_nmos  w=0.25u  l=0.13u  $ wins over pull-up through 1 kohm
XA1B  BL1B WL   d1b  VSS  sg13_lv_nmos  w=0.25u  l=0.13u  $ wins over pull-up through 1 kohm

* ---------------------------------------------------------------------------
* Compare stacks, data device on the ML side
* ---------------------------------------------------------------------------
XC0D  ML   d0   n0   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        $ one 0.15 um finger: least ML load per drive
XC0S  n0   SL   VSS  VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=4  $ 0.15 um fingers, shared drain keeps n0 small
XC1D  ML   d1   n1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u        $ one 0.15 um finger: least ML load per drive
XC1S  n1   SLB  VSS  VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=4  $ 0.15 um fingers, shared drain keeps n1 small

.ends tcam_cell
