* channel measure test: known flags, key timing, kick, settling and currents
* ===========================================================================
* channel_known.sp  Known-answer circuit for the channel measurements
* ===========================================================================
* Three searches from 2 ns, 4 ns apart, expected flags 1 0 1 (bits of 5).
* tests/test_measure.py sets vdd, the MATCH level read in each search (f1,
* f2, f3), the key_request level at the second and third launch (q2, q3)
* and the rise of the second (tq2), the early launches (early), ML less
* VPRE as it is held (m1 to m3) and REFS less REF as the SCLK pin leaves
* ground (r1 to r3), the two search-line edges of search 2 (ta, tb), the
* fall of ML between the amplifier's clock edge and resolution (k1 to k3),
* and the supply currents in the all-miss window (ia, ip, ir).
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
* precharge ends and SLEN rises 1.0 ns into each search (3.0, 7.0, 11.0 ns)
VPRE pre 0 PWL(0 0 2.475n 0 2.525n {vdd} 2.975n {vdd} 3.025n 0
+ 6.475n 0 6.525n {vdd} 6.975n {vdd} 7.025n 0
+ 10.475n 0 10.525n {vdd} 10.975n {vdd} 11.025n 0)
VSLEN slen 0 PWL(0 0 2.975n 0 3.025n {vdd} 5.975n {vdd} 6.025n 0
+ 6.975n 0 7.025n {vdd} 9.975n {vdd} 10.025n 0
+ 10.975n 0 11.025n {vdd} 13.975n {vdd} 14.025n 0)

* sense clock 2.0 ns into each search, leaving ground at 3.98, 7.98 and
* 11.98 ns
VSCLK sclk 0 PWL(0 0 3.975n 0 4.025n {vdd} 5.975n {vdd} 6.025n 0
+ 7.975n 0 8.025n {vdd} 9.975n {vdd} 10.025n 0
+ 11.975n 0 12.025n {vdd} 13.975n {vdd} 14.025n 0)

