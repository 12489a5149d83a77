v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_dcblock.sch    Port DC block capacitor
------------------------------------------------------------} -60 -220 0 0 0.3 0.3 {}
T {22 pF as three 7.34 pF units of 69.9 um square: the
kit's cap_cmim PCell stops at 8 pF and rule MIM.g at 5625 um2.
At least 18 pF at the low corner} 220 -20 0 0 0.25 0.25 {}
T {top plate to the port} 220 0 0 0 0.25 0.25 {}
N 0 -60 100 -60 {lab=A}
N 100 -60 100 -30 {lab=A}
N 100 30 100 60 {lab=B}
N 100 60 200 60 {lab=B}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 200 60 0 0 {name=p2 lab=B}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C2
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C3
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
N 100 -30 180 -30 {lab=A}
N 100 30 180 30 {lab=B}
N 180 -30 260 -30 {lab=A}
N 180 30 260 30 {lab=B}
