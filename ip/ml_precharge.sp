* ml_precharge
* ===========================================================================
* ml_precharge.sp  Match-line precharge transmission gate
* ===========================================================================
.subckt ml_precharge PRE VPRE ML VDD VSS

* ---------------------------------------------------------------------------
* Gate drivers
* ---------------------------------------------------------------------------
* PREB is taken one stage after PREN, so the NMOS turns off before the PMOS
* gate moves. With both switching at once, the PMOS edge pumps charge through
* the still-open NMOS from the source side, and that charge depends on the
* source impedance (100 ohm on VPRE, 1 kohm on REF).
XMN_DRV1 PRE1 PRE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_DRV1 PRE1 PRE  VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN_DRV2 PREN PRE1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_DRV2 PREN PRE1 VDD VDD sg13_lv_pmos w=1.2u l=0.2u  $ off while ML is sensed: long L for leakage
XMN_DRV3 PREB PREN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_DRV3 PREB PREN VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* ---------------------------------------------------------------------------
* Switch
* ---------------------------------------------------------------------------
XMN_SW   ML   PREN VPRE VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 $ carries the 0.3 V level
* The PMOS sits in its own n-well tied to VPRE. With the well on VDD its
* body effect left both devices off at 0.5 to 0.6 V when slow and cold.
XMP_SW   ML   PREB VPRE VPRE sg13_lv_pmos w=4.0u l=0.13u ng=4 $ carries the 0.9 V and mid-rail levels

* Wire loads come from the extraction of the drawn layout.

.ends ml_precharge
