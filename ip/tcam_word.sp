* tcam_word
* ===========================================================================
* tcam_word.sp  One 16-trit TCAM word on a shared match line
* ===========================================================================
.include tcam_cell.sp

.subckt tcam_word WL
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
+ ML VDD VSS

* ---------------------------------------------------------------------------
* Cells, cell 0 next to the amplifier
* ---------------------------------------------------------------------------
X0   WL BL0_0  BL0B_0  BL1_0  BL1B_0  SL_0  SLB_0  ML     VDD VSS tcam_cell
X1   WL BL0_1  BL0B_1  BL1_1  BL1B_1  SL_1  SLB_1  ml_1   VDD VSS tcam_cell
X2   WL BL0_2  BL0B_2  BL1_2  BL1B_2  SL_2  SLB_2  ml_2   VDD VSS tcam_cell
X3   WL BL0_3  BL0B_3  BL1_3  BL1B_3  SL_3  SLB_3  ml_3   VDD VSS tcam_cell
X4   WL BL0_4  BL0B_4  BL1_4  BL1B_4  SL_4  SLB_4  ml_4   VDD VSS tcam_cell
X5   WL BL0_5  BL0B_5  BL1_5  BL1B_5  SL_5  SLB_5  ml_5   VDD VSS tcam_cell
X6   WL BL0_6  BL0B_6  BL1_6  BL1B_6  SL_6  SLB_6  ml_6   VDD VSS tcam_cell
X7   WL BL0_7  BL0B_7  BL1_7  BL1B_7  SL_7  SLB_7  ml_7   VDD VSS tcam_cell
X8   WL BL0_8  BL0B_8  BL1_8  BL1B_8  SL_8  SLB_8  ml_8   VDD VSS tcam_cell
X9   WL BL0_9  BL0B_9  BL1_9  BL1B_9  SL_9  SLB_9  ml_9   VDD VSS tcam_cell
X10  WL BL0_10 BL0B_10 BL1_10 BL1B_10 SL_10 SLB_10 ml_10  VDD VSS tcam_cell
X11  WL BL0_11 BL0B_11 BL1_11 BL1B_11 SL_11 SLB_11 ml_11  VDD VSS tcam_cell
X12  WL BL0_12 BL0B_12 BL1_12 BL1B_12 SL_12 SLB_12 ml_12  VDD VSS tcam_cell
X13  WL BL0_13 BL0B_13 BL1_13 BL1B_13 SL_13 SLB_13 ml_13  VDD VSS tcam_cell
X14  WL BL0_14 BL0B_14 BL1_14 BL1B_14 SL_14 SLB_14 ml_14  VDD VSS tcam_cell
X15  WL BL0_15 BL0B_15 BL1_15 BL1B_15 SL_15 SLB_15 ml_15  VDD VSS tcam_cell

* ---------------------------------------------------------------------------
* Match-line wire
* ---------------------------------------------------------------------------
* Metal2 at 0.20 um over a 3.0 um cell pitch, 0.15 fF/um with its neighbours
* and 0.11 ohm/sq, so each cell adds 0.45 fF and 1.65 ohm.
XCW0   ML     VSS  cparasitic  c=0.45f
XCW1   ml_1   VSS  cparasitic  c=0.45f
XCW2   ml_2   VSS  cparasitic  c=0.45f
XCW3   ml_3   VSS  cparasitic  c=0.45f
XCW4   ml_4   VSS  cparasitic  c=0.45f
XCW5   ml_5   VSS  cparasitic  c=0.45f
XCW6   ml_6   VSS  cparasitic  c=0.45f
XCW7   ml_7   VSS  cparasitic  c=0.45f
XCW8   ml_8   VSS  cparasitic  c=0.45f
XCW9   ml_9   VSS  cparasitic  c=0.45f
XCW10  ml_10  VSS  cparasitic  c=0.45f
XCW11  ml_11  VSS  cparasitic  c=0.45f
XCW12  ml_12  VSS  cparasitic  c=0.45f
XCW13  ml_13  VSS  cparasitic  c=0.45f
XCW14  ml_14  VSS  cparasitic  c=0.45f
XCW15  ml_15  VSS  cparasitic  c=0.45f

XRW1   ML     ml_1   Rparasitic  r=1.65
XRW2   ml_1   ml_2   Rparasitic  r=1.65
XRW3   ml_2   ml_3   Rparasitic  r=1.65
XRW4   ml_3   ml_4   Rparasitic  r=1.65
XRW5   ml_4   ml_5   Rparasitic  r=1.65
XRW6   ml_5   ml_6   Rparasitic  r=1.65
XRW7   ml_6   ml_7   Rparasitic  r=1.65
XRW8   ml_7   ml_8   Rparasitic  r=1.65
XRW9   ml_8   ml_9   Rparasitic  r=1.65
XRW10  ml_9   ml_10  Rparasitic  r=1.65
XRW11  ml_10  ml_11  Rparasitic  r=1.65
XRW12  ml_11  ml_12  Rparasitic  r=1.65
XRW13  ml_12  ml_13  Rparasitic  r=1.65
XRW14  ml_13  ml_14  Rparasitic  r=1.65
XRW15  ml_14  ml_15  Rparasitic  r=1.65

.ends tcam_word
