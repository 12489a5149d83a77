* ------------------------------------------------------------------------------
* vartwa_inductors.spice    Line inductor, choke and tap models
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- line loss
* Series form: Q of 12 at 10 GHz from a series resistance that stays at DC,
* so the collector-line drop is carried into the bias.
.subckt vartwa_lloss A B l=0.4n
R1 A B {2*3.14159265*10e9*l/12}
.ends vartwa_lloss

* Skin-effect form: Q of 12 at 10 GHz with a series resistance rising as the
* square root of frequency within 6 % from 1 to 60 GHz, with a main winding
* of 0.939 l ahead of it. The two R-L sections break at 3.8 and 32 GHz. As in
* a real conductor, the effective inductance falls with frequency: 1.11 l at
* 1 GHz, l at 10 GHz, 0.98 l at 20 GHz. The DC resistance is 0.29 of the
* 10 GHz value.
.subckt vartwa_lloss_skin A B l=0.4n
R0 A M2  {0.292*2*3.14159265*10e9*l/12}
R1 M2 M3 {0.623*2*3.14159265*10e9*l/12}
L1 M2 M3 {0.136*l}
R2 M3 B  {1.844*2*3.14159265*10e9*l/12}
L2 M3 B  {0.048*l}
.ends vartwa_lloss_skin

* ---------------------------------------------------------------- whole sections
.subckt vartwa_lline A B l=0.4n
L1 A M {l}
XR M B vartwa_lloss l={l}
.ends vartwa_lline

.subckt vartwa_lline_skin A B l=0.4n
L0 A M {0.939*l}
XR M B vartwa_lloss_skin l={l}
.ends vartwa_lline_skin

* ---------------------------------------------------------------- choke and taps
* Choke: 2 ohm at DC, parallel loss for a Q of 12 at 10 GHz.
* A series resistance of that Q would drop over 1 V at the full supply current.
.subckt vartwa_choke A B l=15n
L1 A M {l}
RP A M {12*2*3.14159265*10e9*l}
R1 M B 2
.ends vartwa_choke

* Drawn tap: wiring inductance and resistance from a line node to its core pin.
.subckt vartwa_tap A B l=20p r=1
L1 A M {l}
R1 M B {r}
.ends vartwa_tap
