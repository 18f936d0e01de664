v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_net: passive network of the Kuscap core (R1, R2 ladder, CL, Cs with its series RC, the body dummy CD); Rs is the separate cell kuscap_rs, outside the core} -600 -820 0 0 0.3 0.3 {}
T {Ports in order: CX O N P VREF VSS. The rhigh bodies sit on the substrate (VSS); CD at P, returned to VSS like the line's body, balances the common-mode charge that the R2 line draws through N (design notes 9, 15).} -600 -785 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -670 0 0 {name=p2 lab=CX}
C {devices/iopin.sym} -560 -640 0 0 {name=p3 lab=O}
C {devices/iopin.sym} -560 -610 0 0 {name=p4 lab=N}
C {devices/iopin.sym} -560 -580 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -560 -550 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} -560 -490 0 0 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 lab=CX}
T {R1 = 4 separate rhigh units in parallel, CX to O: unit u = rhigh w=0.5u (min width, least body C per Ohm) l=1.853 mm = 6.00 MOhm simulated at tt (the symbol's R text reads 5.48 M: it misses the model's xw), so R1 = 1.50 MOhm for the noise budget; separate instances so each has its own mismatch draw; bodies on VSS (the substrate under the field oxide)} -300 -600 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -280 -520 0 0 {name=R1_1 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -280 -550 0 1 {name=l9 lab=CX}
C {devices/lab_pin.sym} -280 -490 0 1 {name=l10 lab=O}
C {sg13g2_pr/rhigh.sym} -180 -520 0 0 {name=R1_2 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -550 0 1 {name=l11 lab=CX}
C {devices/lab_pin.sym} -180 -490 0 1 {name=l12 lab=O}
C {sg13g2_pr/rhigh.sym} -80 -520 0 0 {name=R1_3 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -550 0 1 {name=l13 lab=CX}
C {devices/lab_pin.sym} -80 -490 0 1 {name=l14 lab=O}
C {sg13g2_pr/rhigh.sym} 20 -520 0 0 {name=R1_4 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l15 lab=CX}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l16 lab=O}
T {R2 = 25 separate rhigh units u in series, O to N (n1..n24): 150 MOhm, Km = R2/R1 = 100. Never lumped, never m>1: the ladder is the RC line (about 4.3 pF of body C, tau about 0.65 ms) that CL compensates; bodies on VSS: the line draws s C_R2/2 V(N) through N, balanced by CD at P} -300 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -280 -360 0 0 {name=R2_1 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l17 lab=O}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l18 lab=n1}
C {sg13g2_pr/rhigh.sym} -180 -360 0 0 {name=R2_2 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l20 lab=n2}
C {sg13g2_pr/rhigh.sym} -80 -360 0 0 {name=R2_3 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l22 lab=n3}
C {sg13g2_pr/rhigh.sym} 20 -360 0 0 {name=R2_4 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l23 lab=n3}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l24 lab=n4}
C {sg13g2_pr/rhigh.sym} 120 -360 0 0 {name=R2_5 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l25 lab=n4}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l26 lab=n5}
C {sg13g2_pr/rhigh.sym} 220 -360 0 0 {name=R2_6 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l27 lab=n5}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l28 lab=n6}
C {sg13g2_pr/rhigh.sym} 320 -360 0 0 {name=R2_7 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l29 lab=n6}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l30 lab=n7}
C {sg13g2_pr/rhigh.sym} 420 -360 0 0 {name=R2_8 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l31 lab=n7}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l32 lab=n8}
C {sg13g2_pr/rhigh.sym} 520 -360 0 0 {name=R2_9 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l33 lab=n8}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l34 lab=n9}
C {sg13g2_pr/rhigh.sym} 620 -360 0 0 {name=R2_10 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l35 lab=n9}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l36 lab=n10}
C {sg13g2_pr/rhigh.sym} 720 -360 0 0 {name=R2_11 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l37 lab=n10}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l38 lab=n11}
C {sg13g2_pr/rhigh.sym} 820 -360 0 0 {name=R2_12 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l39 lab=n11}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l40 lab=n12}
C {sg13g2_pr/rhigh.sym} 920 -360 0 0 {name=R2_13 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l41 lab=n12}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l42 lab=n13}
C {sg13g2_pr/rhigh.sym} -280 -240 0 0 {name=R2_14 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l43 lab=n13}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l44 lab=n14}
C {sg13g2_pr/rhigh.sym} -180 -240 0 0 {name=R2_15 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l45 lab=n14}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l46 lab=n15}
C {sg13g2_pr/rhigh.sym} -80 -240 0 0 {name=R2_16 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l47 lab=n15}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l48 lab=n16}
C {sg13g2_pr/rhigh.sym} 20 -240 0 0 {name=R2_17 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l49 lab=n16}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l50 lab=n17}
C {sg13g2_pr/rhigh.sym} 120 -240 0 0 {name=R2_18 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l51 lab=n17}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l52 lab=n18}
C {sg13g2_pr/rhigh.sym} 220 -240 0 0 {name=R2_19 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l53 lab=n18}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l54 lab=n19}
C {sg13g2_pr/rhigh.sym} 320 -240 0 0 {name=R2_20 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l55 lab=n19}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l56 lab=n20}
C {sg13g2_pr/rhigh.sym} 420 -240 0 0 {name=R2_21 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l57 lab=n20}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l58 lab=n21}
C {sg13g2_pr/rhigh.sym} 520 -240 0 0 {name=R2_22 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l59 lab=n21}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l60 lab=n22}
C {sg13g2_pr/rhigh.sym} 620 -240 0 0 {name=R2_23 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l61 lab=n22}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l62 lab=n23}
C {sg13g2_pr/rhigh.sym} 720 -240 0 0 {name=R2_24 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l63 lab=n23}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l64 lab=n24}
C {sg13g2_pr/rhigh.sym} 820 -240 0 0 {name=R2_25 w=0.5e-6 l=1.853e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l65 lab=n24}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l66 lab=N}
T {CL = cap_cmim 32.4u x 32.4u = 1.58 pF, bottom plate on O, top plate on n17: across the first 17 units of R2, so the last 8 units (48 MOhm) sit in series between CL and N.} -300 -160 0 0 0.15 0.15 {}
T {CL across the whole R2 cancels only the line's first-order delay (best 0.73 pF: phase 0 but |H| -1.33 % at 200 Hz, the line's 7(w tau)^2/360 term); the 8-unit tap adds the series R that cancels that term too. Sized on the 25-unit ladder by simulation (benches/design/dr4_net.sp): |H|-1 = -0.35 %, phase +0.01 deg up to 200 Hz at tt; +1.0 deg at wcs, -0.6 deg at bcs (cmim against body-C spread). The 8 units also roll off CL's flat high-frequency path (DR3).} -300 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -280 -60 0 0 {name=CL model=cap_cmim w=32.4e-6 l=32.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l67 lab=n17}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l68 lab=O}
T {Cs = 4 separate cap_cmim 57.7u x 57.7u, 5.00 pF each, 20.0 pF total (the specification); top plate on PCS (RC to the OTRA port P), bottom plate on VREF so P starts at mid-supply and the bottom-plate parasitic goes to a quiet net} -300 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -280 100 0 0 {name=CS1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l69 lab=PCS}
C {devices/lab_pin.sym} -280 130 0 1 {name=l70 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} -180 100 0 0 {name=CS2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l71 lab=PCS}
C {devices/lab_pin.sym} -180 130 0 1 {name=l72 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} -80 100 0 0 {name=CS3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 1 {name=l73 lab=PCS}
C {devices/lab_pin.sym} -80 130 0 1 {name=l74 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 20 100 0 0 {name=CS4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l75 lab=PCS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l76 lab=VREF}
T {RC = rhigh w=0.5u l=617.7u, 2.0 MOhm, P to PCS, body VSS: in series with Cs it puts 20 kOhm (RC/Km) in series with Ceq and turns the OTRA loop's return through R1, CX, the buffer, REF and Cs from flat into a single roll-off above 4 kHz (DR3); the loop crosses near 30 kHz at tt (otra_loop), under the port amplifiers' bandwidth (design note 8)} 200 20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 220 100 0 0 {name=RC w=0.5e-6 l=617.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 70 0 1 {name=l77 lab=P}
C {devices/lab_pin.sym} 220 130 0 1 {name=l78 lab=PCS}
T {CD = cap_cmim 38.1u x 38.1u = 2.18 pF, P to VSS: the dummy body, returned to VSS, the node the R2 line's body sees (the review of the first landing measured VSS ripple at OUT at -30 dB at 50 Hz with CD on VREF: design note 15). The R2 line's body capacitance (25 units x 0.174 pF = 4.35 pF, to the substrate) draws s C_R2/2 V(REF) through N; CD draws the same through P, so the OTRA's difference cancels it: Ceq = Km (Cs + CD - C_R2/2) = Km Cs. Without it Ceq would read about 11 % low (the plan's estimate, not simulated here); the guard well it replaces added a REF-to-N path that broke the OTRA loop (design note 9)} 200 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CD model=cap_cmim w=38.1e-6 l=38.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l79 lab=P}
C {devices/lab_pin.sym} 320 270 0 1 {name=l80 lab=VSS}
