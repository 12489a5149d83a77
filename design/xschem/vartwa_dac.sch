v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_dac.sch    Four-bit current trim DAC
------------------------------------------------------------} 100 -300 0 0 0.3 0.3 {}
T {12.9 um in 15 fingers of 0.86 um:
always-on leg, 15/22 of code 7} 300 -10 0 0 0.25 0.25 {}
T {0.86 um: binary leg,
1/22 of code 7} 700 -10 0 0 0.25 0.25 {}
T {1.72 um in 2 fingers: binary leg,
2/22 of code 7} 1100 -10 0 0 0.25 0.25 {}
T {3.44 um in 4 fingers: binary leg,
4/22 of code 7} 1500 -10 0 0 0.25 0.25 {}
T {6.88 um in 8 fingers: binary leg,
8/22 of code 7} 1900 -10 0 0 0.25 0.25 {}
T {2 um: within a few mV
of VSS at the leg current} 700 90 0 0 0.25 0.25 {}
T {4 um: within a few mV
of VSS at the leg current} 1100 90 0 0 0.25 0.25 {}
T {8 um: within a few mV
of VSS at the leg current} 1500 90 0 0 0.25 0.25 {}
T {16 um: within a few mV
of VSS at the leg current} 1900 90 0 0 0.25 0.25 {}
T {switches at the leg sources, so a static trim pin gives full drive} 560 230 0 0 0.25 0.25 {}
N 220 -100 620 -100 {lab=ISUM}
N 620 -100 1020 -100 {lab=ISUM}
N 1020 -100 1420 -100 {lab=ISUM}
N 1420 -100 1820 -100 {lab=ISUM}
N 1820 -100 2000 -100 {lab=ISUM}
N 220 -100 220 -30 {lab=ISUM}
N 620 -100 620 -30 {lab=ISUM}
N 1020 -100 1020 -30 {lab=ISUM}
N 1420 -100 1420 -30 {lab=ISUM}
N 1820 -100 1820 -30 {lab=ISUM}
N 100 0 180 0 {lab=IREF}
N 220 0 230 0 {lab=VSS}
N 230 0 230 180 {lab=VSS}
N 220 30 220 180 {lab=VSS}
N 540 0 580 0 {lab=IREF}
N 620 0 630 0 {lab=VSS}
N 630 0 630 100 {lab=VSS}
N 620 30 620 50 {lab=S0}
N 620 50 620 70 {lab=S0}
N 560 100 580 100 {lab=TRIM0}
N 620 100 630 100 {lab=VSS}
N 630 100 630 180 {lab=VSS}
N 620 130 620 180 {lab=VSS}
N 940 0 980 0 {lab=IREF}
N 1020 0 1030 0 {lab=VSS}
N 1030 0 1030 100 {lab=VSS}
N 1020 30 1020 50 {lab=S1}
N 1020 50 1020 70 {lab=S1}
N 960 100 980 100 {lab=TRIM1}
N 1020 100 1030 100 {lab=VSS}
N 1030 100 1030 180 {lab=VSS}
N 1020 130 1020 180 {lab=VSS}
N 1340 0 1380 0 {lab=IREF}
N 1420 0 1430 0 {lab=VSS}
N 1430 0 1430 100 {lab=VSS}
N 1420 30 1420 50 {lab=S2}
N 1420 50 1420 70 {lab=S2}
N 1360 100 1380 100 {lab=TRIM2}
N 1420 100 1430 100 {lab=VSS}
N 1430 100 1430 180 {lab=VSS}
N 1420 130 1420 180 {lab=VSS}
N 1740 0 1780 0 {lab=IREF}
N 1820 0 1830 0 {lab=VSS}
N 1830 0 1830 100 {lab=VSS}
N 1820 30 1820 50 {lab=S3}
N 1820 50 1820 70 {lab=S3}
N 1760 100 1780 100 {lab=TRIM3}
N 1820 100 1830 100 {lab=VSS}
N 1830 100 1830 180 {lab=VSS}
N 1820 130 1820 180 {lab=VSS}
N 100 180 220 180 {lab=VSS}
N 220 180 230 180 {lab=VSS}
N 230 180 620 180 {lab=VSS}
N 620 180 630 180 {lab=VSS}
N 630 180 1020 180 {lab=VSS}
N 1020 180 1030 180 {lab=VSS}
N 1030 180 1420 180 {lab=VSS}
N 1420 180 1430 180 {lab=VSS}
N 1430 180 1820 180 {lab=VSS}
N 1820 180 1830 180 {lab=VSS}
C {ipin.sym} 100 0 0 0 {name=p1 lab=IREF}
C {opin.sym} 2000 -100 0 0 {name=p2 lab=ISUM}
C {ipin.sym} 1760 100 0 0 {name=p3 lab=TRIM3}
C {ipin.sym} 1360 100 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} 960 100 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 560 100 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} 100 180 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB
l=4u
w=12.9u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M0
l=4u
w=0.86u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=S0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M1
l=4u
w=1.72u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=S1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M2
l=4u
w=3.44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=S2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M3
l=4u
w=6.88u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=S3
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1340 0 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1740 0 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 50 0 0 {name=l5 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 50 0 0 {name=l6 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1420 50 0 0 {name=l7 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1820 50 0 0 {name=l8 sig_type=std_logic lab=S3}
