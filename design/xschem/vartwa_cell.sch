v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_cell.sch    Cascode gain cell for one line section
------------------------------------------------------------} 300 -300 0 0 0.3 0.3 {}
T {8 emitters: 3.5 mA cell current at 0.44 mA per emitter} 720 270 0 0 0.25 0.25 {}
T {16 ohm: gm near 1/(re+RE), 20 um wide for the current} 720 380 0 0 0.25 0.25 {}
T {cascode, same size as Q1} 720 -10 0 0 0.25 0.25 {}
T {50 ohm: keeps mu above 1 near the line cutoff} 330 200 0 0 0.25 0.25 {}
T {115 fF: pads the base node to the 160 fF section} 280 430 0 0 0.25 0.25 {}
T {130 fF: pads the collector node to the 160 fF section} 840 -60 0 0 0.25 0.25 {}
T {500 ohm: isolates each cascode base from the shared VCAS} 300 -90 0 0 0.25 0.25 {}
T {600 fF + 10 ohm: cascode base bypass with damping} 300 210 0 0 0.25 0.25 {}
N 300 300 380 300 {lab=B}
N 380 300 450 300 {lab=B}
N 380 300 380 330 {lab=B}
N 510 300 540 300 {lab=BI}
N 540 300 580 300 {lab=BI}
N 620 30 620 150 {lab=MID}
N 620 150 620 270 {lab=MID}
N 620 330 620 360 {lab=E}
N 300 0 430 0 {lab=VCAS}
N 490 0 530 0 {lab=CB}
N 530 0 580 0 {lab=CB}
N 530 0 530 30 {lab=CB}
N 530 90 530 120 {lab=CBD}
N 620 -30 620 -100 {lab=C}
N 620 -100 740 -100 {lab=C}
N 740 -100 820 -100 {lab=C}
N 740 -100 740 -70 {lab=C}
N 620 0 660 0 {lab=VSS}
N 620 300 660 300 {lab=VSS}
C {ipin.sym} 300 300 0 0 {name=p1 lab=B}
C {opin.sym} 820 -100 0 0 {name=p2 lab=C}
C {ipin.sym} 300 0 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 300 520 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 300 3 0 {name=RB
w=10u
l=1.592u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 620 390 0 0 {name=RE
w=20u
l=0.976u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 460 0 3 0 {name=RCB
w=1u
l=1.592u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 530 60 0 0 {name=CCB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 530 150 0 0 {name=RDMP
w=20u
l=0.565u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 380 360 0 0 {name=CPB
model=cap_cmim
w=8.76u
l=8.76u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -40 0 0 {name=CPC
model=cap_cmim
w=9.31u
l=9.31u
m=1
spiceprefix=X}
C {lab_pin.sym} 540 300 0 0 {name=l1 sig_type=std_logic lab=BI}
C {lab_pin.sym} 620 150 2 0 {name=l2 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 360 0 0 {name=l3 sig_type=std_logic lab=E}
C {lab_pin.sym} 530 0 0 0 {name=l4 sig_type=std_logic lab=CB}
C {lab_pin.sym} 530 90 0 0 {name=l5 sig_type=std_logic lab=CBD}
C {lab_pin.sym} 660 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 300 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 420 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 390 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -10 0 0 {name=l11 sig_type=std_logic lab=VSS}
