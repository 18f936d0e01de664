v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_out: the output pole. The buffer's output REF (also the OTRA's inner ground) drives OUT
through RO into CO: a real first-order pole near 2 kHz that holds the stop band where the
emulated capacitor fades. Above a few kHz the OTRA loop can no longer emulate 2 nF: CX then
sees R1 to a quiet O, 0.75 of the input, and the response came back to -5 dB near 40 kHz
(design note 13). The pole is after the buffer's feedback point, so the buffer's loop and the
bootstrapped ground keep their DC accuracy, and no signal current flows in RO at DC.} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=REF}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -180 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -150 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RO w=0.5e-6 l=463.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {RO = rhigh 0.5u x 463.2u, 1.5 MOhm (a quarter of the array's 6 MOhm unit, 1.853 mm).
Its share of the output noise, 0.5 to 250 Hz, is 2.42 uV of 8.08 uV at tt (make dr2), the largest single one;
1 MOhm held the stop band only to 21.5 dB at fast_hot, 1.5 MOhm to 25 dB (ac runs by hand).
rhigh, not rppd: the pole's spread (rhigh +-25 %) moves the 160 Hz corner by under 1 %,
and 1.5 MOhm of rppd would be 12 mm long. Body on VSS.} 40 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=REF}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CO model=cap_cmim w=57.7e-6 l=57.7e-6 m=10 spiceprefix=X}
T {CO = 10 x cap_cmim 57.7u x 57.7u = 50 pF, OUT to VREF: with RO a pole at 2.1 kHz, 1.9 kHz with
the 5 pF sampling capacitor beside it, so the pole hardly depends on the load; it costs
0.03 dB at 160 Hz. Returned to VREF, the filter's signal ground (Cs returns there too), not to
VSS: on VSS it carried VSS ripple to OUT, 31.8 dB of rejection at 50 Hz at tt (ripple bench,
design note 15). Ten units of the kit's 5 pF cell, each inside the cell's size range.} 40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 70 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 0 130 0 1 {name=l4 lab=VREF}
