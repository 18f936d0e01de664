v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_drv: the output driver, a unity-gain two-stage amplifier (INN tied to OUT at the top level) from the output pole's node to OUT.} -400 -420 0 0 0.3 0.3 {}
T {NMOS input pair on a PMOS mirror, PMOS common-source output with an NMOS sink, Miller CC with nulling RZ. A sampler reset to 0 V pulls OUT down; CC pulls M5's gate down with it, so M5 sources what the sampler takes at once (design note 32).} -400 -380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -60 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 -90 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {MB: bias diode for the 1 uA that kuscap_bias sources into IB; 8u/16u, the bias block's NMOS unit (Vov about 0.2 V)} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MT l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l8 lab=VSS}
T {MT: tail, 2 units = 2 uA (1 uA a side); L=16u for the pair's common-mode rejection} 240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MS l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 620 630 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l12 lab=VSS}
T {MS: output sink, 6 units = 6 uA, the output stage's quiescent current: M5's gm (about 180 uS) puts the output pole above the crossing; 9 uA read 63 deg against 54 deg (driver alone, tt) but the chain's operating point at slow_cold, input at the bottom, then failed (design note 32)} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1 l=8u w=400u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {M1: input pair (INP side), NMOS 400u/8u: 3200 um2 for low flicker noise; W/L 50 keeps 1 uA in weak inversion (max gm). Its drain G drives M5.} -380 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M2 l=8u w=400u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 lab=D2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 220 330 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 220 300 0 1 {name=l20 lab=VSS}
T {M2: input pair (INN side, OUT), same as M1, a separate instance for its own mismatch draw} 240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M4 l=48u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=D2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 lab=G}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {M4: mirror output onto G, same as M3, a separate instance} -380 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3 l=48u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=D2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l27 lab=D2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l28 lab=VDD}
T {M3: mirror diode; 12u/48u: low gm (Vov about 0.5 V), so its flicker noise referred to the input is divided by gm(M1)/gm(M3), and 576 um2 of gate: with 6u/24u the mirror's flicker gave 1.5 of the driver's 2.1 uV (0.5 to 250 Hz, fast_hot), with 12u/48u 0.8 of 1.6 uV} 240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M5 l=1u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VDD}
T {M5: output source; 100u/1u: weak inversion at 6 uA (gm about 180 uS) and about 1 mA when CC pulls its gate down} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l33 lab=GZ}
C {devices/lab_pin.sym} 400 430 0 1 {name=l34 lab=OUT}
T {CC: Miller cap, cap_cmim 45u x 45u = 3.0 pF: the loop crosses near 0.65 MHz with 10 pF on OUT (the fixed 5 pF and the closed sampler), 67 to 75 deg at the three corners (driver alone)} 440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RZ w=1e-6 l=150e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l35 lab=G}
C {devices/lab_pin.sym} 400 230 0 1 {name=l36 lab=GZ}
T {RZ: nulling resistor, rppd 1u x 150u (39 kOhm), above 1/gm(M5) (6 kOhm): a LHP zero near the output pole; 20 kOhm left 38 deg and the sampled value ringing at 0.8 MHz; 78 kOhm with 1.9 pF read 74 deg but slowed CC's hold on M5's gate, and a sampler's step overshot by 90 mV at slow_cold} 440 180 0 0 0.15 0.15 {}