* valid rises 0.11 ns into the next search (6.11, 10.11 and 14.11 ns).
* MATCH holds the flag only from 0.05 to 0.3 ns into the next search (to
* 0.7 ns for search 2) and sits mid-rail elsewhere, so a read at the
* search's start or later than valid finds no flag.
VVALID valid 0 PWL(0 0 6.1n 0 6.12n {vdd} 7.0n {vdd} 7.02n 0
+ 10.1n 0 10.12n {vdd} 11.0n {vdd} 11.02n 0
+ 14.1n 0 14.12n {vdd} 15.0n {vdd} 15.02n 0)
VMATCH match 0 PWL(0 0.6 6.04n 0.6 6.05n {f1} 6.3n {f1} 6.31n 0.6
+ 10.04n 0.6 10.05n {f2} 10.7n {f2} 10.71n 0.6
+ 14.04n 0.6 14.05n {f3} 14.3n {f3} 14.31n 0.6)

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
* Search lines, match line and sense core
* ----------------------------------------------------------------------------
* Search 1 moves SL_0 (leaving ground at 3.055 ns), search 2 SLB_7 and SL_3
* (at 6.0 ns + ta and + tb), and search 3 none. ML sits 20 mV above its held
* level as PRE falls, is held at VPRE + m from 0.04 ns later until the first
* search line leaves ground (search 3: until the SCLK pin does), and is then
* lifted to 0.35 V. It falls by 10 mV up to the amplifier's clock edge (80 ps
* after the SCLK pin), by k more before resolution (0.5 ns after the SCLK
* pin) and by 100 mV after it.
.subckt fake_lunsa
VSL0  sl_0  0 PWL(0 0 3.05n 0 3.15n {vdd} 5.5n {vdd} 5.6n 0)
VSLB7 slb_7 0 PWL(0 0 {6n + ta - 5p} 0 {6n + ta + 95p} {vdd} 9.5n {vdd} 9.6n 0)
VSL3  sl_3  0 PWL(0 0 {6n + tb - 5p} 0 {6n + tb + 95p} {vdd} 9.5n {vdd} 9.6n 0)
VSLB0  slb_0  0 0
VSL1   sl_1   0 0
VSLB1  slb_1  0 0
VSL2   sl_2   0 0
VSLB2  slb_2  0 0
VSLB3  slb_3  0 0
VSL4   sl_4   0 0
VSLB4  slb_4  0 0
VSL5   sl_5   0 0
VSLB5  slb_5  0 0
VSL6   sl_6   0 0
VSLB6  slb_6  0 0
VSL7   sl_7   0 0
VSL8   sl_8   0 0
VSLB8  slb_8  0 0
VSL9   sl_9   0 0
VSLB9  slb_9  0 0
VSL10  sl_10  0 0
VSLB10 slb_10 0 0
VSL11  sl_11  0 0
VSLB11 slb_11 0 0
VSL12  sl_12  0 0
VSLB12 slb_12 0 0
VSL13  sl_13  0 0
VSLB13 slb_13 0 0
VSL14  sl_14  0 0
VSLB14 slb_14 0 0
VSL15  sl_15  0 0
VSLB15 slb_15 0 0
VML ml 0 PWL(0 0.4 2n 0.4 2.6n {0.32+m1} 3.0n {0.32+m1} 3.04n {0.3+m1} 3.06n {0.3+m1}
+ 3.2n 0.35 3.98n 0.35 4.07n 0.34 4.45n {0.34-k1} 4.55n {0.34-k1} 4.65n {0.24-k1} 5.9n {0.24-k1}
+ 6n 0.4 6.6n {0.32+m2} 7.0n {0.32+m2} 7.04n {0.3+m2} {6n + min(ta, tb) + 5p} {0.3+m2}
+ 7.2n 0.35 7.98n 0.35 8.07n 0.34 8.45n {0.34-k2} 8.55n {0.34-k2} 8.65n {0.24-k2} 9.9n {0.24-k2}
+ 10n 0.4 10.6n {0.32+m3} 11.0n {0.32+m3} 11.04n {0.3+m3} 11.98n {0.3+m3}
+ 12.07n {0.29+m3} 12.45n {0.29+m3-k3} 12.55n {0.29+m3-k3} 12.65n {0.19+m3-k3} 13.9n {0.19+m3-k3})
Xsense fake_mlsa
.ends fake_lunsa

* REFS sits 20 mV above REF + r as precharge ends, at REF + r from 0.5 ns
* later until 0.6 ns after the SCLK pin, and 30 mV higher after that.
.subckt fake_mlsa
VREFS refs 0 PWL(0 0.2 2n 0.2 2.6n {0.17+r1} 3.0n {0.17+r1} 3.5n {0.15+r1} 4.6n {0.15+r1}
+ 4.7n {0.18+r1} 5.9n {0.18+r1}
+ 6n 0.2 6.6n {0.17+r2} 7.0n {0.17+r2} 7.5n {0.15+r2} 8.6n {0.15+r2} 8.7n {0.18+r2} 9.9n {0.18+r2}
+ 10n 0.2 10.6n {0.17+r3} 11.0n {0.17+r3} 11.5n {0.15+r3} 12.6n {0.15+r3} 12.7n {0.18+r3}
+ 13.9n {0.18+r3})
VCLK clk 0 PWL(0 0 4.055n 0 4.105n {vdd} 6.055n {vdd} 6.105n 0
+ 8.055n 0 8.105n {vdd} 10.055n {vdd} 10.105n 0
+ 12.055n 0 12.105n {vdd} 14.055n {vdd} 14.105n 0)
* The outputs of searches 1 and 2 both rise, the deciding one 400 ps first.
VOUTP outp 0 PWL(0 0 4.475n 0 4.525n {vdd} 6.08n {vdd} 6.13n 0
+ 8.875n 0 8.925n {vdd} 10.08n {vdd} 10.13n 0
+ 12.475n 0 12.525n {vdd} 14.08n {vdd} 14.13n 0)
VOUTN outn 0 PWL(0 0 4.875n 0 4.925n {vdd} 6.08n {vdd} 6.13n 0
+ 8.475n 0 8.525n {vdd} 10.08n {vdd} 10.13n 0)
.ends fake_mlsa
