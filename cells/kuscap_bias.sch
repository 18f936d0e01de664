v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_bias: wide-swing NMOS cascode mirrors from the bench 1 uA into IBIAS; IB_OTRA and IB_BUF each sink 1.0 uA; IB_DRV sources 1.0 uA.} -400 -300 0 0 0.3 0.3 {}
T {The cascode gate VCAS comes from the bench current: MN2 -> PMOS mirror MP1/MP2 -> diode MN3. No self-biased loop, so no zero-current state.} -400 -270 0 0 0.2 0.2 {}
T {Own current 2 uA (MN2 branch and MN4/MN3 branch, 1 uA each). A second cascode (MD1, MD2, gate VCAS2) takes the high Vds off MC1/MC2. Matched devices are separate instances.} -400 -245 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -90 0 0 {name=p4 lab=IB_OTRA}
C {devices/iopin.sym} -400 -60 0 0 {name=p5 lab=IB_BUF}
C {devices/iopin.sym} -400 -30 0 0 {name=p6 lab=IB_DRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1C l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN1C: input cascode; W/L=2 for low Vov (0.1 V) and high gm; its Vgs sets X0 = VCAS - Vgs, the same as the output cascodes} -380 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l3 lab=X0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN1: input mirror device, gate on IBIAS (wide-swing); 8u/16u: Vov 0.2 V and 128 um2 for about 0.6 % current mismatch} -380 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=X0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MC1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MC1, MC2: output cascodes, same as MN1C; gm*ro*ro gives Rout above 20 GOhm} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 120 0 1 {name=l9 lab=Y1}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 220 180 0 1 {name=l11 lab=X1}
C {devices/lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MO1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO1, MO2: output mirror devices, same as MN1 (1:1), Vds matched to MN1 by the cascodes} 240 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 270 0 1 {name=l13 lab=X1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MC2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l17 lab=Y2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=VCAS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 420 150 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MO2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=X2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN2: copies the bench 1 uA into the PMOS diode MP1; same unit as MN1, uncascoded (VCAS needs no precision)} 640 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=P1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1: PMOS diode for the 1 uA from MN2; 10u/4u, the kit unit used in the buffer too} 540 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=P1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=P1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP2: 1:1 copy of MP1, sources 1 uA into the diode stack MN4 over MN3} 840 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=P1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=VCAS2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN3 l=25u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN3: VCAS diode; W/L=0.08 gives Vov about 0.45 V, so the mirror devices sit at Vds = 0.36 V (above their 0.2 V Vdsat); output error under 0.01 % from 1.0 V to VDD - 0.5 V} 840 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 1 {name=l37 lab=VCAS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MD1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD1, MD2: upper cascodes, gate VCAS2; hold Y near VCAS (1.1 V) so no device sees more than 2.0 V: impact ionization (Isub) of one device at 2.7 V cut Rout to 0.1 GOhm} 140 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l41 lab=IB_OTRA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l42 lab=VCAS2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l43 lab=Y1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MD2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l45 lab=IB_BUF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l46 lab=VCAS2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l47 lab=Y2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN4: diode on top of MN3, same as MD1: VCAS2 = VCAS + Vgs, so Y1 = Y2 = VCAS} 840 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 120 0 1 {name=l49 lab=VCAS2}
C {devices/lab_pin.sym} 780 150 0 0 {name=l50 lab=VCAS2}
C {devices/lab_pin.sym} 820 180 0 1 {name=l51 lab=VCAS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP3: 1:1 copy of MP1, sources 1 uA into the output driver's NMOS diode (IB_DRV); uncascoded: the driver's currents need no precision} 1040 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=P1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l55 lab=IB_DRV}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l56 lab=VDD}
