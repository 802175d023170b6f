* offset measure test: a comparator of known offset in place of mlsa
* ===========================================================================
* offset_known.sp  Known-answer circuit for the offset bisection
* ===========================================================================
* tests/test_measure.py puts the kit's model lines and the seed ahead of
* this file and benches/offset_measure.inc after it, and sets vos, scale
* and vcm. The decision is OUTP - OUTN at the end of the trial.
.param vtrial = 0
VPRE_SRC vpre 0 {vcm + vtrial/2}
VREF_SRC ref  0 {vcm - vtrial/2}
XDUT vpre ref fake_mlsa

* the bench's tied-off device whose Vth mismatch the bisection reads
XMN_PROBE 0 0 0 0 sg13_lv_nmos w=1.0u l=0.13u

.subckt fake_mlsa INP INN
Bp outp 0 V = {scale} * (0.6 + 0.6 * tanh((v(INP) - v(INN) - {vos}) / 1m))
Bn outn 0 V = {scale} * (0.6 - 0.6 * tanh((v(INP) - v(INN) - {vos}) / 1m))
Rp outp 0 1k
Rn outn 0 1k
.ends fake_mlsa
