* sr_latch
* ===========================================================================
* sr_latch.sp  Set-reset flag latch driven in one stage
* ===========================================================================
* S and R are the amplifier outputs, SB and RB the latch nodes behind them,
* so both flags switch one stage after the decision. A NOR latch needs two
* stages, which cost 190 ps at the slow cold corner.
.subckt sr_latch S SB R RB Q QB VDD VSS

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------
XMP_QS  Q   SB  VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ set: SB falls with the match
XMN_QR  Q   R   VSS VSS sg13_lv_nmos w=0.7u l=0.13u  $ reset: R rises with the miss
XMP_BR  QB  RB  VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_BS  QB  S   VSS VSS sg13_lv_nmos w=0.7u l=0.13u

* ---------------------------------------------------------------------------
* Keeper
* ---------------------------------------------------------------------------
* Holds the flag while the amplifier resets and every driver is off. Long
* devices, so the drivers overpower it at every corner.
XMN_KQ  Q   QB  VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMP_KQ  Q   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMN_KB  QB  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMP_KB  QB  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends sr_latch
