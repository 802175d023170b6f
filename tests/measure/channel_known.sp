* channel measure test: known flags, key timing, kick, settling and currents
* ===========================================================================
* channel_known.sp  Known-answer circuit for the channel measurements
* ===========================================================================
* Three searches from 2 ns, 4 ns apart, expected flags 1 0 1 (bits of 5).
* tests/test_measure.py sets vdd, the MATCH level read in each search (f1,
* f2, f3), the key_request level at the second and third launch (q2, q3)
* and the rise of the second (tq2), the early launches (early), ML less
* VPRE and REFS less REF at the end of each precharge (m1 to m3, r1 to r3),
* the fall of ML between each clock edge and resolution (k1 to k3), and the
* supply currents in the all-miss window (ia, ip, ir).
.csparam vdd_c       = {vdd}
.csparam n_search    = 3
.csparam expect_bits = 5
.csparam early_bits  = {early}
.csparam t_first     = 2e-9
.csparam t_search    = 4e-9
.csparam key_lead    = 0.75e-9
.csparam early_lead  = 0.95e-9
.csparam miss_from   = 6e-9
.csparam miss_to     = 14e-9
.tran 5p 16n

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------
* precharge ends 1.0 ns into each search (3.0, 7.0 and 11.0 ns)
VPRE pre 0 PWL(0 0 2.475n 0 2.525n {vdd} 2.975n {vdd} 3.025n 0
+ 6.475n 0 6.525n {vdd} 6.975n {vdd} 7.025n 0
+ 10.475n 0 10.525n {vdd} 10.975n {vdd} 11.025n 0)

* sense clock 2.0 ns into each search
VSCLK sclk 0 PWL(0 0 3.975n 0 4.025n {vdd} 5.975n {vdd} 6.025n 0
+ 7.975n 0 8.025n {vdd} 9.975n {vdd} 10.025n 0
+ 11.975n 0 12.025n {vdd} 13.975n {vdd} 14.025n 0)

* MATCH, read 0.5 ns into the next search (6.5, 10.5 and 14.5 ns)
VMATCH match 0 PWL(0 0 6.0n 0 6.1n {f1} 10.0n {f1} 10.1n {f2} 14.0n {f2} 14.1n {f3})

* key_request at the launches of search 2 (5.05 ns early, 5.25 ns normal)
* and search 3 (9.25 ns)
VREQ key_request 0 PWL(0 0 {tq2} 0 {tq2+50p} {q2} 6.0n {q2} 6.05n 0
+ 9.0n 0 9.05n {q3} 10.0n {q3} 10.05n 0)

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* the answers drawn from 6 to 14 ns, 1 mA before and after
VVDDA  vdda 0 {vdd}
VVPRE  vpre 0 0.3
VREF   ref  0 0.15
VVDD   vdd  0 {vdd}
VLOGIC vlog 0 {vdd}
IA vdda 0 PWL(0 1m 5.99n 1m 6n {ia} 14n {ia} 14.01n 1m)
IP vpre 0 PWL(0 1m 5.99n 1m 6n {ip} 14n {ip} 14.01n 1m)
IR ref  0 PWL(0 1m 5.99n 1m 6n {ir} 14n {ir} 14.01n 1m)
ID vdd  0 1u
IL vlog 0 2u

XDUT fake_lunsa

* ----------------------------------------------------------------------------
* Match line and sense core
* ----------------------------------------------------------------------------
* ML sits at VPRE + m as the precharge ends, at REFS + 30 mV until the
* sense clock, at REFS + 20 mV over the amplifier's own clock edge (80 ps
* later), falls by k before resolution (0.5 ns after the sense clock) and by
* 100 mV more after it.
.subckt fake_lunsa
VML ml 0 PWL(0 0.4 2n 0.4 2.6n {0.3+m1} 3.1n {0.3+m1} 3.2n 0.33 4n 0.33
+ 4.06n 0.32 4.15n 0.32 4.45n {0.32-k1} 4.55n {0.32-k1} 4.65n {0.22-k1} 5.9n {0.22-k1}
+ 6n 0.4 6.6n {0.3+m2} 7.1n {0.3+m2} 7.2n 0.33 8n 0.33
+ 8.06n 0.32 8.15n 0.32 8.45n {0.32-k2} 8.55n {0.32-k2} 8.65n {0.22-k2} 9.9n {0.22-k2}
+ 10n 0.4 10.6n {0.3+m3} 11.1n {0.3+m3} 11.2n 0.33 12n 0.33
+ 12.06n 0.32 12.15n 0.32 12.45n {0.32-k3} 12.55n {0.32-k3} 12.65n {0.22-k3} 13.9n {0.22-k3})
Xsense fake_mlsa
.ends fake_lunsa

* REFS sits at REF + r as the precharge ends and at 0.3 V during the decision.
* The outputs of searches 1 and 2 both rise, the deciding one 400 ps first.
.subckt fake_mlsa
VREFS refs 0 PWL(0 0.2 2n 0.2 2.6n {0.15+r1} 3.1n {0.15+r1} 3.2n 0.3 5.9n 0.3
+ 6n 0.2 6.6n {0.15+r2} 7.1n {0.15+r2} 7.2n 0.3 9.9n 0.3
+ 10n 0.2 10.6n {0.15+r3} 11.1n {0.15+r3} 11.2n 0.3 13.9n 0.3)
VCLK clk 0 PWL(0 0 4.055n 0 4.105n {vdd} 6.055n {vdd} 6.105n 0
+ 8.055n 0 8.105n {vdd} 10.055n {vdd} 10.105n 0
+ 12.055n 0 12.105n {vdd} 14.055n {vdd} 14.105n 0)
VOUTP outp 0 PWL(0 0 4.475n 0 4.525n {vdd} 6.08n {vdd} 6.13n 0
+ 8.875n 0 8.925n {vdd} 10.08n {vdd} 10.13n 0
+ 12.475n 0 12.525n {vdd} 14.08n {vdd} 14.13n 0)
VOUTN outn 0 PWL(0 0 4.875n 0 4.925n {vdd} 6.08n {vdd} 6.13n 0
+ 8.475n 0 8.525n {vdd} 10.08n {vdd} 10.13n 0)
.ends fake_mlsa
