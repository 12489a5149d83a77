v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_bterm.sch    Base-line termination and base bias feed
------------------------------------------------------------} 80 -220 0 0 0.3 0.3 {}
T {40.4 ohm, 42.6 ohm with its drawn tap:
base-line termination, a little
under 50 ohm for flat gain at 1 GHz} 110 -100 0 0 0.25 0.25 {}
T {22 pF as three 7.34 pF units: bypass, at least 18 pF
at the low cap corner} 240 140 0 0 0.25 0.25 {}
T {108 ohm: series stabilising
resistance that carries
the base bias from VBB} 350 -100 0 0 0.25 0.25 {}
N 100 0 170 0 {lab=GT}
N 230 0 300 0 {lab=BB}
N 300 0 370 0 {lab=BB}
N 300 90 300 110 {lab=VSS}
N 300 0 300 30 {lab=BB}
N 430 0 500 0 {lab=VBB}
C {iopin.sym} 100 0 0 1 {name=p1 lab=GT}
C {ipin.sym} 500 0 0 1 {name=p2 lab=VBB}
C {iopin.sym} 100 180 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=RT
w=8u
l=0.975u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CB1
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=CB2
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=CB3
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
N 300 30 380 30 {lab=BB}
N 300 90 380 90 {lab=VSS}
N 380 30 460 30 {lab=BB}
N 380 90 460 90 {lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 3 0 {name=RS
w=2u
l=0.565u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=BB}
C {lab_pin.sym} 300 110 0 0 {name=l2 sig_type=std_logic lab=VSS}
