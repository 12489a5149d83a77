* two-level netlist with three npn13G2 below the top cell
.subckt pair OUT IN VSS
XQA OUT IN MID VSS npn13G2 Nx=2
XQB MID IN VSS VSS npn13G2
+ Nx=1
XR1 IN VSS VSS rppd w=1u l=1u
.ends pair
.subckt vartwa RFIN RFOUT VCC VSS
XP1 RFOUT RFIN VSS pair
XQ3 VCC VCC RFOUT VSS npn13G2 Nx=1
.ends vartwa
