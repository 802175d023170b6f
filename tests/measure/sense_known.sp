* sense measure test: waveforms of known timing in place of mlsa
* ===========================================================================
* sense_known.sp  Known-answer circuit for the sense measurements
* ===========================================================================
* tests/test_measure.py sets vdd and the answers (d1, d2 flag delays, i1, i2
* residual currents, l1, l2 low latch node, k1, k2 kick, cut, ireset) and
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

* Flag: MATCH then MATCHB cross, the later one at d after the clock edge
VMATCH  match  0 PWL(0 0
+ {6.475n + d1 - 50p} 0 {6.525n + d1 - 50p} {vdd}
+ {11.475n + d2 - 50p} {vdd} {11.525n + d2 - 50p} 0)
VMATCHB matchb 0 PWL(0 {vdd}
+ {6.475n + d1} {vdd} {6.525n + d1} 0
+ {11.475n + d2} 0 {11.525n + d2} {vdd})

* ML less REFS moves by k1 and k2 across the clock edges
VML ml 0 PWL(0 50m 6.45n 50m 6.6n {50m - k1} 11.0n {50m - k1}
+ 11.1n -50m 11.45n -50m 11.6n {-50m + k2})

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
