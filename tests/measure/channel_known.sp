* channel measure test: known flags, key timing and currents
* ===========================================================================
* channel_known.sp  Known-answer circuit for the channel measurements
* ===========================================================================
* Three searches from 2 ns, 4 ns apart, expected flags 1 0 1 (bits of 5).
* tests/test_measure.py sets vdd, the MATCH level read in each search (f1,
* f2, f3), the key_request level at the second and third launch (q2, q3)
* and the supply currents in the all-miss window (ia, ip, ir).
.csparam vdd_c       = {vdd}
.csparam n_search    = 3
.csparam expect_bits = 5
.csparam t_first     = 2e-9
.csparam t_search    = 4e-9
.csparam key_lead    = 0.75e-9
.csparam miss_from   = 6e-9
.csparam miss_to     = 14e-9
.tran 5p 16n

* sense clock 2.0 ns into each search
VSCLK sclk 0 PWL(0 0 3.975n 0 4.025n {vdd} 5.975n {vdd} 6.025n 0
+ 7.975n 0 8.025n {vdd} 9.975n {vdd} 10.025n 0
+ 11.975n 0 12.025n {vdd} 13.975n {vdd} 14.025n 0)

* MATCH, read 0.5 ns into the next search (6.5, 10.5 and 14.5 ns)
VMATCH match 0 PWL(0 0 6.0n 0 6.1n {f1} 10.0n {f1} 10.1n {f2} 14.0n {f2} 14.1n {f3})

* key_request at the launches of searches 2 and 3 (5.25 and 9.25 ns)
VREQ key_request 0 PWL(0 0 5.0n 0 5.05n {q2} 6.0n {q2} 6.05n 0
+ 9.0n 0 9.05n {q3} 10.0n {q3} 10.05n 0)

* supplies: the answers drawn from 6 to 14 ns, 1 mA before and after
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

.subckt fake_lunsa
* ML 20 mV above REFS before each clock edge and 5 mV lower 100 ps after
VML ml 0 PWL(0 0.32 3.99n 0.32 4.1n 0.315 7.9n 0.315 7.95n 0.32
+ 7.99n 0.32 8.1n 0.315 11.9n 0.315 11.95n 0.32 11.99n 0.32 12.1n 0.315)
Xsense fake_mlsa
.ends fake_lunsa

.subckt fake_mlsa
VREFS refs 0 0.3
.ends fake_mlsa
