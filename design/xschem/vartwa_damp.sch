v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vartwa_damp.sch    Output end-section damping resistor
------------------------------------------------------------} -60 -220 0 0 0.3 0.3 {}
T {800 ohm across the output half-section:
its reactance passes 100 ohm only above
40 GHz, so it lifts mu there and costs
about 0.2 dB of S21 at 20 GHz} 140 -120 0 0 0.25 0.25 {}
N 0 0 70 0 {lab=A}
N 130 0 200 0 {lab=B}
C {iopin.sym} 0 0 0 1 {name=p1 lab=A}
C {iopin.sym} 200 0 0 0 {name=p2 lab=B}
C {iopin.sym} 0 100 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 0 3 0 {name=RDMP
w=1u
l=2.84u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
