* ------------------------------------------------------------------------------
* vartwa_inductors.spice    Lumped line inductor and supply choke models
* ------------------------------------------------------------------------------

* Line inductor: Q of 12 at 10 GHz from a series resistance that stays at DC,
* so the collector-line drop is carried into the bias.
.subckt vartwa_lline A B l=0.4n
L1 A M {l}
R1 M B {2*3.14159265*10e9*l/12}
.ends vartwa_lline

* Choke: 2 ohm at DC, parallel loss for a Q of 12 at 10 GHz.
* A series resistance of that Q would drop over 1 V at the full supply current.
.subckt vartwa_choke A B l=15n
L1 A M {l}
RP A M {12*2*3.14159265*10e9*l}
R1 M B 2
.ends vartwa_choke
