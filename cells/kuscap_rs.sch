v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuscap_rs: the series resistor Rs that sets the filter corner with Ceq.
f = 1 / (2 pi (Rs + 10 kOhm source) Ceq) = 160 Hz for Ceq = 2.0 nF: Rs = 487 kOhm.
rppd, not rhigh: its +-10 % spread and +170 ppm/K drift keep the corner window inside
110 to 230 Hz over the corners, where rhigh's +-25 % and -2300 ppm/K would not (architecture, choice 2).
Kept apart from the core (OTRA, R1/R2 array, Cs), which is drawn as one layout.} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=CX}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RS1 w=2e-6 l=942.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RS1..RS4 2u x 942.6u rppd, 121.8 kOhm each (simulated at tt), 4 in series = 487 kOhm;
w = 2 um halves the width-error mismatch; split in 4 to fold; body on VSS} 40 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=RSA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS2 w=2e-6 l=942.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=RSA}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=RSB}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RS3 w=2e-6 l=942.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l5 lab=RSB}
C {devices/lab_pin.sym} 0 130 0 1 {name=l6 lab=RSC}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RS4 w=2e-6 l=942.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l7 lab=RSC}
C {devices/lab_pin.sym} 0 230 0 1 {name=l8 lab=CX}
