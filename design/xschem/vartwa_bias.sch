v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_bias.sch    Base and cascode bias generator
------------------------------------------------------------} 100 -400 0 0 0.3 0.3 {}
T {MOS junction areas and perimeters: the kit subcircuit
derives them from w and ng while as=0} 100 -320 0 0 0.25 0.25 {}
T {18.92 um / 4 um in 22 fingers: input diode,
the DAC legs' finger, so code 7 copies IREF;
4 um length holds the legs' current over VCC} 310 80 0 0 0.25 0.25 {}
T {40 um / 1 um diode,
MP1 = 16.5 x MP0:
DAC sum mirrored
to the reference} 300 -180 0 1 0.25 0.25 {}
T {660 um / 1 um: 16.5 x MP0, four
reference devices halve VBB's impedance} 720 -160 0 0 0.25 0.25 {}
T {QR1 to QR4: one emitter each,
at the cells' current density} 1100 330 0 0 0.25 0.25 {}
T {RR1 to RR4: 129 ohm, 8 x the cells'
16.2 ohm degeneration} 1100 380 0 0 0.25 0.25 {}
T {1095 ohm, R1 = R2:
VCAS = VCC/2 + VBE} 1640 -170 0 0 0.25 0.25 {}
T {2 VBE stack: cell MID near VCC/2,
so both cascode devices share the supply} 1640 110 0 0 0.25 0.25 {}
T {2 pF: VCAS bypass} 1720 -40 0 0 0.25 0.25 {}
N 100 -200 370 -200 {lab=VCC}
N 370 -200 380 -200 {lab=VCC}
N 380 -200 620 -200 {lab=VCC}
N 620 -200 630 -200 {lab=VCC}
N 630 -200 1520 -200 {lab=VCC}
N 380 -200 380 -170 {lab=VCC}
N 380 -140 370 -140 {lab=VCC}
N 370 -140 370 -200 {lab=VCC}
N 620 -200 620 -170 {lab=VCC}
N 620 -140 630 -140 {lab=VCC}
N 630 -140 630 -200 {lab=VCC}
N 420 -140 500 -140 {lab=ISUM}
N 500 -140 580 -140 {lab=ISUM}
N 500 -140 500 -80 {lab=ISUM}
N 380 -80 500 -80 {lab=ISUM}
N 300 -80 380 -80 {lab=ISUM}
N 380 -110 380 -80 {lab=ISUM}
N 100 40 160 40 {lab=IREF}
N 160 40 220 40 {lab=IREF}
N 220 40 220 70 {lab=IREF}
N 160 40 160 100 {lab=IREF}
N 160 100 180 100 {lab=IREF}
N 220 100 230 100 {lab=VSS}
N 230 100 230 300 {lab=VSS}
N 220 130 220 300 {lab=VSS}
N 620 -110 620 0 {lab=VBB}
N 620 0 780 0 {lab=VBB}
N 780 0 980 0 {lab=VBB}
N 980 0 1060 0 {lab=VBB}
N 780 0 780 30 {lab=VBB}
N 780 30 780 50 {lab=VBB}
N 720 30 720 80 {lab=BR}
N 720 80 740 80 {lab=BR}
N 780 110 780 140 {lab=ER1}
N 780 200 780 300 {lab=VSS}
N 780 80 820 80 {lab=VSS}
N 980 0 980 30 {lab=VBB}
N 980 30 980 50 {lab=VBB}
N 920 30 920 80 {lab=BR}
N 920 80 940 80 {lab=BR}
N 980 110 980 140 {lab=ER2}
N 980 200 980 300 {lab=VSS}
N 980 80 1020 80 {lab=VSS}
N 1520 -200 1520 -170 {lab=VCC}
N 1520 -110 1520 -80 {lab=VCAS}
N 1520 -80 1520 -50 {lab=VCAS}
N 1520 -80 1620 -80 {lab=VCAS}
N 1620 -80 1720 -80 {lab=VCAS}
N 1620 -80 1620 -50 {lab=VCAS}
N 1620 10 1620 300 {lab=VSS}
N 1520 10 1520 30 {lab=D1}
N 1520 30 1520 50 {lab=D1}
N 1460 30 1520 30 {lab=D1}
N 1460 30 1460 80 {lab=D1}
N 1460 80 1480 80 {lab=D1}
N 1520 80 1560 80 {lab=VSS}
N 1520 110 1520 140 {lab=D2}
N 1520 140 1520 170 {lab=D2}
N 1460 140 1520 140 {lab=D2}
N 1460 140 1460 200 {lab=D2}
N 1460 200 1480 200 {lab=D2}
N 1520 200 1560 200 {lab=VSS}
N 1520 230 1520 300 {lab=VSS}
N 100 300 220 300 {lab=VSS}
N 220 300 230 300 {lab=VSS}
N 230 300 780 300 {lab=VSS}
N 780 300 980 300 {lab=VSS}
N 980 300 1520 300 {lab=VSS}
N 1520 300 1620 300 {lab=VSS}
N 1060 0 1380 0 {lab=VBB}
N 1180 0 1180 30 {lab=VBB}
N 1180 30 1180 50 {lab=VBB}
N 1120 30 1120 80 {lab=BR}
N 1120 80 1140 80 {lab=BR}
N 1180 110 1180 140 {lab=ER3}
N 1180 200 1180 300 {lab=VSS}
N 1180 80 1220 80 {lab=VSS}
N 1380 0 1380 30 {lab=VBB}
N 1380 30 1380 50 {lab=VBB}
N 1320 30 1320 80 {lab=BR}
N 1320 80 1340 80 {lab=BR}
N 1380 110 1380 140 {lab=ER4}
N 1380 200 1380 300 {lab=VSS}
N 1380 80 1420 80 {lab=VSS}
C {iopin.sym} 100 -200 0 1 {name=p1 lab=VCC}
C {iopin.sym} 100 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 40 0 0 {name=p3 lab=IREF}
C {iopin.sym} 300 -80 0 1 {name=p4 lab=ISUM}
C {opin.sym} 1060 0 0 0 {name=p5 lab=VBB}
C {opin.sym} 1720 -80 0 0 {name=p6 lab=VCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN0
l=4u
w=18.92u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -140 0 1 {name=MP0
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -140 0 0 {name=MP1
l=1u
w=660u
ng=66
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 760 80 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 780 170 0 0 {name=RR1
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 960 80 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 980 170 0 0 {name=RR2
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1520 -140 0 0 {name=R1
w=1u
l=3.990u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1520 -20 0 0 {name=R2
w=1u
l=3.990u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1500 80 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/cap_cmim.sym} 1620 -20 0 0 {name=CV
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l1 sig_type=std_logic lab=ER1}
C {lab_pin.sym} 980 140 0 0 {name=l2 sig_type=std_logic lab=ER2}
C {lab_pin.sym} 820 80 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 80 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 30 0 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1460 140 0 0 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1560 80 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 80 0 0 {name=QR3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1180 170 0 0 {name=RR3
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 140 0 0 {name=l23 sig_type=std_logic lab=ER3}
C {lab_pin.sym} 1220 80 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 80 0 0 {name=QR4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1380 170 0 0 {name=RR4
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1380 140 0 0 {name=l24 sig_type=std_logic lab=ER4}
C {lab_pin.sym} 1420 80 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=lbr720 sig_type=std_logic lab=BR}
C {lab_pin.sym} 920 30 0 0 {name=lbr920 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1120 30 0 0 {name=lbr1120 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1320 30 0 0 {name=lbr1320 sig_type=std_logic lab=BR}
C {sg13g2_pr/rppd.sym} 860 -100 0 0 {name=RBR
w=1u
l=10.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 -130 2 0 {name=lrbr1 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 860 -70 2 0 {name=lrbr2 sig_type=std_logic lab=BR}
T {RBR: 2.7 kohm to the reference bases. It matches
the cells' base-current drop (5.2 kohm x one emitter's
base current) and adds about as much again to cancel
the base current that the cells draw from VBB} 700 -330 0 0 0.25 0.25 {}
