v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_cell.sch    Cascode gain cell for one line section
------------------------------------------------------------} 160 -260 0 0 0.3 0.3 {}
T {480 ohm: isolates each cascode base
from the shared VCAS} 250 -80 0 0 0.25 0.25 {}
T {600 fF + 2.5 ohm rsil: cascode base bypass.
Above about 5 ohm mu falls below 1 near the
line cutoff; below 1 ohm the bypass rings near
50 GHz and the transient benches crawl} 480 120 0 1 0.25 0.25 {}
T {cascode, same size as Q1} 690 30 0 0 0.25 0.25 {}
T {167 fF: pads the collector node; set
for S22 at fast} 860 -70 0 0 0.25 0.25 {}
T {45 ohm: base loss near the line cutoff,
for mu above 1 at code 15 (fast)} 360 230 0 0 0.25 0.25 {}
T {118 fF: pads the base node toward the 160 fF section} 160 440 0 0 0.25 0.25 {}
T {8 emitters: 3.37 mA cell current
at 0.42 mA per emitter} 750 280 0 0 0.25 0.25 {}
T {16 ohm: gm near 1/(re+RE),
20 um wide for the current} 750 370 0 0 0.25 0.25 {}
T {441 fF + 15 ohm: lifts gm from about
10 GHz against the lines' loss; the
15 ohm with its wiring bounds the lift near the cutoff} 960 420 0 0 0.25 0.25 {}
N 160 300 240 300 {lab=B}
N 240 300 390 300 {lab=B}
N 240 300 240 330 {lab=B}
N 450 300 520 300 {lab=BI}
N 520 300 580 300 {lab=BI}
N 620 330 620 360 {lab=E}
N 620 30 620 150 {lab=MID}
N 620 150 620 270 {lab=MID}
N 160 0 330 0 {lab=VCAS}
N 390 0 500 0 {lab=CB}
N 500 0 580 0 {lab=CB}
N 500 0 500 30 {lab=CB}
N 500 90 500 120 {lab=CBD}
N 620 -30 620 -100 {lab=C}
N 620 -100 760 -100 {lab=C}
N 760 -100 860 -100 {lab=C}
N 760 -100 760 -70 {lab=C}
N 760 -10 760 10 {lab=VSS}
N 240 390 240 410 {lab=VSS}
N 620 0 660 0 {lab=VSS}
N 620 300 660 300 {lab=VSS}
C {ipin.sym} 160 300 0 0 {name=p1 lab=B}
C {opin.sym} 860 -100 0 0 {name=p2 lab=C}
C {ipin.sym} 160 0 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 160 540 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 360 0 0 {name=CPB
model=cap_cmim
w=8.8u
l=8.8u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 300 3 0 {name=RB
w=6.4u
l=0.865u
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
l=0.975u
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
C {sg13g2_pr/rppd.sym} 360 0 3 0 {name=RCB
w=1u
l=1.590u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=CCB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 500 150 0 0 {name=RDMP
w=5u
l=0.5u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 760 -40 0 0 {name=CPC
model=cap_cmim
w=10.5u
l=10.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 300 0 0 {name=l1 sig_type=std_logic lab=BI}
C {lab_pin.sym} 620 360 0 0 {name=l2 sig_type=std_logic lab=E}
C {lab_pin.sym} 620 150 2 0 {name=l3 sig_type=std_logic lab=MID}
C {lab_pin.sym} 500 0 0 0 {name=l4 sig_type=std_logic lab=CB}
C {lab_pin.sym} 500 90 0 0 {name=l5 sig_type=std_logic lab=CBD}
C {lab_pin.sym} 240 410 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 420 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 180 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 10 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 300 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 920 420 920 450 {lab=PK}
C {sg13g2_pr/cap_cmim.sym} 920 390 0 0 {name=CE
model=cap_cmim
w=18.5u
l=15.8u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 480 0 0 {name=RCE
w=12u
l=0.500u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 360 0 0 {name=l12 sig_type=std_logic lab=E}
C {lab_pin.sym} 920 435 2 0 {name=l13 sig_type=std_logic lab=PK}
C {lab_pin.sym} 920 510 0 0 {name=l14 sig_type=std_logic lab=VSS}
