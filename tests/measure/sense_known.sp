* sense measure test: waveforms of known timing in place of mlsa
* ===========================================================================
* sense_known.sp  Known-answer circuit for the sense measurements
* ===========================================================================
* tests/test_measure.py sets vdd and the answers (d1, d2 flag delays, i1, i2
* residual currents 1 ns and j1, j2 2 ns after resolution, l1, l2 low latch
* node, k1, k2 kick and p1, p2 swing against it, m1 to m3 ML less VPRE and
* r1 to r3 REFS less REF as the SCLK pin leaves ground, cut, ireset) and
* puts benches/sense_measure.inc after this file. Decision 1 is the match at
* 6.5 ns, decision 2 the miss at 11.5 ns, decision 3 the 1 mV case at 16.5 ns.
.csparam vdd_c = {vdd}

* Supply current: the answers inside their windows, 1 uA elsewhere
VVDDA vdda 0 {vdd}
ILOAD vdda 0 PWL(0 1u
+ 7.79n 1u 7.8n {i1} 7.9n {i1} 7.91n 1u
+ 8.79n 1u 8.8n {j1} 8.9n {j1} 8.91n 1u
+ 12.84n 1u 12.85n {i2} 12.95n {i2} 12.96n 1u
+ 13.84n 1u 13.85n {j2} 13.95n {j2} 13.96n 1u
+ 32.9n 1u 33n {ireset} 35n {ireset})

* SCLK leaves ground (10 % of VDD) at 6.48, 11.48 and 16.48 ns, reaches
* VDD/2 20 ps later, and leaves VDD (90 %) at 9.48 and 14.48 ns
VSCLK sclk 0 PWL(0 0
+ 1.475n 0 1.525n {vdd} 4.475n {vdd} 4.525n 0
+ 6.475n 0 6.525n {vdd} 9.475n {vdd} 9.525n 0
+ 11.475n 0 11.525n {vdd} 14.475n {vdd} 14.525n 0
+ 16.475n 0 16.525n {vdd} 19.475n {vdd} 19.525n 0)

* Precharge pin, falling through VDD/2 at 1.05, 6.05, 11.05 and 16.05 ns,
* and SLEN rising through it at the same instants
VPRE_CLK pre 0 PWL(0 0
+ 0.525n 0 0.575n {vdd} 1.025n {vdd} 1.075n 0
+ 5.525n 0 5.575n {vdd} 6.025n {vdd} 6.075n 0
+ 10.525n 0 10.575n {vdd} 11.025n {vdd} 11.075n 0
+ 15.525n 0 15.575n {vdd} 16.025n {vdd} 16.075n 0)
VSLEN slen 0 PWL(0 0
+ 1.025n 0 1.075n {vdd} 4.475n {vdd} 4.525n 0
+ 6.025n 0 6.075n {vdd} 9.475n {vdd} 9.525n 0
+ 11.025n 0 11.075n {vdd} 14.475n {vdd} 14.525n 0
+ 16.025n 0 16.075n {vdd} 19.475n {vdd} 19.525n 0)

* Flag: MATCH then MATCHB cross, the later one at d after the clock edge
VMATCH  match  0 PWL(0 0
+ {6.475n + d1 - 50p} 0 {6.525n + d1 - 50p} {vdd}
+ {11.475n + d2 - 50p} {vdd} {11.525n + d2 - 50p} 0)
VMATCHB matchb 0 PWL(0 {vdd}
+ {6.475n + d1} {vdd} {6.525n + d1} 0
+ {11.475n + d2} 0 {11.525n + d2} {vdd})

* ML sits still until the SCLK pin leaves ground (6.48 and 11.48 ns), where
* it is held, swings by p1 and p2 up to 6.6 and 11.6 ns, past the
* amplifier's clock edge (6.58 and 11.58 ns), and ends k1 lower and k2
* higher at resolution (6.8 and 11.85 ns). It moves by 30 mV more after
* resolution, so that a window timed from the amplifier's clock or from
* VDD/2 on the pin, or one that ends late, reads another answer.
VML ml 0 PWL(0 30m 6.48n 30m 6.6n {30m + p1}
+ 6.65n {30m + p1} 6.75n {30m - k1} 6.85n {30m - k1} 6.95n {-k1} 9.5n {-k1}
+ 10.0n -70m 11.48n -70m 11.6n {-70m - p2}
+ 11.65n {-70m - p2} 11.75n {-70m + k2} 11.95n {-70m + k2} 12.05n {-40m + k2} 13.0n 0)

* VPRE and REF pins: ML less m and REFS (0 V) less r at the hold instants,
* 20 mV off at the end of precharge and at the set-up precharge, so that a
* reading at the PRE pin's fall gives another answer
VPRE_PIN vpre 0 PWL(0 20m
+ 6.2n 20m 6.25n {30m - m1} 6.7n {30m - m1} 6.75n 20m
+ 11.2n 20m 11.25n {-70m - m2} 11.7n {-70m - m2} 11.75n 20m
+ 16.2n 20m 16.25n {-m3} 16.7n {-m3} 16.75n 20m)
VREF_PIN ref 0 PWL(0 20m
+ 6.2n 20m 6.25n {-r1} 6.7n {-r1} 6.75n 20m
+ 11.2n 20m 11.25n {-r2} 11.7n {-r2} 11.75n 20m
+ 16.2n 20m 16.25n {-r3} 16.7n {-r3} 16.75n 20m)

XDUT fake_mlsa

.subckt fake_mlsa
VREFS refs 0 0
* amplifier outputs: match resolves at 6.8 ns, miss at 11.85 ns, and the
* 1 mV case splits by cut at 16.9 ns
VOUTP outp 0 PWL(0 0 6.775n 0 6.825n {vdd} 9.5n {vdd} 9.55n 0
+ 16.5n 0 16.9n {vdd/2 + cut/2} 19.5n {vdd/2 + cut/2})
VOUTN outn 0 PWL(0 0 11.825n 0 11.875n {vdd} 14.5n {vdd} 14.55n 0
+ 16.5n 0 16.9n {vdd/2 - cut/2} 19.5n {vdd/2 - cut/2})
* low latch nodes 1 ns after each resolution
VLP lp 0 PWL(0 {vdd} 6.8n {vdd} 7.0n {l1} 9.5n {l1} 9.6n {vdd})
VLN ln 0 PWL(0 {vdd} 11.85n {vdd} 12.05n {l2} 14.5n {l2} 14.6n {vdd})
* PMOS tail gate: low while the tail conducts, cut at 16.9 ns
VPTG ptg 0 PWL(0 {vdd} 16.5n {vdd} 16.55n 0 16.875n 0 16.925n {vdd})
.ends fake_mlsa
