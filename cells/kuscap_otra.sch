v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_otra: the Operational Trans-resistance Amplifier of Kuscap.
Two quiet ports P and N, each a charge amplifier (PMOS-input OTA with Cf = 20 pF) that
holds its port at REF and carries no quiescent current into it; each port has the same
bias-set DC path across its Cf, and the same start-up reset switch (design note 37).
Their outputs VP and VN are differenced into a common-source gain stage (NMOS pair, PMOS CS,
Miller Cc) that integrates VN - VP onto O below 8 kHz and has a flat gain of 34 above:
O = (Ip - In) / (s Cf) * gm5 (1/(s Cc) + RZ).
Bias: 1 uA pulled out of IB by kuscap_bias.} -1000 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1000 -760 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 -730 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1000 -700 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -1000 -670 0 0 {name=p4 lab=P}
C {devices/iopin.sym} -1000 -640 0 0 {name=p5 lab=N}
C {devices/iopin.sym} -1000 -610 0 0 {name=p6 lab=O}
C {devices/iopin.sym} -1000 -580 0 0 {name=p7 lab=REF}
C {devices/iopin.sym} -1000 -550 0 0 {name=p8 lab=VPO}
C {devices/iopin.sym} -1000 -520 0 0 {name=p9 lab=VP}
C {devices/iopin.sym} -1000 -490 0 0 {name=p10 lab=VNO}
C {devices/iopin.sym} -1000 -460 0 0 {name=p11 lab=VN}
T {VPO and VNO are the port amplifiers' outputs (drains of M2P, M4P and M2N, M4N); VP and VN
are what they drive (Cf, the port's DC path and reset switch, the gain stage's gates). kuscap_core joins VPO to VP
and VNO to VN; the loop benches cut them apart to measure each port amplifier's own loop.} -700 -580 0 0 0.15 0.15 {}
T {---- bias: local PMOS reference and the NMOS bias for the gain stage ----} -1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -400 0 0 {name=MB0 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB0 5u/4u: diode for the 1 uA from IB; L=4u so the 1:1 copies match
and keep |Vgs| near 0.8 V, leaving 0.5 V to the port pairs at 3.0 V} -860 -450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} -880 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=MB1 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB1 5u/4u: 1:1 copy of MB0, feeds 1 uA to the NMOS diode MB2} -560 -450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l7 lab=NB}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -250 0 0 {name=MB2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB2 5u/4u: NMOS diode at 1 uA; L=4u as its copies MTG and M10} -560 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} -620 -250 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} -580 -220 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l12 lab=VSS}
T {---- port P: charge amplifier holding P at REF ----} -1000 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 0 0 0 {name=MTP l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MTP 20u/4u: 4 uA tail (4:1 of MB0); 2 uA a side gives gm near 60 uS, so the
port closes near 0.5 MHz, 20x over the OTRA loop crossover (1 uA put the ports'
pole inside the loop: design note 8)} -860 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -920 0 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} -880 30 0 1 {name=l15 lab=CSP}
C {devices/lab_pin.sym} -880 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 150 0 0 {name=M1P l=8u w=480u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1P 480u/8u: REF side of the pair; 3840 um2 of gate for flicker: the N pair's
flicker over R2 sets the port current noise at 1 Hz (DR1: 4.5 fA/rtHz; 640 um2 gave
11.5, design note 28); W/L = 60 is deep weak inversion at 2 uA, gm near 60 uS; 16 fingers of 30u
(drawn in two rows: the latch-up rule's 20 um to a well tie); well tied to CSP} -860 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 120 0 1 {name=l17 lab=CSP}
C {devices/lab_pin.sym} -920 150 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} -880 180 0 1 {name=l19 lab=D1P}
C {devices/lab_pin.sym} -880 150 0 1 {name=l20 lab=CSP}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 150 0 0 {name=M2P l=8u w=480u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2P 480u/8u: P side of the pair, matched to M1P; its gate is the only
device terminal on P, so no bias current reaches the port} -560 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 120 0 1 {name=l21 lab=CSP}
C {devices/lab_pin.sym} -620 150 0 0 {name=l22 lab=P}
C {devices/lab_pin.sym} -580 180 0 1 {name=l23 lab=VPO}
C {devices/lab_pin.sym} -580 150 0 1 {name=l24 lab=CSP}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 300 0 0 {name=M3P l=40u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M3P 16u/40u: mirror diode at 2 uA; its input-referred flicker power falls as
1/L^2 (gm3^2 / W L), so L = 40u leaves about a quarter of 20u's (DR1, DR2, note 28);
Vgs about 1.0 V leaves room to VP} -860 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 270 0 1 {name=l25 lab=D1P}
C {devices/lab_pin.sym} -920 300 0 0 {name=l26 lab=D1P}
C {devices/lab_pin.sym} -880 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -880 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=M4P l=40u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4P 16u/40u: mirror output, matched to M3P} -560 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 270 0 1 {name=l29 lab=VPO}
C {devices/lab_pin.sym} -620 300 0 0 {name=l30 lab=D1P}
C {devices/lab_pin.sym} -580 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -580 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=CFP model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
T {CFP 4 x 5 pF = 20 pF: equal to Cs, so VP swings only +-(v - VREF) about REF
(0.25 V peak at 0.5 Vpp in) and the port's DC path sees at most 0.25 V;
top plate on P, bottom plate (substrate parasitic) on the driven VP} -260 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -300 120 0 1 {name=l33 lab=P}
C {devices/lab_pin.sym} -300 180 0 1 {name=l34 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=MRAP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MRAP..MRDP 4u/1u: the guide in parallel with the bias-set element MQAP/MQBP: two anti-parallel
pairs of diode-connected PMOS in series, inner node MXP (the element's own middle node, so it has no
floating node of its own), wells on VP, the port amplifier's driven output (no well on P or MXP).
Near 0 V it conducts fA (TOhm), so the element below sets the DC; beyond the signal swing it
conducts nA and gives the operating point (and a start-up from any state) a path that grows with
the error: without it the bias-set element alone left ngspice in false states (design note 34).
The same guide sits on N (MRAN..MRDN), so its current at the 0.25 V swing cancels in I(P) - I(N)} -260 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -280 270 0 1 {name=l35 lab=MXP}
C {devices/lab_pin.sym} -320 300 0 0 {name=l36 lab=VP}
C {devices/lab_pin.sym} -280 330 0 1 {name=l37 lab=VP}
C {devices/lab_pin.sym} -280 300 0 1 {name=l38 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 300 0 0 {name=MRBP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 1 {name=l39 lab=VP}
C {devices/lab_pin.sym} -120 300 0 0 {name=l40 lab=MXP}
C {devices/lab_pin.sym} -80 330 0 1 {name=l41 lab=MXP}
C {devices/lab_pin.sym} -80 300 0 1 {name=l42 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 400 0 0 {name=MRCP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l90 lab=P}
C {devices/lab_pin.sym} -320 400 0 0 {name=l91 lab=MXP}
C {devices/lab_pin.sym} -280 430 0 1 {name=l92 lab=MXP}
C {devices/lab_pin.sym} -280 400 0 1 {name=l93 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 400 0 0 {name=MRDP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 1 {name=l94 lab=MXP}
C {devices/lab_pin.sym} -120 400 0 0 {name=l95 lab=P}
C {devices/lab_pin.sym} -80 430 0 1 {name=l96 lab=P}
C {devices/lab_pin.sym} -80 400 0 1 {name=l97 lab=VP}
T {---- port N: the same charge amplifier holding N at REF ----} -1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 550 0 0 {name=MTN l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MTN 20u/4u: as MTP} -860 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 520 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -920 550 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} -880 580 0 1 {name=l47 lab=CSN}
C {devices/lab_pin.sym} -880 550 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 700 0 0 {name=M1N l=8u w=480u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1N 480u/8u: as M1P} -860 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 670 0 1 {name=l49 lab=CSN}
C {devices/lab_pin.sym} -920 700 0 0 {name=l50 lab=REF}
C {devices/lab_pin.sym} -880 730 0 1 {name=l51 lab=D1N}
C {devices/lab_pin.sym} -880 700 0 1 {name=l52 lab=CSN}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 700 0 0 {name=M2N l=8u w=480u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2N 480u/8u: as M2P, gate on N} -560 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 670 0 1 {name=l53 lab=CSN}
C {devices/lab_pin.sym} -620 700 0 0 {name=l54 lab=N}
C {devices/lab_pin.sym} -580 730 0 1 {name=l55 lab=VNO}
C {devices/lab_pin.sym} -580 700 0 1 {name=l56 lab=CSN}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 850 0 0 {name=M3N l=40u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M3N 16u/40u: as M3P} -860 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 820 0 1 {name=l57 lab=D1N}
C {devices/lab_pin.sym} -920 850 0 0 {name=l58 lab=D1N}
C {devices/lab_pin.sym} -880 880 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -880 850 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 850 0 0 {name=M4N l=40u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4N 16u/40u: as M4P} -560 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -580 820 0 1 {name=l61 lab=VNO}
C {devices/lab_pin.sym} -620 850 0 0 {name=l62 lab=D1N}
C {devices/lab_pin.sym} -580 880 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -580 850 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 700 0 0 {name=CFN model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
T {CFN 20 pF: equal to CFP; the OTRA's current gain is CFN/CFP} -260 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -300 670 0 1 {name=l65 lab=N}
C {devices/lab_pin.sym} -300 730 0 1 {name=l66 lab=VN}
T {N's DC path and reset switch are P's (MQAN/MQBN, MRAN..MRDN, MSN), so whatever they carry
cancels in I(P) - I(N) (design notes 34 and 37)} -260 800 0 0 0.15 0.15 {}
T {---- gain stage: VN - VP differenced and integrated onto O ----} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MTG l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MTG 3u/4u: 0.6 uA tail (3/5 of MB2): gm5 = 8.4 uS, so gm5 x RZ = 34 is the
flat gain that keeps CX resistive, not inductive, above the corner} 340 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l77 lab=CSG}
C {devices/lab_pin.sym} 280 300 0 0 {name=l78 lab=NB}
C {devices/lab_pin.sym} 320 330 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M5 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M5 160u/4u: inverting input (VP); wide and short so that it runs in weak inversion with
Vgs near 0.6 V: VP swings about 2.1 x the input about its DC, and with 40u/8u a 0.5 V input
step at 3.0 V, 0 C left the tail MTG at 0.07 V, out of saturation (design note 14);
640 um2 of gate for flicker, since this pair's noise reaches P halved} 340 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 120 0 1 {name=l81 lab=D5}
C {devices/lab_pin.sym} 280 150 0 0 {name=l82 lab=VP}
C {devices/lab_pin.sym} 320 180 0 1 {name=l83 lab=CSG}
C {devices/lab_pin.sym} 320 150 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=M6 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M6 160u/4u: non-inverting input (VN), matched to M5} 640 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l85 lab=X1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l86 lab=VN}
C {devices/lab_pin.sym} 620 180 0 1 {name=l87 lab=CSG}
C {devices/lab_pin.sym} 620 150 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M7 2u/8u: mirror diode at 0.3 uA (half of MTG); long for low gm and noise} 340 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l90 lab=D5}
C {devices/lab_pin.sym} 320 30 0 1 {name=l91 lab=D5}
C {devices/lab_pin.sym} 320 0 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M8 2u/8u: mirror output, matched to M7} 640 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l94 lab=D5}
C {devices/lab_pin.sym} 620 30 0 1 {name=l95 lab=X1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M9 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M9 16u/4u: common-source gain stage at 1.5 uA; gm about 40 uS keeps
its pole near 1 MHz with 2 pF on O; sources the 0.6 uA peak into R1} 940 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l98 lab=X1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l99 lab=O}
C {devices/lab_pin.sym} 920 0 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M10 l=4u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M10 7.5u/4u: 1.5 uA load of M9 (1.5 x MB2): class A over the 0.6 uA
peak that R1 draws at 2 kHz} 940 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 270 0 1 {name=l101 lab=O}
C {devices/lab_pin.sym} 880 300 0 0 {name=l102 lab=NB}
C {devices/lab_pin.sym} 920 330 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {CC 5 pF: Miller capacitor; gm5/CC = 270 kHz integrator below the RZ zero} 1240 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l105 lab=X1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l106 lab=XC}
C {sg13g2_pr/rhigh.sym} 1200 150 0 0 {name=RZ w=0.5e-6 l=1.235e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {RZ 4 MOhm rhigh (0.5u x 1.235 mm, 1.853 mm per 6 MOhm as simulated): a zero at 8 kHz that
turns the integrator into integrator plus flat gain gm5 x RZ = 34; with a pure integrator
the emulated C turned into an inductor above 2 kHz (design note 3); 10 MOhm put the loop's
crossover at 0.5 MHz, past the ports' poles (design note 8)} 1240 100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l107 lab=XC}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l108 lab=O}
T {---- the ports' DC path: a bias-set pseudo-resistor on each port (design notes 34, 37) ----} 1500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MQAP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQAP 1u/10u (on P) and MQBP 1u/10u (on VP), two PMOS in series through MXP: the DC path of CFP.
Their gate GP sits a replica's Vsg below REF (P and VP sit at REF), so the pair's conductance is set
by the generator below, not by leakage: 18.6 and 17.1 pS near 0 V at tt and ss 0 C (a corner near
0.15 Hz with CFP; 4kT G = 0.55 fA/rtHz against R2's 10 fA/rtHz) and 128 pS at ff 70 C with the guide,
which sets it there; each device's source sits at REF with its well, like MLUC's, so the ratios hold
without body effect: 40 nA x (1/100) x (1u/10u : 100u/4u) = 1.6 pA per device at most.
L = 10u, not longer: the resistors' substrate terminals draw tens of fA from P and N, and the
conductance sets how far that moves VP - P at the operating point (6.5 mV at ss 0 C with 1u/40u).
Both wells on VP, the driven output: every junction on P and MXP has VP - P across it, near 0 V, so no
junction leakage sets VP's DC (an NMOS on P had its n+ junction to the substrate there).
Figures: DC sweeps of one port's path alone (design note 37)} 1540 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l201 lab=P}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l202 lab=GP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l203 lab=MXP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l204 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MQBP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQBP 1u/10u: see MQAP; well on VP} 1840 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l205 lab=MXP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l206 lab=GP}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l207 lab=VP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l208 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MQAN l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQAN 1u/10u: as MQAP, on N, well on VN (the same element on both ports: its currents cancel in I(P) - I(N))} 1540 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l209 lab=N}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l210 lab=GP}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l211 lab=MXN}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l212 lab=VN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MQBN l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQBN 1u/10u: as MQBP, on VN, well on VN} 1840 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l213 lab=MXN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l214 lab=GP}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l215 lab=VN}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l216 lab=VN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MRAN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MRAN..MRDN 4u/1u: the guide on N, as MRAP..MRDP (inner node MXN, wells on VN)} 2140 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l217 lab=MXN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l218 lab=VN}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l219 lab=VN}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l220 lab=VN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MRBN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l221 lab=VN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l222 lab=MXN}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l223 lab=MXN}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l224 lab=VN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MRCN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l225 lab=N}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l226 lab=MXN}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l227 lab=MXN}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l228 lab=VN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MRDN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l229 lab=MXN}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l230 lab=N}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l231 lab=N}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l232 lab=VN}
T {---- the generator of GP: REF-referenced, drawing no current from REF ----} 1500 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 650 0 0 {name=MLUA l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLUA 1u/4u: PMOS follower from REF (its gate only: REF carries no generator current), 40 nA; with
MLUB (100 times its width at the same current) it puts UB = UA - Vsg(MLUB) = REF + nUt ln(100); each
of MLUA, MLUB, MLUC has its well on its own source, as the element's devices, so no body effect enters} 1540 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l253 lab=UA}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l254 lab=REF}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l256 lab=UA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 650 0 0 {name=MLUB l=4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLUB 100u/4u, 10 fingers: diode at 40 nA, the wide half of the ratio; well on UA} 1840 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l257 lab=UA}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l258 lab=UB}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l259 lab=UB}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l260 lab=UA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 650 0 0 {name=MLUC l=4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLUC 100u/4u, 10 fingers: replica diode of MQAP..MQBN at 40 nA, source and well at UB} 2140 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l261 lab=UB}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l262 lab=GP}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l263 lab=GP}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l264 lab=UB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 650 0 0 {name=MLUS l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLUS 2u/20u: 80 nA into UA (1:12.5 of MB0)} 2440 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l266 lab=IB}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l267 lab=UA}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 650 0 0 {name=MLUF l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLUF 1u/20u: 40 nA out of GP (1:25 of MB2)} 2740 600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2720 620 0 1 {name=l269 lab=GP}
C {devices/lab_pin.sym} 2680 650 0 0 {name=l270 lab=NB}
C {devices/lab_pin.sym} 2720 680 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 2720 650 0 1 {name=l272 lab=VSS}
T {---- start-up reset of both ports (design note 37) ----} 1500 850 0 0 0.2 0.2 {}
T {A supply ramp or a late bias leaves charge on CFP and CFN that the 0.15 Hz DC path above would take
seconds to remove. For about 25 ms after the bias arrives, MSP and MSN put the same resistance (of the order
of 100 MOhm) across both ports: the ports stay equal, so the chain keeps emulating its capacitor, while the
charge drains; then G goes to VDD and both switches are off for good. The ports are reset together:
a switch on P alone made the OTRA emulate a frequency-dependent negative resistor and oscillate.
At DC: T at VSS, Y at VDD, RB at VSS, G at VDD: every node of the reset on a strong path} 1500 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1050 0 0 {name=MTA l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MTA 1u/20u: 40 nA from IB (1:25 of MB0), only once the bias is there} 1540 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l1001 lab=VDD}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l1002 lab=IB}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l1003 lab=TA1}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1050 0 0 {name=MTB l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MTB 16u/1u: NMOS diode of MTA's 40 nA, wide and short so that MTC and MIR, long and narrow, copy small fractions of it (1:1536 and 1:128)} 1840 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l1005 lab=TA1}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l1006 lab=TA1}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l1007 lab=VSS}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1050 0 0 {name=MTC l=96u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MTC 1u/96u: about 0.1 nA out of T (1:1536 of MTB): CT falls to INV1's threshold in about 25 ms} 2140 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1020 0 1 {name=l1009 lab=T}
C {devices/lab_pin.sym} 2080 1050 0 0 {name=l1010 lab=TA1}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l1011 lab=VSS}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l1012 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1050 0 0 {name=CT model=cap_cmim w=60e-6 l=15e-6 m=1 spiceprefix=X}
T {CT 60u x 15u MIM, 1.35 pF from T to VDD: T rises with VDD at the ramp (the reset on) and MTC
discharges it once the bias is there} 2440 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 1020 0 1 {name=l1013 lab=T}
C {devices/lab_pin.sym} 2400 1080 0 1 {name=l1014 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MI1P l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI1P 1u/20u and MI1N 1u/20u: the inverter on the slow T, long so that the crowbar current while T passes its threshold stays small (not measured)} 1540 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l1015 lab=VDD}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l1016 lab=T}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l1017 lab=Y}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l1018 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1250 0 0 {name=MI1N l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI1N 1u/20u: see MI1P} 1840 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l1019 lab=Y}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l1020 lab=T}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l1021 lab=VSS}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l1022 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1250 0 0 {name=MI2P l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI2P 1u/10u and MI2N 1u/10u: RB, high while the reset is on; long, as MGP and MGK, so that the release edge
takes microseconds: with 1u/1u devices the start-up bench's transient stopped on it at ss, 0 C (timestep too small)} 2140 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l1023 lab=VDD}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l1024 lab=Y}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l1025 lab=RB}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l1026 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=MI2N l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI2N 1u/10u: see MI2P} 2440 1200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1220 0 1 {name=l1027 lab=RB}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l1028 lab=Y}
C {devices/lab_pin.sym} 2420 1280 0 1 {name=l1029 lab=VSS}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l1030 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1450 0 0 {name=MIR l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MIR 1u/8u: 0.3 nA out of GR (1:128 of MTB), always on, so GR is never a floating node} 1540 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l1031 lab=GR}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=l1032 lab=TA1}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=l1033 lab=VSS}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=l1034 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1450 0 0 {name=MGR l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGR 1u/4u: replica diode of the switches, source and well at REF as theirs are at VP and P: GR = REF - Vsg(0.3 nA)} 1840 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1420 0 1 {name=l1035 lab=REF}
C {devices/lab_pin.sym} 1780 1450 0 0 {name=l1036 lab=GR}
C {devices/lab_pin.sym} 1820 1480 0 1 {name=l1037 lab=GR}
C {devices/lab_pin.sym} 1820 1450 0 1 {name=l1038 lab=REF}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1450 0 0 {name=MGP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGP 1u/4u: passes GR to G while RB is high (NMOS: GR sits near 1 V, where a PMOS pass was too weak at ss, 0 C)} 2140 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1420 0 1 {name=l1039 lab=G}
C {devices/lab_pin.sym} 2080 1450 0 0 {name=l1040 lab=RB}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l1041 lab=GR}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l1042 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1450 0 0 {name=MGK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGK 1u/4u: holds G at VDD once RB is low: the switches off} 2440 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1420 0 1 {name=l1043 lab=VDD}
C {devices/lab_pin.sym} 2380 1450 0 0 {name=l1044 lab=RB}
C {devices/lab_pin.sym} 2420 1480 0 1 {name=l1045 lab=G}
C {devices/lab_pin.sym} 2420 1450 0 1 {name=l1046 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1650 0 0 {name=MSP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MSP 1u/4u: the reset switch across CFP; with G at GR it carries at most MGR's 0.3 nA (of the order of 100 MOhm near 0 V, a port time constant of a few ms with CFP); well on VP, as MQAP's} 1540 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l1047 lab=VP}
C {devices/lab_pin.sym} 1480 1650 0 0 {name=l1048 lab=G}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l1049 lab=P}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l1050 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1650 0 0 {name=MSN l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MSN 1u/4u: as MSP, across CFN, well on VN} 1840 1600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l1051 lab=VN}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l1052 lab=G}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l1053 lab=N}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l1054 lab=VN}
