* ref_sample
* ===========================================================================
* ref_sample.sp  Reference sampling switch, open while SLEN is high
* ===========================================================================
.subckt ref_sample SLEN REF REFS VDD VSS

* ---------------------------------------------------------------------------
* Gate drivers
* ---------------------------------------------------------------------------
* Two stages from SLEN against three from PRE in ml_precharge, so both
* switches open at nearly the same instant, and the NMOS opens first in
* both.
XMN_DRV1 SLN  SLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_DRV1 SLN  SLEN VDD VDD sg13_lv_pmos w=1.2u l=0.2u  $ off while REFS is sensed: long L for leakage
XMN_DRV2 SLP  SLN  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_DRV2 SLP  SLN  VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* ---------------------------------------------------------------------------
* Switch
* ---------------------------------------------------------------------------
* Same devices as the precharge switch, so both inputs take the same
* injection as they are released.
XMN_SW   REFS SLN  REF VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 $ carries the 0.15 V level
XMP_SW   REFS SLP  REF REF  sg13_lv_pmos w=4.0u l=0.13u ng=4 $ own n-well on REF, as in ml_precharge

* ---------------------------------------------------------------------------
* Reference decoupling
* ---------------------------------------------------------------------------
* The charge that the opening switch sends back towards REF must not move
* REF, or REFS follows it. REF comes through 1 kohm and VPRE through
* 100 ohm, and without this capacitor REFS ended up to 12 mV lower than ML
* (flip point -13.25 mV at vcm 0.05, typical). It can sit over the devices.
XC_DEC   REF  VSS  cap_cmim w=10u l=10u $ 152 fF at typical: took the flip point with no mismatch from -13.25 to -0.25 mV at vcm 0.05

* Wire loads come from the extraction of the drawn layout.

.ends ref_sample
