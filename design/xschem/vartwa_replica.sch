v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_replica.sch    Half-size replica cell for the current trim
------------------------------------------------------------} 100 -560 0 0 0.3 0.3 {}
T {MPI 2 um, MNI 1 um: TEST inverter} 120 -50 0 0 0.25 0.25 {}
T {4 um: VCAS pass to the
replica cascode base} 650 -180 0 0 0.25 0.25 {}
T {200 fF: replica cascode
base bypass} 740 50 0 0 0.25 0.25 {}
T {10 um in 2 fingers: VBB pass switch} 650 180 0 0 0.25 0.25 {}
T {1623 ohm: about the
cells' base-current
drop} 700 260 0 0 0.25 0.25 {}
T {Q2A..Q2D: cascode, one emitter each} 880 -160 0 0 0.25 0.25 {}
T {Q1A..Q1D: one emitter each, four repeated instances make a half-size replica of the cell
RE1A..RE1D: 129 ohm each, 8 x the cell's 16.2 ohm} 880 470 0 0 0.25 0.25 {}
T {40 um in 8 fingers: collector
switch to IREP, bulk on IREP} 1910 -190 0 0 0.25 0.25 {}
T {S2, S4, S6, S7, 1 um: standby
pull-downs on RB, CBR, COL, MID.
With TEST low every replica HBT
sits at zero V_CE} 1910 -50 0 0 0.25 0.25 {}
N 100 -360 280 -360 {lab=VCC}
N 280 -360 290 -360 {lab=VCC}
N 290 -360 590 -360 {lab=VCC}
N 280 -360 280 -290 {lab=VCC}
N 280 -260 290 -260 {lab=VCC}
N 290 -260 290 -360 {lab=VCC}
N 590 -360 590 -160 {lab=VCC}
N 580 -160 590 -160 {lab=VCC}
N 100 -200 200 -200 {lab=TEST}
N 200 -260 200 -200 {lab=TEST}
N 200 -200 200 -140 {lab=TEST}
N 200 -260 240 -260 {lab=TEST}
N 200 -140 240 -140 {lab=TEST}
N 280 -230 280 -200 {lab=TESTB}
N 280 -200 280 -170 {lab=TESTB}
N 280 -200 360 -200 {lab=TESTB}
N 280 -110 280 -80 {lab=VSS}
N 280 -140 290 -140 {lab=VSS}
N 290 -140 290 -80 {lab=VSS}
N 280 -80 290 -80 {lab=VSS}
N 440 -280 580 -280 {lab=VCAS}
N 580 -280 580 -190 {lab=VCAS}
N 500 -160 540 -160 {lab=TESTB}
N 580 -130 580 -60 {lab=CBR}
N 580 -60 580 -10 {lab=CBR}
N 580 -60 720 -60 {lab=CBR}
N 720 -60 720 -30 {lab=CBR}
N 720 30 720 50 {lab=VSS}
N 500 20 540 20 {lab=TESTB}
N 580 50 580 80 {lab=VSS}
N 580 20 590 20 {lab=VSS}
N 590 20 590 80 {lab=VSS}
N 580 80 590 80 {lab=VSS}
N 100 140 580 140 {lab=VBB}
N 580 140 580 170 {lab=VBB}
N 500 200 540 200 {lab=TEST}
N 580 230 580 260 {lab=RBS}
N 580 320 580 340 {lab=RB}
N 580 340 580 350 {lab=RB}
N 580 340 660 340 {lab=RB}
N 500 380 540 380 {lab=TESTB}
N 580 410 580 440 {lab=VSS}
N 580 200 590 200 {lab=VSS}
N 590 200 590 380 {lab=VSS}
N 580 380 590 380 {lab=VSS}
N 590 380 590 440 {lab=VSS}
N 920 -100 1120 -100 {lab=COL}
N 1120 -100 1320 -100 {lab=COL}
N 1320 -100 1520 -100 {lab=COL}
N 1520 -100 1820 -100 {lab=COL}
N 920 100 1120 100 {lab=MID}
N 1120 100 1320 100 {lab=MID}
N 1320 100 1520 100 {lab=MID}
N 1520 100 1820 100 {lab=MID}
N 920 -100 920 -30 {lab=COL}
N 920 30 920 100 {lab=MID}
N 920 100 920 170 {lab=MID}
N 920 230 920 260 {lab=E1A}
N 920 320 920 440 {lab=VSS}
N 860 0 880 0 {lab=CBR}
N 860 200 880 200 {lab=RB}
N 920 0 960 0 {lab=VSS}
N 920 200 960 200 {lab=VSS}
N 1120 -100 1120 -30 {lab=COL}
N 1120 30 1120 100 {lab=MID}
N 1120 100 1120 170 {lab=MID}
N 1120 230 1120 260 {lab=E1B}
N 1120 320 1120 440 {lab=VSS}
N 1060 0 1080 0 {lab=CBR}
N 1060 200 1080 200 {lab=RB}
N 1120 0 1160 0 {lab=VSS}
N 1120 200 1160 200 {lab=VSS}
N 1320 -100 1320 -30 {lab=COL}
N 1320 30 1320 100 {lab=MID}
N 1320 100 1320 170 {lab=MID}
N 1320 230 1320 260 {lab=E1C}
N 1320 320 1320 440 {lab=VSS}
N 1260 0 1280 0 {lab=CBR}
N 1260 200 1280 200 {lab=RB}
N 1320 0 1360 0 {lab=VSS}
N 1320 200 1360 200 {lab=VSS}
N 1520 -100 1520 -30 {lab=COL}
N 1520 30 1520 100 {lab=MID}
N 1520 100 1520 170 {lab=MID}
N 1520 230 1520 260 {lab=E1D}
N 1520 320 1520 440 {lab=VSS}
N 1460 0 1480 0 {lab=CBR}
N 1460 200 1480 200 {lab=RB}
N 1520 0 1560 0 {lab=VSS}
N 1520 200 1560 200 {lab=VSS}
N 1820 -190 1820 -240 {lab=IREP}
N 1820 -160 1830 -160 {lab=IREP}
N 1830 -160 1830 -240 {lab=IREP}
N 1820 -240 1830 -240 {lab=IREP}
N 1830 -240 1940 -240 {lab=IREP}
N 1740 -160 1780 -160 {lab=IREP_OFF}
N 1820 -100 1820 -130 {lab=COL}
N 1820 -100 1820 -70 {lab=COL}
N 1740 -40 1780 -40 {lab=IREP_OFF}
N 1820 -10 1820 20 {lab=VSS}
N 1820 -40 1830 -40 {lab=VSS}
N 1830 -40 1830 20 {lab=VSS}
N 1820 20 1830 20 {lab=VSS}
N 1740 130 1780 130 {lab=TESTB}
N 1820 160 1820 440 {lab=VSS}
N 1820 130 1830 130 {lab=VSS}
N 1830 130 1830 440 {lab=VSS}
N 100 440 580 440 {lab=VSS}
N 580 440 590 440 {lab=VSS}
N 590 440 920 440 {lab=VSS}
N 920 440 1120 440 {lab=VSS}
N 1120 440 1320 440 {lab=VSS}
N 1320 440 1520 440 {lab=VSS}
N 1520 440 1820 440 {lab=VSS}
N 1820 440 1830 440 {lab=VSS}
C {iopin.sym} 100 -360 0 1 {name=p1 lab=VCC}
C {iopin.sym} 100 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 140 0 0 {name=p3 lab=VBB}
C {ipin.sym} 440 -280 0 0 {name=p4 lab=VCAS}
C {ipin.sym} 100 -200 0 0 {name=p5 lab=TEST}
C {opin.sym} 1940 -240 0 0 {name=p6 lab=IREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -260 0 0 {name=MPI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -140 0 0 {name=MNI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=S1
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 580 290 0 0 {name=RRB
w=1u
l=6.045u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 380 0 0 {name=S2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 920 290 0 0 {name=RE1A
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1120 290 0 0 {name=RE1B
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=Q1C
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1320 290 0 0 {name=RE1C
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q1D
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1520 290 0 0 {name=RE1D
w=2.5u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q2C
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q2D
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -160 0 0 {name=S3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CBR
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 20 0 0 {name=S4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -160 0 0 {name=S5
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -40 0 0 {name=S6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 130 0 0 {name=S7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -200 2 0 {name=l1 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 280 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -160 0 0 {name=l3 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 720 -60 2 0 {name=l4 sig_type=std_logic lab=CBR}
C {lab_pin.sym} 720 50 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 20 0 0 {name=l6 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 580 80 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l8 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 580 260 0 0 {name=l9 sig_type=std_logic lab=RBS}
C {lab_pin.sym} 660 340 2 0 {name=l10 sig_type=std_logic lab=RB}
C {lab_pin.sym} 500 380 0 0 {name=l11 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 920 -100 0 0 {name=l12 sig_type=std_logic lab=COL}
C {lab_pin.sym} 920 100 0 0 {name=l13 sig_type=std_logic lab=MID}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=CBR}
C {lab_pin.sym} 860 200 0 0 {name=l15 sig_type=std_logic lab=RB}
C {lab_pin.sym} 960 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 200 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l18 sig_type=std_logic lab=E1A}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=CBR}
C {lab_pin.sym} 1060 200 0 0 {name=l20 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1160 0 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 200 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l23 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 1260 0 0 0 {name=l24 sig_type=std_logic lab=CBR}
C {lab_pin.sym} 1260 200 0 0 {name=l25 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1360 0 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 200 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 260 0 0 {name=l28 sig_type=std_logic lab=E1C}
C {lab_pin.sym} 1460 0 0 0 {name=l29 sig_type=std_logic lab=CBR}
C {lab_pin.sym} 1460 200 0 0 {name=l30 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1560 0 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l33 sig_type=std_logic lab=E1D}
C {lab_pin.sym} 1740 -160 0 0 {name=l34 sig_type=std_logic lab=IREP_OFF}
C {lab_pin.sym} 1740 -40 0 0 {name=l35 sig_type=std_logic lab=IREP_OFF}
C {lab_pin.sym} 1820 20 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 130 0 0 {name=l37 sig_type=std_logic lab=TESTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -360 0 0 {name=MPG1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -390 2 0 {name=lmpg10 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 2180 -360 0 0 {name=lmpg11 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 2220 -330 2 0 {name=lmpg12 sig_type=std_logic lab=IREP_OFF}
C {lab_pin.sym} 2220 -360 2 0 {name=lmpg13 sig_type=std_logic lab=IREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -360 0 0 {name=MPG2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -390 2 0 {name=lmpg20 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 2380 -360 0 0 {name=lmpg21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2420 -330 2 0 {name=lmpg22 sig_type=std_logic lab=IREP_OFF}
C {lab_pin.sym} 2420 -360 2 0 {name=lmpg23 sig_type=std_logic lab=IREP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MNG1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -230 2 0 {name=lmng10 sig_type=std_logic lab=IREP_OFF}
C {lab_pin.sym} 2180 -200 0 0 {name=lmng11 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 2220 -170 2 0 {name=lmng12 sig_type=std_logic lab=IREP_MID}
C {lab_pin.sym} 2220 -200 2 0 {name=lmng13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -80 0 0 {name=MNG2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -110 2 0 {name=lmng20 sig_type=std_logic lab=IREP_MID}
C {lab_pin.sym} 2180 -80 0 0 {name=lmng21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2220 -50 2 0 {name=lmng22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -80 2 0 {name=lmng23 sig_type=std_logic lab=VSS}
T {MPG1, MPG2, MNG1, MNG2: NAND of TEST and VCC
powered from IREP. IREP_OFF follows IREP unless
both are high, so S5 stays off and S6 holds COL
at VSS while VCC is absent and the tester holds IREP.
The 10 um pull-downs lose to the pull-ups until VCC
is near 1.8 V, so a TEST tied to VCC cannot open
the path while VCAS is still low} 2100 -520 0 0 0.25 0.25 {}
