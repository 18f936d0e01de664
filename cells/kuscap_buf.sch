v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_buf: two-stage Miller op-amp, unity-gain buffer at the top level (INN tied to OUT).} -400 -300 0 0 0.3 0.3 {}
T {PMOS input pair on a long NMOS mirror, NMOS common-source second stage, Miller Cc with nulling Rz (LHP zero).} -400 -270 0 0 0.2 0.2 {}
T {Supply: 1 uA diode + 3 uA tail + 3 uA second stage = 7 uA at tt. Bias: the bias block pulls 1 uA out of IB.} -400 -245 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -60 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 -90 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M0: bias diode, 1 uA from the bias block; W/L=10u/4u is the unit the mirrors copy; L=4u for mirror ro and matching} -200 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1: tail, 3x M0 = 3 uA (1.5 uA a side for 30 nV/rtHz white noise); L=4u for CMRR} 240 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M7 l=4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M7: output source, 3x M0 = 3 uA so OUT sources at least 2 uA at every corner} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M2 l=4u w=1500u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2: input pair (INN side); 6000 um2 sets flicker to 72 nV/rtHz at 10 Hz; W/L=375 keeps 1.5 uA in weak inversion (max gm); L=4u keeps its transit-time zero far above 1 MHz; bulk at VDD keeps the gate-bulk cap off TAIL} -380 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=M3 l=4u w=1500u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3: input pair (INP side), same as M2, a separate instance for its own mismatch draw} 240 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 220 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 180 250 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 220 280 0 1 {name=l19 lab=N2}
C {devices/lab_pin.sym} 220 250 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M4 l=120u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4: mirror diode; L=120u makes its flicker referred to the input 27 nV/rtHz at 10 Hz (low gm 9 uS, big area); W=40u keeps Vov near 0.3 V so M5 stays saturated at Vds = Vgs(M6)} -380 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=N1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=N1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=M5 l=120u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M5: mirror output, same as M4, a separate instance} 240 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 470 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 220 530 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M6 l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M6: second stage, 3 uA; W/L=60 puts it in weak inversion for max gm (77 uS) so the output pole stays above the crossing with 15 pF; L=1u keeps its gate cap small} 440 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 470 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 420 530 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 650 250 0 0 {name=RZ w=1u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RZ: nulling resistor, rppd 300 squares (about 78 kOhm, above 1/gm(M6) = 13 kOhm) puts a LHP zero near the output pole: PM >= 60 deg from 5 to 15 pF} 690 200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 650 220 0 1 {name=l33 lab=N2}
C {devices/lab_pin.sym} 650 280 0 1 {name=l34 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 650 450 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
T {CC: Miller cap, 50u x 50u = 3.75 pF sets the unity-gain frequency (1.2 MHz at tt, 7 pF); bottom plate on the low-impedance OUT} 690 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 650 420 0 1 {name=l35 lab=NC}
C {devices/lab_pin.sym} 650 480 0 1 {name=l36 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
T {CP1..CP4: estimated wire loads until layout} 800 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 720 0 1 {name=l37 lab=N2}
C {devices/lab_pin.sym} 800 780 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 750 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 1 {name=l39 lab=NC}
C {devices/lab_pin.sym} 900 780 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 750 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l44 lab=VSS}
