* sense measure test: waveforms of known timing in place of mlsa
* ===========================================================================
* sense_known.sp  Known-answer circuit for the sense measurements
* ===========================================================================
* tests/test_measure.py sets vdd and the answers (d1, d2 flag delays, i1, i2
* residual currents, l1, l2 low latch node, k1, k2 kick and p1, p2 swing
* against it, m1 to m3 ML less
* VPRE and r1 to r3 REFS less REF at the ends of precharge, cut, ireset) and
* puts benches/sense_measure.inc after this file. Decision 1 is the match at
* 6.5 ns, decision 2 the miss at 11.5 ns, decision 3 the 1 mV case at 16.5 ns.
.csparam vdd_c = {vdd}

* Supply current: the answers inside their windows, 1 uA elsewhere
VVDDA vdda 0 {vdd}
ILOAD vdda 0 PWL(0 1u
+ 7.79n 1u 7.8n {i1} 7.9n {i1} 7.91n 1u
+ 12.84n 1u 12.85n {i2} 12.95n {i2} 12.96n 1u
+ 32.9n 1u 33n {ireset} 35n {ireset})

VSCLK sclk 0 PWL(0 0
+ 1.475n 0 1.525n {vdd} 4.475n {vdd} 4.525n 0
+ 6.475n 0 6.525n {vdd} 9.475n {vdd} 9.525n 0
+ 11.475n 0 11.525n {vdd} 14.475n {vdd} 14.525n 0
+ 16.475n 0 16.525n {vdd} 19.475n {vdd} 19.525n 0)

* Precharge pin, falling through VDD/2 at 1.05, 6.05, 11.05 and 16.05 ns
VPRE_CLK pre 0 PWL(0 0
+ 0.525n 0 0.575n {vdd} 1.025n {vdd} 1.075n 0
+ 5.525n 0 5.575n {vdd} 6.025n {vdd} 6.075n 0
+ 10.525n 0 10.575n {vdd} 11.025n {vdd} 11.075n 0
+ 15.525n 0 15.575n {vdd} 16.025n {vdd} 16.075n 0)

* Flag: MATCH then MATCHB cross, the later one at d after the clock edge
VMATCH  match  0 PWL(0 0
+ {6.475n + d1 - 50p} 0 {6.525n + d1 - 50p} {vdd}
+ {11.475n + d2 - 50p} {vdd} {11.525n + d2 - 50p} 0)
VMATCHB matchb 0 PWL(0 {vdd}
+ {6.475n + d1} {vdd} {6.525n + d1} 0
+ {11.475n + d2} 0 {11.525n + d2} {vdd})

* ML less REFS moves by k1 and k2 from 10 ps before the amplifier's clock
* edge (6.58 and 11.58 ns) to resolution (6.8 and 11.85 ns), after a swing
* of p1 and p2 the other way. It also moves by 40 mV between the SCLK edge
* and the amplifier's edge, and by 30 mV after resolution, so that a window
* timed from SCLK, or one that ends late, reads another answer.
VML ml 0 PWL(0 30m 6.45n 30m 6.55n 70m 6.57n 70m 6.65n {70m + p1}
+ 6.75n {70m - k1} 6.85n {70m - k1} 6.95n {40m - k1} 9.5n {40m - k1}
+ 10.0n -70m 11.45n -70m 11.55n -30m 11.57n -30m 11.65n {-30m - p2}
+ 11.75n {-30m + k2} 11.95n {-30m + k2} 12.05n {k2} 13.0n 0)

* VPRE and REF pins: ML less m and REFS (0 V) less r as each precharge ends,
* other levels before it and at the set-up precharge
VPRE_PIN vpre 0 PWL(0 0
+ 5.9n 0 5.95n {30m - m1} 6.15n {30m - m1} 6.2n 0
+ 10.9n 0 10.95n {-70m - m2} 11.15n {-70m - m2} 11.2n 0
+ 15.9n 0 15.95n {-m3} 16.15n {-m3} 16.2n 0)
VREF_PIN ref 0 PWL(0 30m
+ 5.9n 30m 5.95n {-r1} 6.15n {-r1} 6.2n 30m
+ 10.9n 30m 10.95n {-r2} 11.15n {-r2} 11.2n 30m
+ 15.9n 30m 15.95n {-r3} 16.15n {-r3} 16.2n 30m)

XDUT fake_mlsa

.subckt fake_mlsa
VREFS refs 0 0
* amplifier clock: SCLK delayed by 80 ps in the clock buffer
VCLK clk 0 PWL(0 0
+ 1.555n 0 1.605n {vdd} 4.555n {vdd} 4.605n 0
+ 6.555n 0 6.605n {vdd} 9.555n {vdd} 9.605n 0
+ 11.555n 0 11.605n {vdd} 14.555n {vdd} 14.605n 0
+ 16.555n 0 16.605n {vdd} 19.555n {vdd} 19.605n 0)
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
