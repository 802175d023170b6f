* sr_latch
* ===========================================================================
* sr_latch.sp  NOR-type set-reset output latch
* ===========================================================================
.subckt sr_latch S R Q QB VDD VSS

* Q = NOR(R, QB)
XMN_Q1  Q   R   VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMN_Q2  Q   QB  VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP_Q1  Q1  R   VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ series pair: twice the inverter width
XMP_Q2  Q   QB  Q1  VDD sg13_lv_pmos w=2.0u l=0.13u

* QB = NOR(S, Q)
XMN_QB1 QB  S   VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMN_QB2 QB  Q   VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMP_QB1 QB1 S   VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMP_QB2 QB  Q   QB1 VDD sg13_lv_pmos w=2.0u l=0.13u

.ends sr_latch
