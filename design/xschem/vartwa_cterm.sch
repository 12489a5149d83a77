v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_cterm.sch    Collector-line termination
------------------------------------------------------------} 80 -220 0 0 0.3 0.3 {}
T {42.4 ohm, 44.4 ohm with its drawn
tap: balances the choke's
reactance at 1 GHz} 110 -80 0 0 0.25 0.25 {}
T {22 pF as three 7.34 pF units:
the termination carries no DC} 410 40 0 0 0.25 0.25 {}
N 100 0 170 0 {lab=DT}
N 230 0 300 0 {lab=CDX}
N 300 90 300 110 {lab=VSS}
N 300 0 300 30 {lab=CDX}
C {iopin.sym} 100 0 0 1 {name=p1 lab=DT}
C {iopin.sym} 100 180 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=RD
w=8u
l=1.035u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CD1
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=CD2
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=CD3
model=cap_cmim
w=69.9u
l=69.9u
m=1
spiceprefix=X}
N 300 30 380 30 {lab=CDX}
N 300 90 380 90 {lab=VSS}
N 380 30 460 30 {lab=CDX}
N 380 90 460 90 {lab=VSS}
C {lab_pin.sym} 300 0 2 0 {name=l1 sig_type=std_logic lab=CDX}
C {lab_pin.sym} 300 110 0 0 {name=l2 sig_type=std_logic lab=VSS}
