* sl_driver
* ===========================================================================
* sl_driver.sp  Search-line driver pair with enable, mask and key hold
* ===========================================================================
.subckt sl_driver KEY MASK SLEN SL SLB VDD VSS

* ---------------------------------------------------------------------------
* Latch clock
* ---------------------------------------------------------------------------
XPH1  holdb  SLEN   VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, the least load on SLEN
XNH1  holdb  SLEN   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum, the least load on SLEN
XPH2  hold   holdb  VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ minimum, two gates to drive
XNH2  hold   holdb  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum

* ---------------------------------------------------------------------------
* Key and mask decode
* ---------------------------------------------------------------------------
* The decode is off the SLEN path and uses small devices. Its two outputs
* pass through latches that are transparent while SLEN is low and hold while
* it is high, so the next key, which may arrive while the flag is still being
* sensed, reaches the search lines only in the next search. The keepers are
* plain weak inverters that the input overwrites, since clocked keepers
* doubled the simulation time of the drivers.
XPKI  keyb   KEY    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ static, off the SLEN path
XNKI  keyb   KEY    VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum
XPMI  maskb  MASK   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ static, off the SLEN path
XNMI  maskb  MASK   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ minimum

XPK1  tk     KEY    VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ NAND2 of KEY and not MASK
XPK2  tk     maskb  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ NAND2 of KEY and not MASK
XNK1  tk     KEY    tk1   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ NAND2 of KEY and not MASK
XNK2  tk1    maskb  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ NAND2 of KEY and not MASK
XNK4  tk     holdb  tkh   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ latch input, writes a 0
XPK4  tk     hold   tkh   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ latch input, writes a 1 past the keeper
XPK3  ts     tkh    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  $ drives one NAND2 input
XNK3  ts     tkh    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ drives one NAND2 input
XPK5  tkh    ts     VDD   VDD  sg13_lv_pmos  w=0.15u  l=1.00u  $ weak keeper, the input writes a 0 past it
XNK5  tkh    ts     VSS   VSS  sg13_lv_nmos  w=0.15u  l=3.00u  $ weaker still, the slow PMOS input must win at ss_cold

XPB1  tkb    keyb   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ NAND2 of not KEY and not MASK
XPB2  tkb    maskb  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ NAND2 of not KEY and not MASK
XNB1  tkb    keyb   tkb1  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ NAND2 of not KEY and not MASK
XNB2  tkb1   maskb  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ NAND2 of not KEY and not MASK
XNB4  tkb    holdb  tkbh  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ latch input, writes a 0
XPB4  tkb    hold   tkbh  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  $ latch input, writes a 1 past the keeper
XPB3  tsb    tkbh   VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u  $ drives one NAND2 input
XNB3  tsb    tkbh   VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  $ drives one NAND2 input
XPB5  tkbh   tsb    VDD   VDD  sg13_lv_pmos  w=0.15u  l=1.00u  $ weak keeper, the input writes a 0 past it
XNB5  tkbh   tsb    VSS   VSS  sg13_lv_nmos  w=0.15u  l=3.00u  $ weaker still, the slow PMOS input must win at ss_cold

* ---------------------------------------------------------------------------
* SL = SLEN and KEY and not MASK
* ---------------------------------------------------------------------------
XPS1  sn     SLEN   VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u        $ sets the SL fall, loads SLEN
XPS2  sn     ts     VDD   VDD  sg13_lv_pmos  w=0.40u  l=0.13u        $ static hold only
XNS1  sn     SLEN   sn1   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ SLEN on top, fast fall of sn
XNS2  sn1    ts     VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ SLEN on top, fast fall of sn
XPS3  SL     sn     VDD   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ng=4  $ 150 ps rise into 16 words at ss_cold
XNS3  SL     sn     VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ low within 0.5 ns of SLEN falling

* ---------------------------------------------------------------------------
* SLB = SLEN and not KEY and not MASK
* ---------------------------------------------------------------------------
XPC1  cn     SLEN   VDD   VDD  sg13_lv_pmos  w=0.50u  l=0.13u        $ sets the SLB fall, loads SLEN
XPC2  cn     tsb    VDD   VDD  sg13_lv_pmos  w=0.40u  l=0.13u        $ static hold only
XNC1  cn     SLEN   cn1   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ SLEN on top, fast fall of cn
XNC2  cn1    tsb    VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ SLEN on top, fast fall of cn
XPC3  SLB    cn     VDD   VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ng=4  $ 150 ps rise into 16 words at ss_cold
XNC3  SLB    cn     VSS   VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=2  $ low within 0.5 ns of SLEN falling

.ends sl_driver
