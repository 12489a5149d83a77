====================
VARTWA design notes
====================

1. Design
=========

VARTWA holds six cascode cells on two lumped 50-ohm lines of 0.46 nH and about 184 fF
per section. Each cell is an npn13G2 of eight emitters with 16 ohm of rppd emitter
degeneration and a 45 ohm series base resistor, under an equal cascode device whose base
is bypassed by 600 fF through a 0.6 ohm rsil link. 441 fF in series with 15 ohm across the
degeneration lifts the cells' transconductance from about 10 GHz against the lines' loss
(section 16). cap_cmim padding of 8.8 um square (about 117 fF) on
the base node and 10 um square (about 150 fF) on the collector node brings each line
node to its share of the section with the drawn wiring (section 11). The
end sections are 0.40 nH (base line, input end) and 0.42 nH (collector line, output end)
rather than half sections, because each absorbs the bottom plate of the DC block on its
port node (158 and 162 fF drawn). An 800 ohm rppd across the output end section lifts mu
above 40 GHz. The lines end in 42 ohm (base, bypassed by 22 pF and fed from VBB through
108 ohm) and 44 ohm in series with 22 pF (collector), each counting its drawn path of
about 1.8 ohm (section 5.1). Every 22 pF capacitor, the port
DC blocks included, is three cap_cmim units of 69.9 um square.

Each cell runs at 3.4 mA. The bias generator copies IREF through an NMOS DAC of 4 um
long fingers and a PMOS mirror of 16.5 into four one-emitter reference HBTs, each with
129 ohm, which sets VBB at the cells' current density and degeneration. The reference
bases are fed from VBB through 2.7 kohm, which compensates the cells' base current
(section 3). VCAS comes from two 1095 ohm resistors over two diodes, VCC/2 + VBE, so the
middle node of every cell sits at VCC/2 and both devices share the supply less the
collector-line drop.

Everything but the line inductors and the choke is drawn in Magic as one cell,
vartwa_core (section 5), and every row of ``signoff/vartwa.toml`` simulates its
extraction with the inductor models of ``design/spice/vartwa_inductors.spice`` attached
by ``design/spice/vartwa.spice``.

2. Cell count and emitter size
==============================

The cell count and emitter size come from the gain expression of Y. Ayasli et al.,
"2-20-GHz GaAs Traveling-Wave Amplifier", Sec. II, eq. 1, with the transconductance and
the line attenuations taken from Y-parameters of one cell at its bias (``vartwa/sizing.py``).
The script builds the cell from its schematic netlist, sets Nx and RE for each candidate
and leaves out the two padding capacitors, so that the study follows the schematic. The
cell current is 21 mA shared over n cells, and the degeneration voltage is held at
56 mV. The table below gives the least gain from 1 to 20 GHz at the slow corner, from the
run ``python3 -m vartwa.sizing`` (model, on block simulations of the cell schematic).

.. list-table::
   :header-rows: 1

   * - Emitters
     - n = 3
     - n = 4
     - n = 5
     - n = 6
     - n = 7
     - n = 8
   * - 4
     - 9.07
     - 9.70
     - 10.30
     - 10.68
     - 10.93
     - 11.08
   * - 6
     - 10.33
     - 10.72
     - 11.16
     - 11.40
     - 11.51
     - 11.54
   * - 8
     - 10.81
     - 11.03
     - 11.31
     - 11.41
     - 11.40
     - 11.32
   * - 10
     - 10.89
     - 10.96
     - 11.13
     - 11.13
     - 11.03
     - 10.87

The optimum is flat: everything from six to eight cells with six or eight emitters lies
within 0.15 dB. The script takes the fewest cells within 0.2 dB of the best, because the
expression leaves out the terminations and ports, and a shorter line has less ripple and
area. That gives six cells of eight emitters. The same run gives the corner table below
for that choice (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at 10 GHz (mS)
     - Line impedance at 10 GHz (ohm)
     - Base attenuation at 20 GHz (Np)
     - Collector attenuation at 20 GHz (Np)
     - Least S21 (dB)
   * - typ
     - 34.1
     - 51.7
     - 0.056
     - 0.022
     - 13.05
   * - slow
     - 29.8
     - 51.7
     - 0.071
     - 0.023
     - 11.41
   * - fast
     - 39.5
     - 51.7
     - 0.044
     - 0.022
     - 14.42

The first cut of the whole circuit after trim gave 12.7 dB typical, 10.5 dB slow and
14.0 dB fast least S21 (``signoff run signoff/vartwa.toml``, schematic), so the
expression read 0.3 to 0.9 dB high against the transistors, mostly from the terminations
and the DC blocks. The drawn core now gives 11.65, 9.73 and 13.73 dB on its extraction
(section 4.14).

3. Base-current compensation
============================

A follower from the reference collector to VBB would put the reference collector one
gate-source or base-emitter voltage above VBB, about 2.1 V at 2.25 V and -40 C, which
leaves the PMOS mirror 0.15 V and puts the reference V_CE near 1.8 V. The reference
devices therefore stay diode-connected, and their bases are fed from VBB through one
resistor RBR of 2.7 kohm, which costs no headroom (V_BC is a few mV negative).

The cells' base current acts on their current in two ways. It drops about 2.9 mV at 25 C
across R_S and the base resistors (5.2 kohm times one emitter's base current), and it is
taken from the reference current (13 emitter base currents out of each reference
device's share). Both terms scale with 1/beta, which falls from about 1400 at -40 C to
520 at 85 C, so together they moved the cell current by about 4.5 % over temperature.
RBR gives each reference device 4 times 2.7 kohm of base drop, 5.2 kohm to match the first
term and the rest to cancel the second. The replica still sees VBB through RRB, so the
trim absorbs what is left at 2.5 V and 25 C.

4. Failures met and their fixes
===============================

Each entry gives the failure, its cause and the fix.

4.1 mu below 1 near the line cutoff
-----------------------------------

The first cut had mu of -0.34 at 38 GHz. Near cutoff the base line is reactive, and the
cell's Y12 Y21 product turns that into negative output conductance. A lower damping
resistor on the cascode base did not cure it. A 50 ohm series resistor in each base
brings mu above 1 everywhere, for about 0.2 dB of gain.

4.2 Gain tilt from the choke and the terminations
-------------------------------------------------

With 50 ohm terminations the least S21 at the slow corner sat 3.5 dB below its value at
1 GHz. At 1 GHz the 15 nH choke is only 94 ohm across the collector termination, so part
of the backward wave returns to the output in phase. Terminations of 42 ohm (base) and
44 ohm (collector) balance that reactance and bring the flatness to 0.9 dB at the slow
corner.

4.3 DAC sum node out of saturation
----------------------------------

A 10 um / 2 um PMOS diode needed 1.86 V of gate drive at 100 uA, which left the DAC legs'
drains at 0.64 V and pushed them towards triode at 2.25 V. The diode is now 40 um / 1 um,
and the sum node sits at 1.1 to 1.8 V over the supply range.

4.4 Uneven DAC steps in the cold
--------------------------------

Legs of one finger each, from 0.86 um to 13.98 um wide, gave steps from 2.9 % to 5.1 % at
-40 C through the narrow-width effect. Every leg and the input diode are now built from
fingers of exactly 0.86 um (15 in the always-on leg, 22 in the input diode), which gives
4.5 % steps within 0.05 % at every corner. A 16-finger always-on leg left the code-0
ratio at 0.700, on its limit, because the switched legs lose a few mV in their switches.

4.5 TEST moved the cells' current by 0.54 %
-------------------------------------------

At the slow corner the replica's base current through VBB's 94 ohm source moved the
cells' current by 0.54 % when TEST went high. Four reference devices in place of two halve
that impedance, and the change is now at most 0.36 % (slow, 2.75 V, 85 C).

4.6 Supply ramp stalled at the fast corner
------------------------------------------

The dc bench stopped with "timestep too small" at 0.28 us into the ramp at the fast
corner, 2.75 V and 85 C, in the first cell's HBT, whose self-heating network has little
to work with at near-zero current. A 1 ns start step and 5 ns largest step with the gear
method carry the ramp at every corner.

4.7 Operating points reported as failures
-----------------------------------------

The kit's rppd model gives singular-matrix and gmin-stepping warnings where a resistor
carries no DC, and ngspice then converges by gmin or source stepping. The bench driver
first took those warnings as failures and voided 11 of the 50 yield samples. It now fails
a run only where source stepping fails, an operating point falls back to a transient, or
ngspice reports an error.

4.8 The shared library ignores the start-up folder
--------------------------------------------------

libngspice reads .spiceinit only from the working folder and HOME, not from
SPICE_USERINIT_DIR, so the kit's OSDI models were missing and every rppd was unknown. The
driver now sends the lines of that file as commands. A second session in one process lost
the models again, because ngspice can be initialised once, so the library and its models
are now loaded once a process.

4.9 Replica stress at power-up
------------------------------

With IREP held at 2.5 V while VCC ramped from 0, the IREP switch S5 was on (its gate came
from the unpowered TEST inverter), so the replica's cascode HBTs sat near 2.5 V V_CE with
a floating base, and S5 fought the collector pull-down S6 once VCC came up. S5 and S6 are
now driven by IREP_OFF, a NAND of TEST and VCC powered from IREP, so the path is open and
the collector is held at VSS whenever VCC or TEST is low. The figures below are from the
dc bench, whose transient starts at VCC of 0 V with IREP held, and from its ramp to the
corner's supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Largest V_CE, VCC at 0 V, IREP at 2.5 V
     - 2.38 to 2.50 V (replica Q2)
     - below 2 uV
   * - IREP current, VCC at 0 V
     - 28 to 57 pA
     - at most 0.47 nA (fast, 85 C)
   * - Largest V_CE over the ramp to 2.75 V
     - 2.50 V (replica Q2)
     - 1.36 V (gain cell, quiescent, slow, 85 C)

The pull-downs of the NAND are 10 um long, so they overcome the pull-ups only once VCC is
near 1.8 V. With TEST tied to VCC through the ramp, the replica's HBTs then stay at or
below 1.43 V (slow, -40 C), where equal pull-downs let S5 open at about 1.1 V and gave
1.80 V.

4.10 Bias drift at a fixed code
-------------------------------

At the trimmed code the cell current moved by -3.9 to +5.1 % (typ) and -5.3 to +6.9 %
(slow) between 2.25 and 2.75 V and -40 and 85 C, against its value at 2.5 V and 25 C.
Splitting the drift at the typical corner gave, for 2.25 to 2.75 V at -40 C, +1.9 % from
the DAC legs' V_DS (their drains follow VCC through the PMOS diode), +0.4 % from the PMOS
mirror and +1.7 % from the cells' own V_CE (Early effect and self-heating), since the middle
node follows VCC/2 while the reference is diode-connected. Over -40 to 85 C the base current gave about
-4.5 % and the mirrors -0.5 %. The DAC legs and the input diode are now 4 um long in
place of 2 um, which takes the first term to 0.8 %, and RBR compensates the base current
(section 3). The PMOS mirror was left at 1 um: a 2 um mirror would double the 660 um
output device for about 0.2 %. The table below gives the drift at the trimmed code, from the
dc bench at both supply and temperature ends (row bias_drift, at most 4 % either way).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code before
     - Drift before (%)
     - Code after
     - Drift after (%)
   * - typ
     - 7
     - -3.92 to +5.06
     - 7
     - -1.30 to +1.49
   * - slow
     - 11
     - -5.34 to +6.94
     - 10
     - -1.40 to +1.51
   * - fast
     - 4
     - -3.01 to +3.95
     - 5
     - -1.47 to +1.61

The IREF pin rose from 1.04 V to 1.30 V with the longer diode, which leaves 0.93 V of
headroom at the worst corner (row iref_headroom, at least 0.5 V).

4.11 Replica base fed from the far end of VBB
---------------------------------------------

On the first extraction the replica read 2 to 4 % above the schematic. Its base path
took VBB from the far end of the reference collectors' track, which carries 1.8 mA and
stood 2.6 mV above the point where the reference bases and the VBB pin take it, so the
trim would have set the cells about 3 % low. The replica's base path now starts at RBR
on a line of its own, and the extraction agrees with the schematic within 0.6 %.

4.12 Layout rules met on the first drawings
-------------------------------------------

The emitter resistors of 0.976 um length put the rppd PCell off the 5 nm grid, so they
are 0.975 um long in the schematic and the layout. Single-finger HV devices closer than
0.86 um in thick oxide break TGO.e, which sets the DAC's unit pitch at 6.1 um, and an
ntap1 PCell inside the PMOS thick oxide breaks NW.e1, so the well taps are painted as HV
taps. The collector switch S5 and the VBB switch S1 are drawn in 8 and 2 fingers (now
also in the schematic), so that no 0.16 um source or drain strip carries more than the
kit's 1 mA/um of Metal1.

4.13 DC-block bottom plate on the line ends
-------------------------------------------

With the DC blocks' Metal5 bottom plates carried as 120 fF on G0 and DOUT, S11 and S22
at fast read -8.6 and -8.2 dB and flatness at slow 1.44 dB, because the half sections at
the port ends met a shunt capacitance that a half section does not have. Lengthening both
end inductors turns each end into a section that absorbs the plate. At 0.36 and 0.32 nH
on the schematic mu fell to 1.006 at 60 GHz, where the collector line is a stopband and
the output reflects almost without loss; 800 ohm across the output end section restores
1.04 for 0.2 dB of S21 at slow. On the extraction the plates read 158 and 162 fF, and
the ends were re-centred at 0.40 and 0.42 nH.

4.14 Gain and flatness lost to the drawn wiring
-----------------------------------------------

The first extraction of the core gave 9.36 dB least S21 and 1.49 dB flatness at slow,
0.5 dB and 0.35 dB worse than the schematic with its estimated loads, and S22 of -9.3 dB
at fast. The collector taps carry 29 fF of wiring in place of the 21 fF estimated, and the
base line loses more at 20 GHz than the estimate allowed. Trimming the collector padding
by 10 fF gained 0.1 dB. The base series resistor, whose loss grows as the square of
frequency, was the lever: 30 ohm gave 10.1 dB and 1.12 dB at slow but mu of 0.94 at
39.5 GHz at the fast corner on code 15, and mu falls off a cliff between 30 and 33 ohm
(0.94, 1.01 and above 1.06 at 0.90, 0.95 and 1.00 um). It is now 38 ohm (l = 1.2 um),
which keeps mu from 30 to 50 GHz at 1.047 or more at every corner and at codes 0 and
15, and gives 9.73 dB and 1.29 dB at slow with the re-centred ends.

4.15 Circuit faults no longer reached the rows
----------------------------------------------

Once the rows moved to the extraction, the two planted circuit faults patched only the
schematics, which the rows no longer simulate, and neither was caught. Each patch now
also draws the slip into the layout script (the 2 um emitter resistor in the cell's
device list, and the 1.99 um upper divider resistor in the bias script), as the layout
would follow the schematic, and both are caught again.

4.16 Layout faults met on the RF leaves
---------------------------------------

The rppd lengths of 0.976, 1.592, 1.031 and 1.086 um are not multiples of 5 nm, the PCell
draws them as given, and DRC failed on grid; the schematic lengths were snapped to the
grid (under 0.2 % change). The first extraction of the gain cell added 13 fF on the base
and 17 fF on the collector, which pulled the line cutoff under 40 GHz, so the padding
capacitors were shrunk by as much. A solid Metal3 and Metal4 plane in the terminations
broke rule Slt.c and is drawn as 20 um strips with 1 um gaps. Magic reads a cmim's
TopMetal1 about 0.3 um inside the MIM edge, so a strap that met only the GDS edge was
left open and the DC block's top plate lost its port; every TopMetal1 joint now overlaps
a unit by 1 um. A .mag left by an earlier run was loaded and painted over, so each script
deletes its leaf's files first. Metal2 of MID and C 0.24 um from the emitter stripes
added about 2 fF each, and the via rows were moved 1 um away.

4.17 The sp analysis stalled with many ports
--------------------------------------------

The first model bench put an ngspice sp port on each of the core's 16 taps and on each
inductor copy, 33 ports in all, and had not finished its first sp after 12 minutes. In
stand-alone ngspice runs of that deck with two frequencies, the analysis took 11 s with
ten ports and had not finished after 300 s with fourteen, so its cost rises far faster
than the port count. The whole macro keeps its two sp ports, and the block simulations
instead hold every node through a hold branch (1 uF, a noiseless 1 mohm sense resistor
and a source) and take one AC run for each node driven with 1 V, which gives the
Y-matrix as I V^-1. The whole model bench, 22 held nodes and 191 frequencies, took 20 s
at typ.

4.18 Damping resistor counted twice
-----------------------------------

The model bench's first model read 0.25 to 0.3 dB low at every frequency at typ. A
direct nodal solve of the same block Y-matrix with the inductors put back (a scratch
script, run once) matched the transistors exactly, so the fault was in how the blocks
were split. The reading at DOUT holds the 800 ohm damping
resistor as well as the DC block, and the model adds the resistor again across the end
section. It is now taken out of the DC block's DOUT side as it was from cell 6's collector,
and the model agrees within 0.05 dB.

4.19 Tap noise readings held the line inductors
-----------------------------------------------

The model bench's first noise figure was 5.60 dB at typ against 3.94 dB from the
transistors. The line inductors stay between the held taps in the block runs, so each
tap's short-circuit noise reading held the thermal noise of its two inductors, which at
the base taps is larger than the cell's own base noise, and the base and collector noise
were taken as uncorrelated. Each reading now has 4kT Re(y) of its inductors taken out, and the
correlation is solved from the collector reading with the base tap loaded by 50 and by
200 ohm (noiseless). The model then reads 3.942 dB against 3.940 dB.

4.20 A trim code swept from the command line
--------------------------------------------

``signoff sim --at trim_code=0,1,...`` hands the bench codes such as ``0.0``, which the
bench read with int() and stopped on, and a forced code 0 was reported as not forced. The
bench now reads the setting as a number that must be a whole code from 0 to 15
(``forced_code`` in ``vartwa/bench.py``, with tests).

4.21 Compression read before the bias had settled
-------------------------------------------------

The p1db bench first ran each input power for 6 periods of the 5 GHz tone before its
4-period record. Under drive the cells' bias moves and settles with a time constant of
about 45 periods (9 ns), so the short runs recorded the gain before it had fallen to its
steady value. Near the 1-dB point the gain falls by only about 0.2 dB for each dB of
input, so a small error in the gain moves OP1dB several times as far. Each point now runs
120 periods (24 ns) before its record, so that a run twice as long moves OP1dB by less
than 0.05 dB. The table below gives OP1dB at slow on the extracted core of the design
before the floorplan of section 5.1, from ``signoff sim signoff/vartwa.toml p1db --corner
slow --out build/p1db_N`` with N settling periods.

.. list-table::
   :header-rows: 1

   * - Settling periods
     - OP1dB
     - Bench time
   * - 6
     - 6.550 dBm
     - 1.0 min
   * - 40
     - 6.308 dBm
     - 3.5 min
   * - 120
     - 6.117 dBm
     - 10.1 min
   * - 240
     - 6.079 dBm
     - 19.7 min

From 120 to 240 periods OP1dB moves by 0.038 dB. The bench's time-out was raised from 5
to 15 minutes. To keep the run short, the sweep takes -25 dBm for the small-signal gain
and then starts at -12.5 dBm, because the points between never reach the 1-dB point's
interpolation. Each point is a transient of its own from the same trimmed state, so the
shortened sweep gives the same 1-dB point with four runs fewer (5.907 dBm at slow on the
final design with the full grid, in 7.5 min). The slow corner is the longest run, because its lower gain takes its sweep
one point further before the gain has dropped by 1.5 dB.

4.22 Wiring in series with the padding
--------------------------------------

The first view of the new floorplan carried each cell's tap as one resistor and
inductor between the line node and the core's pin (1.4 ohm and 4.7 pH on the base, 0.86
ohm and 23.3 pH on the collector, typical), so the padding capacitors sat behind the
wiring. At slow the least S21 fell from 10.15 to 8.60 dB and the flatness rose to 1.98
dB (``signoff sim signoff/vartwa.toml sp --corner slow --samples 0``, on copies with the
tap resistance set to zero and to its value). A cell's pins land on its padding plates,
and the wiring runs from there to RB and to Q2's collector, so the resistance sits in
series with the devices only. ``vartwa/wiring.py`` now inserts each path at the device
terminal where it ends, and the same run gives 9.36 dB and 1.47 dB.

4.23 mu below 1 with the cascode-base wiring
--------------------------------------------

With the cell's own wiring added to the extraction, mu at the fast corner on code 15 fell
to 0.05 at 35.3 GHz (code 5: 0.95), with RB at 30 ohm. The cascode base reached its
bypass through 8.0 ohm (typical) and 14.6 pH of Metal1 strips 0.24 to 0.6 um wide, in
series with the damping resistor, and an inductive, lossy base turns the cascode's output
conductance negative. Runs at fast on copies of the design (sp bench, ``--samples 0``)
showed that both parts are needed for the failure: without the inductance mu stays below
1 (0.43), with the route's resistance halved it returns to 1.020 with RB at 34 ohm, and at
three quarters of it RB must be 38 ohm. The route was widened to the space its neighbours
leave (1.6 um up to RDMP's ground row, 0.92 um and 1.05 um for the short links), which
gives 5.4 ohm and 13.0 pH (3.9 ohm with the low sheet set of the fast corner), and RB
went back to 38 ohm. mu at fast is then 1.020 on codes 0, 5 and 15, at 60 GHz, and it
stays at 1.020 on all three codes with the whole bypass loop scaled to 0, 10 and 20 pH
(15.7 pH drawn), in the same run on copies of the final design.

4.24 Save lists cut short
-------------------------

ngspice's shared library takes a command of up to 1023 characters, but a save line
longer than about 512 characters loses its tail to stray bytes ("Missing ')'" and "Not
saved!" in the log), and the dc bench then stopped on a missing node. Commands longer
than 1023 characters are refused, and the benches send save lists in lines of at most
500 characters.

4.25 Damping resistor shorted to the plane
------------------------------------------

The first drawing of the new floorplan failed LVS with D6 shorted to VSS. The core's
Metal3 and Metal4 band that joins the damping resistor's ground to cell 6's plane ran
over the resistor's A pad, whose via stack reaches Metal4, and the leaf's own 1 um
clearance in the plane does not reach the core's band. The band now stops 2 um below the
pad, and the resistor's ground comes down to it on a Metal3 strip beside the stack
(``signoff run signoff/vartwa_core.toml --only drc,lvs``: match, zero DRC errors).

4.26 Trim target in the wrong unit
---------------------------------

``python3 -m vartwa.trim READINGS.csv 1.667``, with the target in mA instead of A, picked
code 15, set the range flag and exited with status 0, so a tester script that reads only
the status would have programmed a range end. The procedure checked only that each
current was finite and positive. It now refuses a target or reading outside 0.1 to 10 mA
with status 2 and no code, and a pick flagged out of range exits with status 3 after
printing the code (tests/test_trim.py, with a target and a readings file in mA).

4.27 IREF headroom taken at the cold end only
---------------------------------------------

The row iref_headroom named -40 C alone, while the IREF pin's voltage is highest at 85 C,
where the headroom at 2.25 V is 0.93 to 0.99 V against 0.97 to 1.04 V at -40 C over the
three corners (last ``signoff run``, extracted layout). The row now takes both
temperature ends at 2.25 V, and its worst is 0.929 V at slow and 85 C.

4.28 Hand-copied figures in the datasheet
-----------------------------------------

The datasheet's power-up table gave a ramp V_CE of 1.363 V, copied from a run on the
design before the re-centring, while the row ramp_vce of the current run gives 1.350 V.
Every datasheet table that comes from a bench run is now written by a script from that
run's logs (``doc/bench_tables.py``, with the results, model and pin tables as before),
and ``make results`` writes them all from one sign-off run. The typical curves' band
table had stayed hand-copied and kept the figures of the cell before section 16 after its
plots were redrawn; ``make curves`` now writes it with its group-delay sentence
(``python3 -m vartwa.curves --datasheet``).

4.29 A ringing bypass slowed the transient benches
-------------------------------------------------

With the cascode base's return at 0.6 ohm, the p1db bench at fast did not finish in its
15 minutes in ``signoff run``, and the tran bench at fast took 74 s against 11 s at typ.
The bypass (600 fF) and its loop's 16 pH then ring near 50 GHz with a Q of about 2.5 in
every cell, and the simulator follows that ringing with small steps wherever the signal
excites it. A 2.5 ohm return damps it: the tran bench at fast on a copy of the extraction
took 15 s with 2.5 ohm, 16 s with 4.5 ohm and 81 s with 0.6 ohm, and mu at fast on code 15
holds with the coupling in either sense up to about 5 ohm (section 16.1). RDMP is now a
5 um rsil of 2.5 ohm.

4.30 A stopped layout script left a stale view that the build took
-------------------------------------------------------------------

In one CI run the planted fault vcas_divider_length was not caught: the vce_budget runs
gave no value, because Magic could not write the core's GDS from vartwa_bias_dev.gds. The
fault's build had rewritten that file but kept the bias cell's old .mag files, whose GDS
offsets no longer matched, and had not rebuilt the bias generator or the core. The kit's
PyCell library writes each preprocessed module to the temporary folder under a fixed name
and deletes it after loading. Two KLayout runs at once lose each other's file, and the
loser prints an error on stderr with exit status 0. Fifteen rounds of four KLayout runs at
once in one temporary folder gave the error once. The planted faults are built side by
side, and two of them run KLayout. Tcl's exec takes any stderr output as an error, so a
layout script stops after KLayout has written the devices' GDS (shown with an error
printed on purpose from layout/pcells.py), which fits what the failed build left. Magic
exits 0 when its script stops, and make took the old .mag as built. The fix has two parts:

- Each KLayout run gets a temporary folder of its own (``pcells`` in layout/common.tcl, which
  every leaf script with kit devices calls).
- The Makefile removes a leaf's .mag before its script runs, so a script that stops fails
  the build.

tests/test_layout_build.py runs both: a stopping script with an old .mag fails make and
leaves none, and two leaves' KLayout runs get separate folders that are gone afterwards.
The rebuilt .mag files equal those built before the change, timestamps aside.

4.31 Wide Metal5 plates 0.3 um apart
------------------------------------

In the gain cell, CPC's Metal5 bottom plate (VSS, 11.7 um wide with the PCell's
enclosure of the MIM) stood 0.3 um above CCB's (CBD, 21.2 um wide) over its whole width,
where rule M5.f asks 0.6 um beside a line wider than 10 um over a run of more than 10 um;
the core repeated it in each of its six cells. CPC, its TopMetal1 pad and TopVia2 cuts to
the C strip, and its ground pad with the Via3 and Via4 cuts under it now stand 0.3 um
higher (``layout/vartwa_cell.tcl``), so the plates are 0.6 um apart. CPC's Metal5 ends
0.9 um above the cell's 72 um edge, in the core's empty notch over the row, and the
strip from CPC's TopVia2 to the C pin is 5.4 um (``vartwa/wiring.py``).

The sign-off's DRC did not show it. It runs the kit's KLayout deck, which takes rules
M1.e, M1.f, Mn.e and Mn.f as a separation between a metal and the part of it that is
wider than the rule's width. Run as the sign-off runs it on a test layout, the deck
flagged a 2 um Metal5 line 0.3 um below a 20 um plate over 20 um but not two 20 um plates
0.3 um apart. ``python3 -m vartwa.wide_space GDS`` checks the four rules on each cell
of a GDS file, flat with its subcells, with the kit's values from its rule table: a pair of
facing edges closer than the space, projecting more than the run, where one edge bounds
a wide line over more than the run. ``tests/test_wide_space.py`` runs it on known
layouts and on every cell of the drawn core (``build/layout/vartwa_core.gds``) in ``make
test``. On the core as drawn before the move it found the one place in vartwa_cell at
(12.32, 60.75) and six in vartwa_core, and nothing in the other 60 cells; on the core as
drawn now it finds nothing.

The sp bench at typ (``signoff sim signoff/vartwa.toml sp --corner typ --samples 0``)
on the extraction before and after the move gave S21, S11 and S22 within 0.001 dB and
the flatness 0.3585 and 0.3588 dB. The tables that ``make results`` writes (the README's
and the datasheet's results, with the datasheet's model, parts, supply, supply rejection,
power-up and open-item tables) were written again from a ``signoff run`` after the move.
The other benches were not run again: the datasheet's typical curves and their table,
its stress, control-pin, settling, long-run and yield tables, and the figures in these
notes that name other runs are of the cell as drawn before the move.

5. Layout
=========

5.1 The core
------------

The core is drawn by ``layout/vartwa_core.tcl`` (``make layout``). The six gain cells
stand in one row at a pitch of 80 um, with their base pins G1 to G6 on the row's bottom
edge and their collector pins D1 to D6 on its top edge, so every line inductor joins the
row from outside: the base line's spirals below the row, the collector line's in the
notch above it. At the left end the input DC block (below) and the collector termination
(above, mirrored) form a column 147 um tall, and at the right end the base termination
(below) and the output DC block (above, mirrored) form another. The bias side sits upside
down under the right-hand column, so no tap crosses it. VBB and VCAS rise to the row in
the 59 um gap beside cell 6 (65 um before the cell widened in section 16), which also holds the output damping resistor between D6 and
DOUT. IREF, TRIM3 to TRIM0, TEST and IREP leave on the core's right edge and VCC on its
bottom edge. G0 and GT join the row's bottom edge, DT lies on the notch's left wall at the
collector termination's port and DOUT on its right wall at the foot of the output DC
block's line-side strip. The core's bounding box is 979.7 um by 246.2 um, and its pin
positions are the generated table of the datasheet, section 11. The picture of the core is
``layout/vartwa_core.png`` (``make pictures``).

The pitch is set by the line sections' spirals. ``make spirals`` (``layout/spirals.py``)
draws the kit's inductor PCell for each section value of the macro and prints its size.
The PCell shows a fixed inductance estimate at its defaults only, so the inductance of a
drawn spiral is taken from the current-sheet expression for an octagonal spiral (Mohan
et al., "Simple accurate expressions for planar spiral inductances", section III), which
lies within 6 % of the PCell's two shown estimates (35.2 pH against 33.3 pH for
inductor2, 214.0 pH against 221.5 pH for inductor3). A spiral's two terminals sit 6 to
12 um apart at its foot, so each section reaches the next tap through about 68 um of
TopMetal2 lead 4 um wide, 35 pH over the substrate (the strip form of section 5.5),
which is counted in the section. The
table below gives the run of ``make spirals`` on the final sections (4 um turns, 2.1 um
space).

.. list-table::
   :header-rows: 1

   * - Section
     - Total
     - Spiral
     - PCell, turns
     - Inner diameter
     - Metal outline
   * - Line section
     - 460 pH
     - 425 pH
     - inductor3, 2
     - 50.2 um
     - 70.4 um by 101.4 um
   * - Half section (DT to D1, G6 to GT)
     - 230 pH
     - 192 pH
     - inductor2, 1
     - 71.7 um
     - 79.7 um by 110.7 um
   * - Base end section (G0 to G1)
     - 400 pH
     - 365 pH
     - inductor3, 2
     - 43.9 um
     - 64.2 um by 95.2 um
   * - Collector end section (D6 to DOUT)
     - 420 pH
     - 385 pH
     - inductor3, 2
     - 46.0 um
     - 66.3 um by 97.3 um

A line section's spiral leaves 9.6 um of space to its neighbour at the 80 um pitch, and
the PCell's fill keep-out (about 130 um square) overlaps its neighbour's, which is
allowed. Their coupling is worked out in section 5.9. The half sections
need one turn, 80 um across, because two turns of 3 um cannot be drawn below about
280 pH; they sit beyond the row's ends, the base line's under the gap beside cell 6
and the collector line's above the collector termination, with their longer leads
counted. The base end section's spiral sits one pitch left of LG1, partly under the input
DC block.

The collector taps end at the row's top edge. What is left of each tap is the cell's
own wiring from its devices to its pins, which ``vartwa/wiring.py`` adds to the
extraction (section 5.5): 19.8 pH and 1.55 ohm (typical) from Q2's collector up 41 um of
TopMetal2 to the C pin, and 2.8 pH and 2.78 ohm from the padding plate under the B pin
to RB. A cell's pins land on its padding capacitors' plates, so the padding sees none of
it. The terminations' paths lie in the core's wiring and their own, in series with
their resistors, and the core's script prints them
with the strip inductance of a microstrip (Hammerstad's closed forms of Z0 times the
square root of the effective permittivity over c, for a strip much longer than its
height over a continuous plane) and Grover's partial inductance of a straight bar for the
via stacks. The macro carries them between the line nodes and the core's pins, from
``make layout`` (lines "tap:" of build/layout/vartwa_core.log, where the lines "cell:"
repeat the cell's own paths from ``vartwa/wiring.py``).

.. list-table::
   :header-rows: 1

   * - Tap
     - Path
     - Typical
     - High
     - Low
     - Inductance
   * - GT
     - 37 um of TopMetal1 in the gap, the termination's line-end stack, and its
       capacitor stack beyond the resistor
     - 2.219 ohm
     - 4.462 ohm
     - 1.252 ohm
     - 14.7 pH
   * - DT
     - the termination's line-end and capacitor stacks
     - 2.052 ohm
     - 4.267 ohm
     - 1.113 ohm
     - 4.5 pH

G0 and DOUT land on a DC block's line-side strip, which is joined to its plate all
along, so they carry nothing. The sp bench prints S21 at 22 GHz (1.1 times the band
edge), where tap inductance would show first; the figures are in section 11.

The core is signed off alone by ``signoff run signoff/vartwa_core.toml``: zero DRC
errors in the kit's deck (with ``tests/test_wide_space.py`` for the wide-line spacing
rules, section 4.31), an LVS match against ``design/spice/vartwa_core.spice`` over
the leaves, and rows on the core's quiescent currents from ``benches/core.sp``. The
planted layout fault ``tests/faults/core_vcas_bridge.patch`` leaves one Metal2 bridge of
the VCAS bus out and is caught by LVS.

5.2 Ground and supply
---------------------

Ground is a Metal3 and Metal4 plane. Each leaf carries its own share, and the core joins
them in bands of 18 um, because rule Slt.c allows no metal wider than 30 um without a
slit. A TopMetal2 strap 25 um wide runs along the row's bottom edge over the cells and
the base termination, tied to the plane by a via stack under each cell and in each gap.
VSS pins are drawn on the strap at the row's left end, in each of the five gaps between
cells and at the core's right edge, and on the collector termination's plane at the
core's left edge, so the chip's ground lands along the whole row.

The core's script works out the shared ground resistance by nodal analysis of the plane
and the strap at the drawn pins, with each cell's current injected through its emitter
resistor's own via rows, and the supply resistance from the VCC pin to the bias side's
bus. Sheet and via resistances are the typical, high and low sets of the kit's
extraction rules, taken at the typical, slow and fast corners (section 5.5), and the cuts
of each via level are counted as Magic writes them (section 5.8). The table
below gives the run of ``make layout`` (lines "ground:" and "supply:" of its log). The
macro carries the shared ground and the supply between the core's pins and the ports,
with the set of the run's resistor corner, and each cell's via rows go into the
extraction with the rest of the cell's wiring.

.. list-table::
   :header-rows: 1

   * - Path
     - Typical
     - High (slow)
     - Low (fast)
   * - Shared ground, worst cell node to the VSS pins
     - 0.0125 ohm
     - 0.0224 ohm
     - 0.0071 ohm
   * - Each cell's emitter via rows to the plane
     - 0.375 ohm
     - 0.833 ohm
     - 0.208 ohm
   * - Supply, VCC pin to the bias side's bus
     - 0.1777 ohm
     - 0.3644 ohm
     - 0.0933 ohm

The cells' nodes sit 0.43 to 0.45 mV/mA above the pins at typical, evenly along the row.
Magic's resistance extraction of the core is recorded in section 5.6.

The wires that carry DC are sized to the kit's average current-density limits as its
tech LEF gives them (Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um),
as the core's script prints them. IREP carries the replica's whole current in test mode,
up to 2.6 mA at the fast corner on code 15, so it is 2 um wide in the replica, the bias
side and the core.

.. list-table::
   :header-rows: 1

   * - Wire
     - Layer
     - Narrowest width
     - Current
     - Density (mA/um)
   * - Ground strap
     - TopMetal2
     - 25 um
     - 20.2 mA
     - 0.81
   * - Collector tap
     - TopMetal2
     - 4.6 um
     - 4.5 mA (code 15)
     - 0.98
   * - VCC strap
     - TopMetal1
     - 30 um
     - 3.0 mA
     - 0.10
   * - IREP line
     - Metal2
     - 2.0 um
     - 2.6 mA (test mode, fast, code 15)
     - 1.30
   * - VBB and VCAS lines
     - Metal2
     - 0.6 um
     - 0.1 mA
     - 0.17

5.3 The bias side
-----------------

The bias generator, the DAC and the replica are drawn as one block, vartwa_biasgen
(160 um by 88.2 um), whose schematic is the subcircuit in ``design/spice/vartwa_biasgen.spice``
over the three leaves. One block is needed because the matched devices belong to
different leaves: the four reference HBTs and the replica's four common-emitter and four
cascode HBTs sit in one row of shared substrate rings, in the order R E C C E R R E C C E
R, so that each kind is centred on the middle, with their 129 ohm emitter resistors below
them. The DAC's legs, the always-on leg and the IREF diode are 0.86 um by 4 um unit
fingers in a point-symmetric array of four rows with a dummy at each end of every row.
The three leaf scripts draw the DAC array, the PMOS mirror with the VCAS divider, and the
replica's switches. The block's script draws the matched row, RBR, the two MIM
capacitors and the wiring between the parts, and the flat extraction of the whole block
is compared with the subcircuit by LVS.

Signals run on Metal1 and Metal2. Metal3 carries VSS only, as a plane with slits over
the DAC and the matched row, so the core's ground plane can be drawn over the block. The
two MIM top plates come down to Metal2 through stacks, and the plane must keep clear of
their Metal3 and Metal4 pads, 2 um squares centred at (131, 44) for VCAS and (143.5,
18.5) for CBR. The wires that carry DC are sized to the kit's current densities (1 mA/um
on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via): 2.4 um for the VCC bus, 1.2 and
1.0 um for VBB, 1.0 um for MID and COL, 2.0 um for IREP, and 0.6 um for each HBT's collector and
emitter.

The block's pins are listed below, in its own coordinates with the origin at the lower
left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Label (um)
     - Edge
   * - VCC
     - Metal2, bus from x = 1 to 157, y = 85.8 to 88.2
     - (61.0, 88.0)
     - top
   * - VBB
     - Metal2
     - (0.2, 72.5)
     - left
   * - IREF
     - Metal2
     - (1.0, 0.2)
     - bottom
   * - TRIM0, TRIM1, TRIM2, TRIM3
     - Metal2
     - (80.97, 0.2), (83.97, 0.2), (86.97, 0.2), (90.38, 0.2)
     - bottom
   * - TEST
     - Metal2
     - (159.8, 65.4)
     - right
   * - IREP
     - Metal2
     - (159.8, 54.5)
     - right
   * - VCAS
     - Metal2
     - (159.8, 79.0)
     - right
   * - VSS
     - Metal3
     - (10.5, 52.5), (40.5, 52.5), (70.5, 52.5), (50.5, 30.5)
     - plane from x = 2.8 to 96.4, y = 6 to 67.8

The block is signed off by ``signoff run signoff/vartwa_biasgen.toml`` (DRC, LVS,
extraction with wiring resistance, and rows on the replica current and the trim span
from ``benches/biasgen.sp``). On the extraction the replica reads 1.69 mA (typ),
1.50 mA (slow) and 1.88 mA (fast) at code 7 with VBB unloaded, and codes 0 and 15 give
0.687 to 0.689 and 1.350 to 1.354 of it.

5.4 The RF leaves
-----------------

The gain cell (29.2 um by 72 um since section 16), the two terminations (223.7 um by 74.5 um) and the
DC block (222.1 um by 71.1 um) are signed off alone by ``signoff run
signoff/vartwa_rf.toml``, with rows from ``benches/cell.sp``, ``bterm.sp``, ``cterm.sp``
and ``dcblock.sp`` on the extraction. Each cell carries a full-area ground plane on
Metal3 and Metal4 with holes for its via stacks, the base input on TopMetal1 at the
bottom edge and the collector output on TopMetal2 at the top edge. The damping resistor
is a leaf of its own (vartwa_damp) with both ends on TopMetal2.

5.5 Wiring of the gain cell
---------------------------

The gain cell's own wiring is worked out from its drawing (``layout/vartwa_cell.tcl``)
and carried in the extracted core by ``vartwa/wiring.py``, because Magic's resistance
extraction places the HBT terminals at the wrong points (section 5.6). Sheet
resistances and the resistance of one via cut are those of Magic's extraction rules for
the kit, whose typical set and high-end and low-end sets are listed below and kept in the
geometry table (section 5.8). The kit's
tech LEF repeats the high-end set. The high set belongs to the slow corner (res_wcs)
and the low set to the fast corner (res_bcs), and ``wiring.corner_of`` reads which one
a bench header selects.

.. list-table::
   :header-rows: 1

   * - Layer
     - Typical
     - High
     - Low
   * - Metal1 (ohm/sq)
     - 0.110
     - 0.135
     - 0.085
   * - Metal2 to Metal5 (ohm/sq)
     - 0.088
     - 0.103
     - 0.073
   * - TopMetal1 (ohm/sq)
     - 0.018
     - 0.021
     - 0.015
   * - TopMetal2 (ohm/sq)
     - 0.011
     - 0.0145
     - 0.0075
   * - Via1 to Via4 (ohm a cut)
     - 9
     - 20
     - 5
   * - TopVia1 (ohm a cut)
     - 2.2
     - 4.0
     - 1.0
   * - TopVia2 (ohm a cut)
     - 1.1
     - 2.2
     - 0.5

Each path is a sum of metal squares and via rows, a row counting as one cut divided by
the number of its cuts that carry the current side by side. The cut counts are those in
the GDS that Magic writes from the drawn cut areas: 48 in each 19.6 um row of Via1 to
Via3, 49 in each level of a 3.4 um via stack, 63 in each of Via2 to Via4 of the
collector stack, 12 TopVia1 and 2 TopVia2 there, and 28 Via2 in the damping resistor's
ground row, which stops short of the collector stack's cut in the plane. A strip that is
fed at one end and hands its current on evenly along its length counts a third of its
squares (Q2's base contact strip, RB's 0.3 um contact head). The contact rows of the
poly resistors are left out, because the kit's rppd model holds them. The elements and
their values are listed below, with the terminal where each is inserted.

.. list-table::
   :header-rows: 1

   * - Element
     - Path
     - Inserted at
     - Typical (ohm)
     - High (ohm)
     - Low (ohm)
   * - emitter
     - Q1's 64 finger cuts, emitter Metal2, RE's top row, RE's ground rows of Via1 and Via2
       at y 11.0 to 11.45 onto the Metal3 plane
     - RE's ground end
     - 0.787
     - 1.660
     - 0.460
   * - damping
     - CCB's bottom plate, stack from Metal5 to Metal1, strap over RDMP's width, RDMP's
       ground row (48 Via1, 28 Via2)
     - RDMP's ground end
     - 1.489
     - 3.056
     - 0.889
   * - cascode_base
     - Q2's base contact strip (0.24 um), the rising line (1.6 and 1.0 um) and the link
       (1.05 um) on Metal1, stack to TopMetal1, onto CCB's top plate
     - Q2's base
     - 5.401
     - 7.503
     - 3.937
   * - base
     - B pin on TopMetal1, stack to Metal1, 0.4 um strap, RB's contact head fed at its
       left end
     - RB's B end
     - 2.784
     - 4.290
     - 1.917
   * - collector
     - Q2's collector row (35 Via1), Metal2, stack to TopMetal2, 4.6 um TopMetal2 strip to
       the C pin
     - Q2's collector
     - 1.553
     - 3.129
     - 0.811
   * - collector_pad
     - CPC's four TopVia2 and the strip from there to the C pin
     - CPC's top plate
     - 0.288
     - 0.567
     - 0.134

Of the emitter path, RE's ground rows alone give 0.375 ohm (typical), 0.833 ohm (high)
and 0.208 ohm (low), and RDMP's ground row alone 0.532, 1.158 and 0.302 ohm. The base
path holds 0.98 ohm in its stack and 1.21 ohm in RB's contact head, and the collector
path 0.55 ohm in its two TopVia2 cuts.

The cascode-base bypass loop runs from Q2's base through CCB and RDMP to the plane,
and its wiring inductance is worked out segment by segment against the Metal3 and
Metal4 plane, which carries the return directly above the Metal1 parts and below the
top-metal parts. Heights and thicknesses are those of the process specification
(section 5.8). A strip uses Wheeler's narrow-strip form (width at most the gap) or
Hammerstad's wide-strip form, with the strip's thickness added to its width, and a strip
fed at one end counts a third of its length. A via stack through a cut in the plane uses Grover's partial self-inductance
of a straight bar (mean distance 0.447 times the side), which is an upper bound because
the return runs round the cut's edge. The capacitor's bottom plate counts as a sheet
0.785 um over Metal4, mu0 times height per square of its current path. The segments are
listed below.

.. list-table::
   :header-rows: 1

   * - Segment
     - Form
     - Size (um)
     - Inductance (pH)
   * - Q2's base contact strip
     - strip, fed at one end
     - 0.24 wide, 1.57 under the plane, 14.9 long
     - 2.96
   * - Metal1 to the rising line
     - strip
     - 0.24 wide, 0.6 long, then 0.92 wide, 2.4 long
     - 1.45
   * - Rising line
     - strip
     - 1.6 wide, 7.1 long, then 1.0 wide, 5.2 long
     - 4.98
   * - Link to the stack
     - strip
     - 1.05 wide, 4.3 long
     - 1.88
   * - Stack from Metal1 to TopMetal1
     - bar
     - 5.39 high, 3.4 square
     - 1.32
   * - TopMetal1 onto CCB
     - strip
     - 3.4 wide, 1.88 over the plane, 1.5 long
     - 0.41
   * - CCB's bottom plate
     - sheet
     - 0.785 over Metal4, 1.4 squares
     - 1.38
   * - Stack from Metal5 to Metal1
     - bar
     - 4.05 high, 3.4 square
     - 0.82
   * - Strap over RDMP's width
     - strip
     - 1.6 wide, 1.25 long weighted by current
     - 0.47

The loop holds 15.7 pH, 13.0 pH of it between Q2's base and CCB and 2.7 pH between
CCB and the plane, and it resonates with CCB's 600 fF near 52 GHz. The route was
widened to these figures from 8.0 ohm and 14.6 pH (section 4.23). The Metal1 segments
dominate, and the estimate is good to about 30 %. The two parts are inserted where they
lie, in series with the cascode_base and damping resistances, because CBD carries 43 fF
to the plane that would bypass an inductance placed whole at RDMP's ground end.

The cell's own share of the taps is inserted with the base and collector paths: 19.8 pH
on the 41 um TopMetal2 strip from Q2's collector stack to the C pin (a strip 4.6 um
wide, 6.7 um over the plane, and a bar for the stack) and 2.8 pH from the padding plate
to RB. The matched row's emitter paths (the PCell's eight cuts, a 0.6 um Metal2 strip,
two Via1 cuts, 5.5 um of Metal1 and a 2 um ground row) give 10.7 ohm on each 129 ohm
resistor (typical; 22.3 high, 6.3 low), about half as much again, for its size, as a
cell's 0.79 ohm on 16 ohm, and ``vartwa/wiring.py`` adds them too, so that the mirror
sees both sides. ``python3 -m vartwa.wiring`` prints every value.

5.6 The resistance-extracted view
---------------------------------

``make rcview`` runs the sp bench at typ and slow on the core extracted by Magic with
wiring resistance (``benches/rcview.toml``, ``parasitics = "rc"``), once as drawn and
once on a copy of the core whose only VSS label is the strap's pin at the row's left end,
and classifies both extractions with ``python3 -m vartwa.rcview classify``. Those runs
take ``VARTWA_RC_VIEW=1``, so the cells' computed wiring is not added a second time, but
the macro's termination paths, ground and supply stay in, and Magic uses the typical
sheet values at every corner. A run takes about 100 s in place of 15 s. The final design
gives 3,699 resistors as drawn (3,175 with the port moved), of which VSS holds 109 under
1 ohm, 598 from 1 to 100 ohm, 880 from 100 ohm to 100 kohm and 996 of 100 kohm and
more, the substrate paths between pieces of the ground. Each cell's emitter holds one
resistor of 1.67 ohm, its base two of 0.01 and 3.9 ohm and one of 133 ohm (RB's body),
and its collector five under 1 ohm (2.1 ohm in all). The table below gives the sp
figures of that run beside the view the rows use.

.. list-table::
   :header-rows: 1

   * - View
     - Least S21, typ (dB)
     - Flatness, typ (dB)
     - Least S21, slow (dB)
     - Flatness, slow (dB)
     - Cell current, typ (mA)
   * - Capacitance extraction with the drawn wiring added (the rows' view)
     - 11.66
     - 0.65
     - 9.51
     - 1.35
     - 3.437
   * - Resistance extraction as drawn
     - 10.86
     - 0.99
     - 8.95
     - 1.72
     - 3.284
   * - Resistance extraction, VSS port on the strap
     - 10.95
     - 0.99
     - 9.00
     - 1.72
     - 3.345

Magic reduces each net to a network between device terminals, and three of its choices
are artefacts of the extraction rather than of the drawing. The VSS port lands on one
label, so every cell's return runs to that point. An HBT has no terminal of its own in
the network and joins its net at one point, so Q1's emitter enters at finger 1 and one
finger's eight cuts carry all eight fingers' current (1.67 ohm against 0.41 ohm worked
out from the drawing). Each rppd terminal is a point at the middle of its contact head,
which adds the head's spreading that the kit's model already holds. A bisection on
copies of the extracted netlist of the design before the present floorplan (typical
corner and slow) split the loss: the port was worth 0.59
and 0.44 dB of least S21, the emitter terminal 0.42 and 0.35 dB, substrate resistors of
100 kohm and more nothing, and the terminations' taps 0.13 and 0.07 dB of S21 and 0.28
and 0.32 dB of flatness. On the present floorplan the chip's ground lands along the whole
row, so the port is worth only 0.09 dB (typ), and the emitter terminal, which also sets
the cell current 4 % low against the replica, accounts for most of what is left. The
rows therefore use the capacitance extraction with the wiring worked out from the
drawing (section 5.5), and the 'tool:' row of signoff/pending names the artefacts.

5.7 Thermal offset of the matched row
-------------------------------------

The trim reads the replica, and the cells' current follows the reference HBTs through
the mirror. Both sit in the matched row of the bias side, under the base termination,
while the cells dissipate 47 mW at least 120 um away. The kit's npn13G2 models each
HBT's heating of itself (3.26 kK/W (4/Nx)^0.9, 1.75 kK/W for a cell's Nx = 8 device),
but SPICE has no heating of one device by another. The cells therefore run warmer than
the reference by more than the model knows, and their current at the trimmed code is
higher than the replica reading implies. The difference is estimated by hand below and
applied to the cells as a temperature offset in one run. The estimate and the runs were
made on the floorplan of section 5.1 before the cell was re-centred (section 11), which
moved no device of the cells or the matched row.

Each heat source is taken as a point on the surface of a silicon half-space, which
raises the temperature at a distance r by dT = P / (2 pi k r), with k = 149 W/(m K) at
25 C (148 W/(m K) at 300 K, falling as T^-1.3). A cell's dissipation is split equally
between its two HBTs, and each HBT is spread over its eight emitter fingers at a
1.85 um pitch. A device's rise is the mean over its own fingers of the terms of every
other source. Its own term is left out, because the model holds it. The nearest source
to the row is the mirror's output device MP1, 16 um below it, which carries the
reference current, so it is counted with the four reference HBTs. The sources are listed
below in the core's coordinates, with their dissipation at the trimmed code from
``signoff sim -j 2 signoff/vartwa.toml dc --corner typ`` on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Source
     - Position (um)
     - Dissipation (mW)
   * - Cell k, xq1 and xq2
     - fingers from x = 272.9 + 80 (k - 1) to 285.9 + 80 (k - 1), at y = 20.33 and 26.54
     - 8.04, 7.92, 7.83, 7.76, 7.71, 7.69 (cells 1 to 6), half in each HBT
   * - References R1 to R4
     - x = 767.0, 796.0, 801.8, 830.8, at y = -70.5
     - 0.36 each, 0.42 mA at 0.84 V
   * - MP1
     - 66 fingers at a 1.38 um pitch from x = 762.7 to 860.5, at y = -86.5
     - 2.7, about 1.7 mA at VCC less VBB (2.5 V less 0.897 V)

The four references carry half a cell's current, 1.69 mA at the trimmed cell current of
3.382 mA, and MP1 adds the cells' base currents. The rises found are given in the next
table. For the references the bias side is MP1 and the other three references.

.. list-table::
   :header-rows: 1

   * - Device
     - Other HBT of the cell (K)
     - Other cells (K)
     - Bias side (K)
     - Total (K)
   * - Cells 1 and 6
     - 0.55, 0.52
     - 0.24, 0.24
     - 0.01, 0.03
     - 0.79, 0.79
   * - Cells 2 to 5
     - 0.52 to 0.54
     - 0.32 to 0.35
     - 0.01 to 0.02
     - 0.86 to 0.89
   * - References R1 and R4
     - ..
     - 0.20, 0.16
     - 0.11, 0.13
     - 0.31, 0.29
   * - References R2 and R3
     - ..
     - 0.18, 0.18
     - 0.19, 0.19
     - 0.37, 0.37

The cells' HBTs rise by 0.848 K on average and the references by 0.336 K, so the cells
run 0.51 K above the reference (0.45 K at cell 6 to 0.55 K at cell 3). Most of the
cells' rise comes from the other HBT of the same cell, 6.2 um away, which no floorplan
changes. The cells' heating falls from 0.20 K at R1 to 0.16 K at R4 along the row, and
the replica's common-emitter devices, interleaved with the references, take the same
0.18 K on average, so the trim itself sees no part of the offset. On a die whose back is
held at ambient the far terms are smaller than the half-space gives once the distance
nears the die's thickness, which lowers the cells' heating of the row and of one another
together.

The dc bench takes the offset from ``VARTWA_CELL_DTEMP`` and sets it as dtemp on both
HBTs of every cell after the trim, so the replica readings and the code are those of the
plain run. The offset also holds at the 2.5 V and 25 C point of the drift. The runs are
listed below, all on the extracted layout at the typical corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Condition
     - Code
     - Cell current (mA)
     - Change (%)
   * - ``signoff sim -j 2 signoff/vartwa.toml dc --corner typ``
     - 2.5 V, 25 C
     - 7
     - 3.38162
     - ..
   * - the same with ``VARTWA_CELL_DTEMP=0.51``
     - 2.5 V, 25 C
     - 7
     - 3.39568
     - +0.42
   * - the same with ``--at temp=25 --at vdd=2.5`` and ``VARTWA_CELL_DTEMP=1``
     - 2.5 V, 25 C
     - 7
     - 3.40919
     - +0.82
   * - ``signoff sim -j 2 signoff/vartwa.toml dc --corner typ``
     - 2.75 V, 85 C
     - 7
     - 3.42496
     - ..
   * - the same with ``--at temp=85 --at vdd=2.75`` and ``VARTWA_CELL_DTEMP=0.73``
     - 2.75 V, 85 C
     - 7
     - 3.44484
     - +0.58

The trim readings of every run with the offset equal those of the plain run. The model
moves the cells' current by 0.82 % a kelvin, a third of the 2.5 % a kelvin of the usual
hand rule for 16 ohm of degeneration. The 0.73 K of the hot end is the 0.51 K scaled by
the cells' dissipation (52.6 mW at 2.75 V and 85 C in the plain run) and by k, which
falls to 118 W/(m K) at 85 C.

The offset raises the trimmed cell current by 0.42 % at the trim conditions and by
0.58 % at the hot end, a seventh of the bias_drift budget of 4 % and an eighth of a DAC
step (4.5 %). The row therefore stays where it is, and the offset is recorded here. The
largest drift of the plain run (1.49 % at 2.75 V and -40 C) and the hot end's offset
together come to 2.1 %. The decision holds at the hand rule's 2.5 % a kelvin too, which
would give 1.8 % at the hot end and 3.3 % with that drift. With the bias side above the
cells at a 30 um pitch, the same estimate gave 0.86 K and the same run +0.70 %, because
the cells then heated one another more.

5.8 The wiring geometry table
-----------------------------

The layer stack, the kit's sheet and via resistances, the rule by which Magic places via
cuts and the cell pitch are kept in one table, ``layout/vartwa_core_geometry.txt``, with
a name, a value, a unit and a comment on each row. The core's script reads it through
``layout/geometry.tcl``, and ``vartwa/wiring.py`` and ``layout/spirals.py`` through
``wiring.read_geometry``. A row without a unit, a value that is not a plain number, a
row given twice or a missing row stops both readers, so ``make layout`` leaves no core
drawing and ``vartwa.wiring`` cannot be imported. The Python reader also refuses an
unknown name and a wrong unit.

Heights are those of the process specification (section 2.16, Layer Thickness Values),
counted from the floor of the shallow trench as the kit's KLayout 2.5D stack and its ITF
file count them. The kit's tech LEF gives lower heights and thinner metals (TopMetal2 at
11.16 um, Metal2 to Metal5 0.45 um thick), and ``vartwa/wiring.py`` had used them. Via
cuts are counted as Magic's GDS output places them in the cut area that the stack
procedures draw: the size, space and border of each level, with a space of 0.29 um for
Via1 to Via4 in an area wider than 1.42 um both ways. Every count by this rule equals the
count in the GDS of the core (termination, ground and VCC stacks and the cells' emitter
ground rows). The values that the core's script and ``vartwa/wiring.py`` kept apart are
listed below with the value now used.

.. list-table::
   :header-rows: 1

   * - Value
     - Core script
     - wiring.py
     - Now
   * - TopMetal2 bottom (um)
     - 11.23
     - 11.16
     - 11.23
   * - TopMetal1 bottom (um)
     - 6.43
     - 6.16
     - 6.43
   * - Plane top, Metal4 (um)
     - 4.55
     - 4.33
     - 4.55
   * - Metal1 bottom and thickness (um)
     - 1.04
     - 0.93 and 0.40
     - 1.04 and 0.42
   * - Metal2, Metal3 and Metal5 bottoms (um)
     - 2.00
     - 1.88, 2.88, 4.88
     - 2.00, 3.03, 5.09
   * - Metal5 thickness (um)
     -
     - 0.45
     - 0.49
   * - Via1 to Via4 cuts a level in a 3.4 um stack
     - 64
     - 49
     - 49
   * - Cuts in a cell's emitter ground row
     - 47
     - 48
     - 48
   * - TopVia1 cuts in the VCC stack
     - 68
     -
     - 34

The figures that moved are given below, from ``make layout`` and ``python3 -m
vartwa.wiring``. The tap inductances and every resistance of the cell's own paths are
unchanged, and the drawing and its extraction are identical.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - GT tap, typical, high and low (ohm)
     - 1.875, 3.697, 1.061
     - 2.219, 4.462, 1.252
   * - DT tap, typical, high and low (ohm)
     - 1.708, 3.502, 0.921
     - 2.052, 4.267, 1.113
   * - Shared ground, typical, high and low (ohm)
     - 0.0105, 0.0187, 0.0060
     - 0.0125, 0.0224, 0.0071
   * - Each cell's emitter via rows, typical (ohm)
     - 0.383
     - 0.375
   * - Supply, typical, high and low (ohm)
     - 0.1115, 0.2303, 0.0598
     - 0.1777, 0.3644, 0.0933
   * - Cell wiring inductance: collector, base, cascode base, damping (pH)
     - 20.01, 2.74, 12.92, 2.62
     - 19.84, 2.82, 12.99, 2.67

On the extracted layout (``signoff sim signoff/vartwa.toml sp --corner typ,slow,fast
--samples 0``) the flatness at slow rose from 1.35 to 1.41 dB and S22 at slow from
-10.61 to -10.49 dB, while least S21 and mu moved by less than 0.04 dB and 0.001. The
terminations' taps account for the flatness, because the same run with the old tap
resistances gives 1.35 dB. RT and RD were shortened by the typical tap path of section
11, so each termination now stands 0.34 ohm above its aim at typical (42.6 and 44.4 ohm
with their taps).

5.9 Mutual inductance of the line spirals
-----------------------------------------

The spirals sit 9.6 um apart in each row, so each section couples to its neighbours, and
the sign-off view carries that coupling as K elements on the sections' main windings.
``vartwa/coupling.py`` computes it from filaments. Each turn is a closed regular octagon
at its centreline, with its flats facing x and y as the PCell draws it. This was checked
in KLayout by listing the TopMetal2 polygons of a 50.2 um inductor3, whose turns' edges lie
at 25.1 and 29.1 um and at 31.21 and 35.21 um from the centre with 45-degree corners, so the
centrelines are 54.2 and 66.4 um across. Both turns carry the section current in one
sense, and the leads, the crossovers and the centre tap's stub are left out. M of two
filaments is the Neumann integral, taken segment by segment with eight Gauss-Legendre
points on pieces no longer than half the least distance between the two filaments, and M
of two sections is the sum over their turns. k is M over the square root of the two
sections' values from the macro's header (lsec, lsec/2, lendg and lendd), which count the
leads, so it is about 8 % below a k taken on the spirals' own 425 pH.

The placement is ``layout/spirals.csv`` (datasheet, section 7.1). The PCell's feeds were
read in KLayout too: the left terminal's TopMetal1 strip reaches the inner turn's left half
through TopVia2 cuts, and that half runs up its left side, away from the terminals. Every
section is entered at its left terminal, so a base spiral (terminals up) carries its
current anticlockwise and a collector spiral (terminals down) clockwise. The two rows
therefore couple with a positive k, and the spirals within a row with a negative k. The
inductance matrix of the 14 sections is checked to be positive definite.

The unit cases in ``tests/test_coupling.py`` compare two coaxial circular loops, drawn as
240-sided polygons, with Maxwell's formula (complete elliptic integrals by the
arithmetic-geometric mean) within 1 %, and two parallel straight filaments with the
closed form within 1e-6. They also check that reversing one loop flips the sign, that the
order of a pair leaves M alone, that a garbled, incomplete or overlapping placement fails,
and that the placement keeps its rules at the taps of the drawn core. The largest values
are given below from ``python3 -m vartwa.coupling``.

.. list-table::
   :header-rows: 1

   * - Pairs
     - M (pH)
     - k
   * - Neighbours, LG1 to LG5 and LD1 to LD5
     - -11.92
     - -0.0259
   * - LG5 and LG6 (half section)
     - -11.69
     - -0.0359
   * - LD5 and LD6 (collector end section)
     - -10.76
     - -0.0245
   * - LG0 and LG1 (base end section)
     - -8.94
     - -0.0208
   * - One section apart
     - -0.99
     - -0.0022
   * - Base and collector spirals of one cell
     - +0.40
     - +0.0009

With the spirals' own 425 pH the neighbours' k is -0.028 and the k one section apart
-0.0023, as in the filament estimate of the design review. That estimate also gave -0.003
to -0.0012 between the rows, with every spiral in one sense and the turns 5 um from the
row. Here the PCell's terminals (31 um) lie between the row and the turns, so the rows'
centres are 214 um apart, and the rows carry their currents in opposite senses.

The main windings had to move inline into ``.subckt vartwa``, because ngspice couples only
inductors of the subcircuit that holds the K line. Each section is now its main winding
(lmain times its value) and the loss subcircuit ``vartwa_lloss`` in series, which together
equal ``vartwa_lline``. The skin-effect form swaps in ``vartwa_lloss_skin`` and sets lmain
to 0.939, the main winding's share in that form. The runs below are the sp bench at the
three corners with the coupling as drawn, mirrored (``VARTWA_SPIRAL_SENSE=mirrored``) and
off (``signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j 2``,
extracted layout). The view with the coupling off gives exactly the figures of the macro
before the change at typ.

.. list-table::
   :header-rows: 1

Codes 0 and 15 at the fast corner come from the same runs, where the row mu_code_ends forces
the code through SIGNOFF_TRIM_CODE.

   * - Corner, code
     - Sense
     - Least S21 (dB)
     - Flatness (dB)
     - S11 (dB)
     - S22 (dB)
     - Least mu, at (GHz)
   * - typ, 7
     - drawn
     - 11.82
     - 0.50
     - -11.48
     - -10.56
     - 1.0182 at 60
   * - typ, 7
     - mirrored
     - 11.79
     - 0.52
     - -11.42
     - -10.57
     - 1.0182 at 60
   * - typ, 7
     - off
     - 11.66
     - 0.65
     - -11.17
     - -10.36
     - 1.0184 at 60
   * - slow, 10
     - drawn
     - 9.68
     - 1.26
     - -12.11
     - -10.92
     - 1.0169 at 60
   * - slow, 10
     - mirrored
     - 9.65
     - 1.27
     - -12.14
     - -11.00
     - 1.0169 at 60
   * - slow, 10
     - off
     - 9.51
     - 1.35
     - -12.02
     - -10.61
     - 1.0170 at 60
   * - fast, 5
     - drawn
     - 13.59
     - 0.47
     - -10.34
     - -9.30
     - 1.0201 at 60
   * - fast, 5
     - mirrored
     - 13.59
     - 0.51
     - -10.33
     - -9.23
     - 1.0202 at 60
   * - fast, 5
     - off
     - 13.62
     - 0.58
     - -9.81
     - -9.02
     - 1.0203 at 60

The coupling raises the least S21 by 0.17 dB at typ and slow and lowers it by 0.03 dB at
fast. It brings the flatness down by 0.10 to 0.15 dB and S22 at fast down by 0.28 dB. The
mirrored sense keeps most of that (S22 at fast -9.23 dB). mu holds in every case, with its
least value at 60 GHz, the sweep's end. The design review's case of mu 0.947 at 33.6 GHz
on code 15 at fast was not found. With the turns placed 5 um from the row as in the
review (base-to-collector k of up to 0.0025), the fast runs on codes 0, 5 and 15 gave mu
of 1.0201 to 1.0202 in either sense as well.

The model bench holds every tap for its block runs and takes each inductor's own branch
out of the held Y-matrix, so a mutual term between two sections would stay in the core.
Run with the coupling in place, the model missed the transistors' S21 by 10.5 dB at 1 GHz
and gave S11 of +4.0 dB. The block runs therefore switch every K off while the taps are
held (``alter k.xdut.NAME = 0``) and restore it afterwards, on the same session. The model
itself has no coupling. At typ the model's figures are then those of the uncoupled view,
and its S21 differs from the coupled transistors' by 0.26 dB at 6.1 GHz (0.034 dB with the
coupling off), against the row's 1 dB (``signoff sim signoff/vartwa.toml model --corner typ
--samples 0``, extracted layout).

The settle bench crashed ("corrupted double-linked list", a bus error) or failed its
re-read with the K lines in place. Under valgrind, ngspice 45 reads and writes 8 bytes of
freed memory at the start of every transient and during DC sweeps whenever a deck holds K
elements and the kit's npn13G2. Two coupled inductors with
one npn13G2 show it, while the same deck without the K line, or with a diode in place of
the HBT, is clean, and setting k to 0 does not help. op, ac, sp and noise were clean,
including the sp and noise benches' own command sequences on the schematic. The tran,
p1db, dc, stress and settle benches therefore run on a copy of the macro without the K
lines, which changes no DC figure.

6. Simulator messages
=====================

Two messages appear in the ngspice logs of most runs. Both come from Newton iterates
of an operating point that has not converged yet, and neither changes a figure. The
findings below were made on the schematic at the typical corner, for all 16 codes with
TEST high and low, with ngspice 45 run on the bench's deck.

6.1 Temperature limiting function received NaN
----------------------------------------------

The kit's npn13G2 is a VBIC model (level 9) with self-heating on (selft = 1, thermal
resistance 3.26 kohm (4/Nx)^0.9). ngspice limits the change of each device's temperature
rise between Newton iterations, and prints this message when the rise or its previous
value is NaN. It then sets the rise to zero and marks the iteration as not converged.
The message is printed once a process, so a bench shows it at its first operating point
only.

It arises in the operating point that starts every analysis (op, and the one that sp,
noise and tran run first), at the first Newton iterate after the junction-initialised
load, before gmin stepping starts (in the DAC deck at the slow corner, in the first
gmin steps, see section 6.2). At that starting point every MOS device is off, and
two nodes have no other DC path: the IREF pin, into which the chip's current flows
towards the diode-connected sg13_hv_nmos of the bias generator, and the replica's
inverted TEST node. The first solution puts them far out of range, the device equations
overflow, and the next iterate is NaN at every node, so the message does not point at a
device. It appears with self-heating on in any single HBT of the macro and disappears
with selft = 0 on all of them. The direct Newton attempt then fails, and dynamic gmin
stepping converges.

The converged point does not depend on that path. With a .nodeset on the two nodes,
the same operating points converge directly and without the message, and differ from
the gmin-stepped ones by less than 0.5 uV at every electrical node, 5e-6 of every branch
current and 0.3 mK of any HBT's temperature rise. The benches keep the plain path,
because a nodeset on the replica's internal node would have to follow both the TEST
state and the replica's schematic. A run still fails where gmin or source stepping
fails (section 4.7).

6.2 V(i2,c) voltage is greater than specified by vmax
-----------------------------------------------------

The kit's rppd is the r3_cmc model, whose vmax the kit leaves at its default of
9.9e9 V, so the check fires only where an end of the resistor body sits more than
9.9 GV from its control node. In the macro the lines come from the same failed direct
Newton attempt as in section 6.1. They appear with that attempt cut to one iteration
(itl1 = 1) and not at all with ``option noopiter``. The resistors named change with the
trim code and with any small change of the netlist (the cascode-base resistors XRCB of
cells 1 and 2, the reference emitter resistors XRR1 to XRR4, and with an added probe
resistor the RE and RB resistors of every cell), which marks a diverging iterate rather
than a stressed device. At every converged point each rppd lies between VSS and VCC.

A scan of the 96 ngspice logs of a full ``signoff run`` (1808 analyses, 1338 of them with
one of the two messages) places every message in an operating point before it converged.
None appears in a transient step, at an AC, sp or noise frequency point, or anywhere else
after the operating point.
In the DAC deck at the slow corner, the direct attempt stops at once on a singular matrix,
and the messages come from the first steps of gmin stepping instead.

6.3 A pin sweep after a transient
---------------------------------

In the first form of the settle bench the dc sweeps of the control pins ran after the
TEST transient, and the sweep of TRIM3 stopped at 0.37 V with source stepping exhausted.
The sweeps now run straight after the trim, before any transient, and converge at every
corner and supply and temperature end.

7. Line inductor loss form
==========================

The line inductors carry a fixed series resistance that gives a Q of 12 at 10 GHz, so
their Q rises linearly with frequency. A spiral's series resistance rises with frequency
instead. The skin-effect form ``vartwa_lline_skin`` keeps the Q of 12 at 10 GHz and lets
the series resistance rise as the square root of frequency, within 6 % from 1 to 60 GHz.
It is an inductance of 0.939 l in series with 0.292 R10 and two parallel R-L sections
(0.623 R10 with 0.136 l, and 1.844 R10 with 0.048 l), where R10 = 2 pi (10 GHz) l / 12.
The sections break at 3.8 and 32 GHz, and the form holds in transient because every
element is ideal. Its Q against the square-root form is given below, from ngspice AC on
the subcircuit alone (``tests/test_inductors.py``).

.. list-table::
   :header-rows: 1

   * - Frequency
     - Fixed R
     - Skin form
     - Square-root target
   * - 1 GHz
     - 1.2
     - 4.0
     - 3.8
   * - 10 GHz
     - 12.0
     - 12.0
     - 12.0
   * - 20 GHz
     - 24.0
     - 16.6
     - 17.0

As in a real conductor, the effective inductance falls with frequency, from 1.11 l at
1 GHz to l at 10 GHz and 0.98 l at 20 GHz. The DC resistance of a 0.4 nH section is
0.61 ohm instead of 2.09 ohm, which lowers the collector-line drop.

The table below gives the trimmed sp figures with both forms at the three corners, from
``make skin`` (``signoff sim`` of the sp bench at typ, slow and fast, with the variable
VARTWA_LINE_INDUCTOR set to skin for the second run), on the extracted core of the
design before the floorplan of section 5.1. The final design's figures are in
section 11.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Least S21 (dB)
     - Flatness (dB)
     - S11 (dB)
     - S22 (dB)
     - mu
   * - typ
     - fixed R
     - 11.65
     - 0.71
     - -11.57
     - -10.30
     - 1.023
   * - typ
     - skin
     - 10.92
     - 1.29
     - -11.41
     - -10.21
     - 1.026
   * - slow
     - fixed R
     - 9.73
     - 1.29
     - -12.18
     - -10.44
     - 1.021
   * - slow
     - skin
     - 8.96
     - 1.82
     - -12.02
     - -10.33
     - 1.024
   * - fast
     - fixed R
     - 13.73
     - 0.55
     - -10.32
     - -10.09
     - 1.026
   * - fast
     - skin
     - 13.07
     - 1.01
     - -10.41
     - -10.16
     - 1.029

With both forms the least S21 lies at 20 GHz. The skin form takes 0.67 to 0.77 dB of
least S21 at every corner and adds 0.46 to 0.58 dB of flatness, because its lower loss
at low frequencies raises the gain at 1 GHz while its higher loss at 20 GHz lowers it
there. At the slow corner the least S21 falls to 8.96 dB and the flatness rises to
1.82 dB, both beyond the specification's limits, and the flatness at typ (1.29 dB) passes
the design target of 1.0 dB. The rows are met with the inductor model of the
specification, and the case stands in signoff/pending with these figures. mu rises by
about 0.003 at every corner, and codes 0 and 15 give the same mu within 0.001. On the
schematic before the drawn core (first run of ``make skin``), the same form took 0.65 dB
of least S21 at slow and left 9.84 dB.

Re-centring on the terminations was tried with the skin form on the extracted core, by
changing the lengths of R_T and R_D in its netlist (sp bench, three corners). Shorter
resistors of both (about 34 ohm) bring the flatness at slow to 1.39 dB, but the least
S21 at slow stays at 9.06 dB, the flatness at fast rises to 1.51 dB and S22 at fast to
-8.6 dB. One shorter and one longer, or both longer (about 50 ohm), leave the slow
corner at 8.92 to 8.93 dB and 1.71 to 2.58 dB. None of them meets both limits at every corner, so the
terminations are left as they are.

8. Crossings of the specification's ranges
==========================================

The locked corners put slow devices at the low supply and the hot end, and fast devices
at the high supply and the cold end. ``make crossings`` runs the sp, dc and dac benches
once at four more corners, set in ``benches/crossings.toml``, where IREF follows the
poly resistors as in the locked corners (90 uA with res wcs, 110 uA with res bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS and HBT
     - rppd and cap_cmim
     - IREF (uA)
     - Supply and temperature
   * - slow_cold
     - ss, wcs
     - wcs
     - 90
     - 2.25 V, -40 C
   * - fast_hot
     - ff, bcs
     - bcs
     - 110
     - 2.25 V, 85 C
   * - slow_transistors
     - ss, wcs
     - bcs
     - 110
     - 2.25 V, 85 C and 2.75 V, -40 C
   * - fast_transistors
     - ff, bcs
     - wcs
     - 90
     - 2.25 V, 85 C and 2.75 V, -40 C

The figures below come from ``make crossings`` on the extracted core with its drawn
wiring, on the final design of section 11. The trim is taken at 2.5 V and 25 C as
in every bench, so each corner keeps its code at both of its supply and temperature
points. The trim transfer is read at the replica (``benches/dac.sp``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - slow_transistors 2.25 V 85 C
     - fast_transistors 2.25 V 85 C
     - slow_transistors 2.75 V -40 C
     - fast_transistors 2.75 V -40 C
   * - Least S21 (dB)
     - at least 9
     - 10.95
     - 12.18
     - 10.64
     - 10.82
     - 12.30
     - 12.13
   * - Flatness (dB)
     - at most 1.5
     - 1.14
     - 0.67
     - 0.93
     - 1.01
     - 0.72
     - 0.90
   * - S11 (dB)
     - at most -8
     - -11.53
     - -10.28
     - -10.96
     - -11.41
     - -10.71
     - -10.99
   * - S22 (dB)
     - at most -8
     - -10.54
     - -9.08
     - -9.22
     - -10.49
     - -9.11
     - -10.42
   * - mu
     - at least 1
     - 1.017
     - 1.020
     - 1.020
     - 1.017
     - 1.020
     - 1.017
   * - Trim code
     - in range
     - 10
     - 5
     - 5
     - 9
     - 5
     - 9
   * - Largest V_CE (V)
     - at most 1.4
     - 1.09
     - 1.08
     - 1.11
     - 1.08
     - 1.32
     - 1.30
   * - Power (mW)
     - at most 65 at typ
     - 51.7
     - 50.7
     - 49.4
     - 50.5
     - 62.9
     - 63.8
   * - Trim code 0 over code 7
     - at most 0.7
     - 0.688
     - 0.688
     - 0.691
     - 0.687
     - 0.687
     - 0.686
   * - Trim code 15 over code 7
     - at least 1.3
     - 1.353
     - 1.353
     - 1.345
     - 1.355
     - 1.354
     - 1.356
   * - Largest trim step
     - at most 0.05
     - 0.0448
     - 0.0447
     - 0.0445
     - 0.0448
     - 0.0448
     - 0.0449
   * - Smallest trim step
     - at least 0.03
     - 0.0440
     - 0.0439
     - 0.0427
     - 0.0442
     - 0.0441
     - 0.0444

No figure misses its limit, no trim ends out of range, and every trim transfer is
monotonic. The supply power at slow transistors with fast passives, 2.75 V and -40 C,
was 66.1 mW in the first run on the schematic, over the 65 mW that the specification
sets at the typical corner only. With the bias drift reduced (section 4.10) it is
62.9 mW, and 63.8 mW with fast transistors. mu is at least 1.017 at every crossing.

9. Mismatch
===========

The yield row runs 50 fixed-seed mismatch samples at the slow corner, 2.25 V and 85 C,
each trimmed on its own replica. In the last ``signoff run signoff/vartwa.toml`` on the
extracted core with its drawn wiring the trimmed cell current had a mean of 3.431 mA and
a standard deviation of 0.087 mA (2.5 %), from 3.294 to 3.680 mA, with codes 8 to 11. The
least S21 of the samples was 9.26 dB, so all 50 pass the 8 dB bar. In the same run the model bench on the
same 50 samples gives the model's pass equal to the transistors' on every sample (row
model_yield, yield gap 0), and the large yield study on the model (``make yield``,
datasheet section 13) passes all of its 10000 draws with a least S21 of 9.47 dB mean and
0.08 dB standard deviation.

10. Model
=========

10.1 Form
---------

The model (``vartwa/model.py``) keeps the gain expression of Y. Ayasli et al.,
"2-20-GHz GaAs Traveling-Wave Amplifier", Sec. II, but takes every quantity complex and
at every frequency. Each line is a ladder of pi sections whose reference planes are the
cells' taps, with the inductor model's impedance z in series and a cell's input or output
admittance y in shunt, so cosh(gamma) = 1 + z y / 2 and the image impedance is
z / sinh(gamma). The end networks set reflection coefficients at the end taps, and the
voltage at each tap for a current into any tap follows from the forward and reflected
waves. With matched ends the cells' sum is -y21 sqrt(Zb Zc) / 2 times the sum of
exp(-gamma_b k - gamma_c (n - 1 - k)), and its square is eq. 1 for small real
attenuations, which is the form that the sizing study of section 2 keeps
(``vartwa/sizing.py`` calls the model's ``gain``, ``attenuation`` and
``constant_k_impedance``). The line is uniform in the model, so the cells' mean input
and output admittance load it, while each cell keeps its own y21.

10.2 Block simulations
----------------------

The model bench holds all of its block simulations in the whole macro's own session. The
core's 16 taps are brought out of a copy of the macro, a copy of each distinct inductor
model stands alone from a node to ground, and every node (the taps, RFIN, RFOUT and the
inductor copies) has a hold branch of 1 uF, a noiseless 1 mohm sense resistor and a
source. The holds are let go (1e-21 F) while the whole macro runs. With every node held,
one AC run for each node driven with 1 V gives the Y-matrix from the sense currents.
Taking out the inductor copies' admittance, the choke and the ports' own 50 ohm leaves
the drawn core, from which each cell's Y-parameters at its taps (drawn wiring included),
the DC blocks, the terminations and the damping resistor are read. A direct nodal solve
of that matrix with the inductors put back, run once at typ by a scratch script outside
the project, gave the transistors' S21 to within 0.001 dB, which checked the split; the
model's own tests compare it with nodal solves of synthetic blocks.

The cells' noise comes from the noise at the sense resistors of each cell's taps with
every node held, less the thermal noise of the line inductors that reach the tap, and
from the collector's noise with the base tap loaded by 50 and by 200 ohm (noiseless),
which gives the correlation of the base and collector noise currents.

10.3 Agreement
--------------

The model bench at the three corners, on the extracted core with its drawn wiring in the
last ``signoff run signoff/vartwa.toml``, gives the figures below. The model's least S21
lies within 0.04 dB of the transistors' at every corner, and its largest S21 difference
from 1 to 20 GHz is 0.034, 0.024 and 0.053 dB. S11 and S22 lie within 0.4 dB of the
transistors', and the noise figure within 0.002 dB. The cells' wiring and the
terminations' paths sit inside the held nodes, so the block simulations carry them into
the model's cells and ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least S21, model / transistors (dB)
     - Flatness (dB)
     - S11 (dB)
     - S22 (dB)
     - NF at 10 GHz (dB)
   * - typ
     - 11.62 / 11.66
     - 0.68 / 0.65
     - -11.48 / -11.17
     - -10.26 / -10.36
     - 4.095 / 4.096
   * - slow
     - 9.50 / 9.51
     - 1.37 / 1.35
     - -12.17 / -12.02
     - -10.43 / -10.61
     - 5.339 / 5.341
   * - fast
     - 13.65 / 13.62
     - 0.58 / 0.58
     - -9.68 / -9.81
     - -9.08 / -9.02
     - 2.951 / 2.950

The yield gap on the 50 samples of the row yield is 0 in the same run. On the design
before the present floorplan, the model's S21 difference on those samples ranged from
0.022 to 0.137 dB, because the model's line takes the cells' mean while the samples'
cells differ.

11. Re-centring on the drawn view
=================================

The floorplan of section 5.1 ends the collector taps at the row's edge, and the rows now
see the drawn wiring's resistance and inductance (sections 5.1, 5.2 and 5.5). On that
view the design was re-centred with the padding capacitors, the line sections and the
base resistor. Its margins are aimed at by stretch rows of ``signoff/vartwa.toml``: least
S21 of 10.5 dB at slow, flatness within 1.0 dB and S11 and S22 at most -10 dB at every
corner. The table below gives the final design in ``make skin`` (sp bench at the three
corners, trimmed, on the extraction with its wiring), with the inductor model of the
specification and with the skin-effect form of section 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Least S21 (dB)
     - Flatness (dB)
     - S11 (dB)
     - S22 (dB)
     - mu
   * - typ
     - fixed R
     - 11.66
     - 0.66
     - -11.16
     - -10.34
     - 1.018
   * - typ
     - skin
     - 10.81
     - 1.34
     - -11.01
     - -10.19
     - 1.021
   * - slow
     - fixed R
     - 9.51
     - 1.41
     - -11.92
     - -10.49
     - 1.017
   * - slow
     - skin
     - 8.62
     - 2.03
     - -11.80
     - -10.45
     - 1.019
   * - fast
     - fixed R
     - 13.66
     - 0.56
     - -9.85
     - -9.02
     - 1.020
   * - fast
     - skin
     - 12.93
     - 1.10
     - -9.94
     - -9.12
     - 1.023

Every binding row is met with the specified inductor model, at 0.51 dB of least S21 and
0.09 dB of flatness from the limits at slow. The skin-effect form misses both at slow
(8.62 dB and 2.03 dB), and the targets are missed at slow (S21, flatness) and at fast
(S11, S22). S21 at 22 GHz, 1.1 times the band edge, is 11.40, 8.94 and 13.47 dB at typ,
slow and fast in the last ``signoff run``, so the gain rolls off smoothly past the band
with the taps' inductance in place. The attempts are listed below, all with ``signoff sim signoff/vartwa.toml sp
--samples 0`` at slow and fast on copies of the design.

1. End sections (lendd 0.34 to 0.50 nH, lendg 0.36 to 0.44 nH) with 0.42 to 0.44 nH
   sections and a 34 ohm RB: the best slow figures were 9.93 dB and 1.23 dB, with S22 at
   fast of -7.8 dB; a shorter output end section always made S22 worse, a longer one the
   gain.
2. Padding capacitors (base 8.25 to 8.8 um, collector 8.66 to 10 um square), which
   restore the line nodes' capacitance that the long collector taps used to add: S22
   improved by 1 to 2 dB, and with 0.44 nH sections and RB at 30 ohm the slow corner
   reached 9.81 dB and 1.25 dB, but that design has mu of 0.05 at fast once the
   cascode-base wiring is carried (section 4.23).
3. RB of 34, 36 and 38 ohm with 0.44 and 0.46 nH sections after the cascode-base route
   was widened: the best slow figures were 9.64 dB and 1.30 dB (34 ohm, 0.46 nH). RB of
   34 ohm leaves mu at fast within about 0.5 ohm of cascode-base resistance of its cliff,
   so 38 ohm was kept, at 9.50 dB and 1.37 dB. Carrying the terminations' paths
   through to their capacitors then took the slow flatness to 1.49 dB, and RT and RD
   were shortened by the typical path (to 0.975 and 1.035 um), which gives the figures
   above.

The cells' total current is the one lever left, with 8 mW of power headroom at typ
(56.9 mW). It would move every current of the bias side and the trim's target together,
and a first try (two of the IREF diode's 22 units made dummies) shorted IREF to VSS in
the layout and was not pursued. The rows stay met with the specified inductor model, and
the skin-form case and the missed targets stand in signoff/pending with these figures.

12. Supply rejection
====================

The gain from VCC to RFOUT peaks at -2.35 dB at 191 MHz (typ), -2.49 dB at 182 MHz (slow)
and -2.21 dB at 200 MHz (fast), where the 15 nH choke resonates with the collector
termination's 22 pF and the output DC block (psrr bench, ``make psrr``, extracted
layout). The two supply paths were separated on a copy of the macro's netlist, with a
0 V source in series with the choke's feed and another in series with RVCC. Each was
driven in turn with VCC's own AC source off, and the two transfers add to the whole one
within 1e-15. At the peak the choke path gives -2.15, -2.33 and -1.94 dB and the bias
path -34.7, -37.0 and -31.9 dB, at 167 to 171 degrees from it, so the bias path takes
0.16 to 0.27 dB off the peak. The choke path leads at every frequency by 14.5 dB or more
(fast, 5.5 GHz). In the bias side VCAS follows VCC at -5.5 dB at 10 MHz through its
divider, and VBB at -8 dB at 10 GHz through the mirror's capacitance, but RS and CB hold
GT 54 dB or more under VCC from 1 GHz up.

Decoupling was tried on further copies at the typical corner, with a supply path of
1 nH and 0.2 ohm, the least damped of the three paths tried (0.5 nH and 0.2 ohm, 1 nH and
0.2 ohm, 1 nH and 0.5 ohm). The MIM capacitors were taken as ideal at 1.5 fF/um², and
their areas are given against the core's 0.24 mm². The largest gain was as follows:

- ideal source, -2.35 dB at 191 MHz, and the supply path alone, -2.40 dB at 182 MHz
- 20, 50, 100 and 300 pF at the VCC pin (5.5 % to 83 % of the core), +9.96, +11.18,
  +11.09 and +11.88 dB at 1150, 725, 526 and 289 MHz
- 1 nF and 3 nF at the VCC pin (2.8 and 8.3 times the core), +9.95 and +3.60 dB at 159
  and 91 MHz
- 50 pF and 300 pF with 1 ohm in series at the VCC pin, -0.41 and +1.35 dB at 693 and
  229 MHz
- 50 pF on the bias side's supply only, +8.68 dB at 725 MHz
- 2.5 ohm in the choke's feed with 50 pF, 300 pF or 1 nF after it, -2.75, -3.88 and
  -10.17 dB
- 7.5 ohm in the choke's feed with 100 pF or 300 pF after it, -5.76 and -10.29 dB

A capacitor at the pin resonates with the supply path and makes the peak worse, and one
on the bias side's supply acts the same, because that bus lies 0.06 to 0.23 ohm from the
pin. A series resistor in the choke's feed drops the choke's 20.4 mA, and the 0.20 V left
over the rf_headroom limit bounds it to a few ohm. With 2.5 ohm (51 mV) the filter needs
1 nF for -10 dB, and with 7.5 ohm (153 mV) 300 pF, 0.67 and 0.20 mm² of MIM against the
core's 0.24 mm², and either would move the low-end gain tilt that the terminations were
balanced for (section 4.2). At slow, the supply path with 100 pF at the pin gives
+11.33 dB and the path alone -2.54 dB, and mu and the least S21 move by less than
0.004 dB with the path in place. No decoupling was added, and the supply rejection below
1 GHz is left to the chip's VCC network, which must hold the supply at the VCC pin free of
resonance above about 40 MHz, the band included: a resonance of the supply path inside the
band notches S21 at its frequency (datasheet, section 8.3). The design target
psrr_target holds the gain at -10 dB or less from 1 to 20 GHz, where the macro itself sets
it. A target over the whole sweep is not set, because the choke and the DC blocks that
set the peak also set the lower band edge.

13. Ratings and external-part tolerance
=======================================

The absolute maximum ratings (datasheet, section 3) take the kit's model cards for their
device limits: npn13G2 at 1.6 V V_CE, 1.6 V V_BE and 5.1 V V_BC, and the hv MOS devices
at 3.0 V between any two of gate, source and drain. The stress bench (``make ratings``)
applies VCC of 3.0 V, then 10 dBm at 5 GHz into RFIN for 124 periods, then 150 uA into
IREF, after trim at each corner, and prints the largest junction voltages over every HBT.
The quiescent V_CE stays at 1.44 to 1.46 V at 3.0 V, and 1.42 to 1.48 V with 150 uA into
IREF, where the cells run at 5.3 to 5.9 mA and the macro takes 104 to 116 mW. Under the RF
input the peak V_CE reaches 3.0 to 3.8 V, above the model card's static 1.6 V, while the
peak V_CB stays at 2.3 to 3.3 V against 5.1 V and the peak V_BE at 1.03 to 1.09 V. The
transient at 10 dBm takes 6 to 12 minutes a corner, against about a minute for a point of
the compression sweep, so the bench runs outside the sign-off, and it has no row.

The external sections' tolerance was found with ``make tolerance``, which runs the sp
bench at the three corners with every section's inductance scaled by
``VARTWA_LINE_SCALE`` (0.95 and 1.05) on a copy of the macro and prints the figures of
both beside the nominal run, on the extracted layout. On the re-sized cell of section 16,
with the sections 5 % short the least S21 at slow falls from 10.90 to 10.79 dB and the
flatness at slow rises from 0.71 to 0.76 dB. With them 5 % long the flatness at fast rises
from 1.06 to 1.14 dB, S22 at fast from -10.03 to -9.83 dB and S11 at fast from -10.49 to
-10.30 dB. mu stays at 1.016 to 1.020 at every corner on codes 0, 15 and the trimmed code.
On the cell of section 11 the same runs had taken the least S21 at slow to 9.36 dB and S22
at fast to -8.59 dB. Every binding row of the sp bench holds at both ends, so the datasheet
gives the chip a tolerance of 5 % on each section. The scaling moves all sections
together, and sections that err in different directions are not covered by this run.

14. Control pins and settling
=============================

The settle bench (``python3 -m vartwa.bench settle``, ``make settle``) sweeps each trim
pin from 0 V to VCC with the others low, reading the mean gain-cell current, and TEST at
the trimmed code, reading the replica current with IREP at 2.5 V. It takes each pin's
capacitance from an AC run at 1 MHz with every pin low and then every pin high. It then
runs the transients: VCC ramps from 0 V in 1 us and in 100 ns, code changes from 7 to 8
and from 0 to 15, and TEST high and low, each with 1 ns pin edges and its final value
from an operating point. The datasheet's trim-pin levels are the worst of the fifteen runs
(three corners, each at its own point and at 2.25 and 2.75 V and -40 and 85 C), rounded
outwards, without mismatch. They are where every DAC leg lies within a tenth of a step of
its off or full weight (0.39 and 1.59 V in the run that set them), so that a level inside
them leaves the trim's accuracy as it is. The chip drives these pins from logic on VCC, so
the levels leave it wide room. TEST's levels are the rails. Its 10 % and 90 % points are
read on the replica current only, and they do not bound the gain cells' current: S1
(VBB to RRB, gate TEST) conducts before the TEST inverter takes TESTB low and opens S2, so
a level between the rails loads VBB through S1, RRB and S2 to VSS. A high level under VCC
also lowers the replica reading.

No pin has a pull-up or pull-down, and none was added. A pull-down on TEST would give an
open pad the safe state (replica off, IREP's path open), and a long hv NMOS with its gate
on VCC would do it for a few um² and 1 to 3 uA while TEST is high. It is not drawn,
because the chip drives TEST from its own logic. Pull-downs on the trim pins would
default the code to 0, 31 % low, and would draw current whenever a bit is high.

15. Lower corner and long runs
==============================

The prbs bench (``python3 -m vartwa.bench prbs``, ``make prbs``) trims the macro, sweeps
S21 from 1 MHz to 2 GHz for the lower corner against its value at 1 GHz, and then drives
RFIN with 25 Gb/s NRZ of 100 mV peak to peak from 50 ohm, with linear edges of 20 ps. The
long runs are appended rather than placed in the pattern: PRBS7 is started at one of its
0-to-1 edges and followed by 31 ones and 31 zeros, so the pattern's own last zero and
first one bound each run at exactly 31 bits (189 bits a period). The two patterns are PWL
sources that repeat with r=0 and are switched by the gains of two VCVS, because a PWL
source of that length cannot be altered through the 1023 characters that the shared
library takes. Each pattern runs whole periods for at least 45 ns and is then recorded for
two periods and 0.54 ns more, with the time step held to 2 ps, and only RFOUT is saved.
The eye is aligned by the delay and sign at which the mean one and mean zero lie furthest
apart, and the sampling instant is taken within half a bit of that, where the inner
opening is widest. The 31-bit pattern is searched only within half a bit of the PRBS7
instant. At typ with the 15 nH choke the instant lies 93.1 ps after a bit's start at the
source, and RFOUT is inverted.

The runs of ``make prbs`` on the re-sized cell of section 16 (typical corner, extracted
layout, after trim) gave the figures of the datasheet's table in section 8.4. With 15, 30
and 60 nH the lower corner is 175, 99 and 64 MHz, the PRBS7 eye 54, 54 and 74 % of its
swing and the eye with 31-bit runs 6, 16 and 31 %. The sag of the 31-bit runs is 44 and
85 % (ones and zeros) at 15 nH and 30 and 22 % at 60 nH. The zeros' run follows the ones'
run, so it starts from a level that has already drooped, and with 15 nH it sags further
than the ones. On PRBS7's runs of 7 ones and 6 zeros the sag is 10 and 9 % at 15 nH, 18
and 14 % at 30 nH and 8 and 3 % at 60 nH. It does not fall from 15 to 30 nH while the eye
holds, and the cause was not looked into further. The psrr bench beside each run keeps its
largest gain from VCC to RFOUT at -2.35, -2.26 and -2.29 dB, at 191, 132 and 96 MHz. On
the cell of section 11 the same runs gave a PRBS7 eye of 48, 54 and 71 %.

Three checks were run once at typ with the 15 nH choke, on the cell of section 11, and are
not part of ``make prbs``:

- A time step of 1 ps instead of 2 ps moved the PRBS7 eye from 47.95 to 47.63 % and every
  sag by 0.4 points or less (both with 20 ns of settling).
- Settling for 90 ns instead of 45 ns moved the eyes and sags by 0.02 points or less.
- Half the level (50 mV peak to peak) gave the PRBS7 eye at 47.98 against 48.08 %, the
  PRBS7 sags at 13.9 and 17.6 % against 14.4 and 17.0 %, and the 31-bit eye at 5.46
  against 5.47 %, so the figures are those of the linear response to within 0.6 points.

15.1 Bias settling under the pattern
------------------------------------

The first version settled each pattern for 20 ns. The two recorded periods then differed
by up to 3 mV at a bit on a swing of 590 mV, and the difference did not shrink with a
time step of 1 ps, so it was not the simulator's scatter. The mean one and the mean zero
moved apart by 0.3 % of the swing from one period to the next, because under the signal
the cells' bias settles with a time constant of about 9 ns, as the p1db bench found
(section 4.21). The settling time is now at least 45 ns. The bench compares the mean one
and the mean zero of the two recorded periods, which a drifting baseline moves together
and a settling gain moves apart, and fails above 0.1 % of the swing. The runs of ``make
prbs`` read 0.012 to 0.014 %.

15.2 Edges that rang at the line cutoff
---------------------------------------

With edges of 10 ps the output rang at about 33 GHz for several bits after each edge,
where S21 has a small peak just under the lines' sharp cutoff (section 6 of the
datasheet). The PRBS7 eye read 46.3 % of an outer swing of 627 mV. The edges are now 20 ps
from 0 to 100 % (12 ps from 20 to 80 %), and with the same 20 ns of settling the eye reads
48.0 % of 587 mV. The ringing that is left is part of the figures.

16. The cell re-sized for margin
================================

On the view with the spirals' coupling (section 5.9) the design of section 11 met every
row, but with 0.32 dB of flatness and 0.68 dB of least S21 at slow, and with the
skin-effect form it missed both at slow (8.62 dB and 2.03 dB). The re-centrings of
section 11 had moved only passives. This section sizes the cell itself: its
degeneration, its base resistor, the padding, the cascode-base return and an emitter
peaking branch, judged at slow under both inductor forms and at fast on code 15 with the
coupling in either sense.

16.1 The sweep
--------------

The candidates were run on copies of the flat extraction with the cells' wiring added,
with device sizes edited in the copies (RE together with the matched row's resistors, RB,
the padding, RDMP) and the peaking branch first added as ideal elements between each
cell's emitter and ground. Each copy ran the sp bench at slow with both inductor forms and
at fast on code 15. Until the coupling command existed, the line sections carried the
design review's filament estimate (neighbours -0.028, one section apart -0.0023, the rows
-0.003 to -0.001) with the rows' sign taken negative, which is the harsher sense. The
table gives the candidates that decided the choice. "Skin" is the skin-effect form, "mu"
the least mu at fast on code 15 from 0.1 to 60 GHz.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Skin, slow: S21, flatness (dB)
     - Fixed R, slow: S21, flatness (dB)
     - Fast flatness (dB)
     - mu
     - Outcome
   * - Section 11's cell (56 mV, RB 38 ohm), coupled
     - 8.72, 1.90
     - not run
     - 0.56
     - 0.867 at 33.6 GHz
     - rejected: skin misses, mu below 1
   * - 40 mV, RB 38 ohm, uncoupled
     - 9.57, 2.11
     - 10.46, 1.49
     - not run
     - 1.020
     - rejected: flatness
   * - 32 mV, RB 38 ohm, uncoupled
     - 10.06, 2.21
     - 10.96, 1.59
     - 0.59 (code 15)
     - 0.979
     - rejected: flatness, mu
   * - 56 mV, RB 20 ohm, uncoupled
     - 9.34, 1.62
     - 10.23, 1.01
     - 0.61 (code 15)
     - -0.056
     - rejected: mu
   * - 500 fF across RE, RB 38 ohm, uncoupled
     - 11.81, 0.38
     - 11.47, 0.98
     - 2.04 (code 15)
     - -1.08
     - rejected: mu, fast flatness
   * - 400 fF + 20 ohm across RE, RB 56 ohm, coupled
     - 9.84, 1.35
     - 10.77, 0.72
     - 1.09
     - 1.020
     - basis of the drawn branch
   * - 300 fF + 22 ohm, RB 56 ohm, coupled
     - 9.63, 1.44
     - 10.56, 0.81
     - 0.93
     - 0.996
     - rejected: mu
   * - 44 mV, 600 fF + 15 ohm, RB 56 ohm, coupled
     - 10.34, 1.55
     - 11.26, 0.92
     - 1.06
     - 1.020
     - rejected: skin flatness
   * - Drawn branch 441 fF + 15 ohm, RB 60 ohm, RDMP 11 ohm, coupled
     - 9.63, 1.46
     - 10.55, 0.83
     - 1.13
     - 0.784 at 33.3 GHz
     - rejected: mu
   * - Same, RB 66 ohm
     - 9.36, 1.59
     - 10.28, 0.96
     - 1.07
     - 1.020
     - rejected: skin flatness
   * - Same, RB 60 ohm, RDMP 16 ohm
     - 9.67, 1.44
     - not run
     - 1.16
     - -0.203 at 33.2 GHz
     - rejected: mu
   * - Same, RB 45 ohm, RDMP 0.6 ohm
     - 10.21, 1.18
     - 11.13, 0.55
     - 1.19
     - 1.020
     - rejected: transient benches five times slower (section 4.29)
   * - Chosen: RB 45 ohm, RDMP 2.5 ohm rsil, collector padding 10.5 um
     - 9.97, 1.35
     - 10.90, 0.71
     - 1.06
     - 1.020
     - drawn, signed off

Lower degeneration buys least S21 everywhere but tilts the response further, because the
base line's loss rises with the cells' input conductance, so on its own it moves the
flatness the wrong way at slow. Emitter peaking (a capacitor across the degeneration)
lifts the transconductance from its zero upwards, where the lines' loss rises, and is the
lever that flattens the slow corner. Without a series resistor it makes the base's input
resistance negative near the lines' cutoff, and mu falls below 1 at fast at any RB that
leaves gain. With 15 to 20 ohm in series the lift levels off above about 20 GHz, and the
instability near 33 GHz then depends on two dampers together: RB, whose loss rises with
frequency squared, and the cascode base's return. A small return resistance keeps the
cascode's bypass effective near the cutoff, and with it RB can drop from 60 to 45 ohm,
which pays for the skin-effect form's tilt. Emitter size and the cells' current were not
swept on the macro. Either moves the mirror ratio, the replica and the trim target
together, and at 57 mW typical the power leaves under 8 mW. The degeneration stays at
56 mV, so the bias side and the replica are unchanged and the trim target is the same.

16.2 The drawn branch
---------------------

CE (cap_cmim 18.5 um by 15.8 um, 441 fF) lies over RE and Q1, its top plate on the
emitter and its bottom plate on the new node PK. RCE (rppd 12 um by 0.5 um, 15.1 ohm) sits
in RB's row, where RB was narrowed to 6.4 um (0.865 um long, 45 ohm). The emitter reaches
the top plate through a Metal2 strip and a via stack beyond the plate's right edge, and
RCE's upper row reaches the bottom plate through a stack under it, so the cell grew from
22.8 to 29.2 um wide. RCE's lower row goes to the plane beside it and along RE's ground
row. ``vartwa/wiring.py`` adds this branch's path (3.36 ohm typical, 6.74 ohm at the high
set, 3.3 pH) at RCE's ground end, with its cuts counted in the GDS that Magic writes. RDMP
is a 5 um rsil of 2.5 ohm, and the strap to it and its ground cuts add 2.50 ohm (typical).
The collector padding is 10.5 um square (167 fF), which brings S22 at fast under -10 dB.
The cell's own rows in ``signoff/vartwa_rf.toml`` were re-centred on the peaked cell:
its transconductance at 10 GHz is 38.9 mS at typ (34.6 to 44.4 mS over the corners,
window 31 to 48 mS) and its collector node 205 fF (window 174 to 236 fF).

16.3 Stability with the coupling
--------------------------------

``make stability`` runs the sp bench at fast, swept to 100 GHz (``VARTWA_STABILITY=1``),
on the trimmed code (5) and on codes 0 and 15, with the coupling as drawn and with the
collector row wound the other way (``VARTWA_SPIRAL_SENSE=mirrored``). Its table is given
below (extracted layout). mu's least value up to 100 GHz lies at 100 GHz, and K's least
near 29 GHz. The gain's peak lies inside the band, and the lines' cutoff near 34 GHz shows
no peak.

.. list-table::
   :header-rows: 1

   * - Sense
     - Code
     - mu to 60 GHz
     - mu to 100 GHz
     - K, least (at GHz)
     - S21 peak (dB at GHz)
   * - drawn
     - 5
     - 1.020
     - 1.006
     - 6.49 at 29.4
     - 15.75 at 17.9
   * - drawn
     - 0
     - 1.020
     - 1.006
     - 7.61 at 29.4
     - 14.87 at 17.6
   * - drawn
     - 15
     - 1.020
     - 1.006
     - 5.39 at 29.5
     - 16.74 at 18.2
   * - mirrored
     - 5
     - 1.020
     - 1.006
     - 5.86 at 29.3
     - 15.73 at 17.8
   * - mirrored
     - 0
     - 1.020
     - 1.006
     - 6.86 at 29.2
     - 14.85 at 17.6
   * - mirrored
     - 15
     - 1.020
     - 1.006
     - 4.88 at 29.4
     - 16.72 at 18.1

With the collector row wound the other way at all three corners (``VARTWA_SPIRAL_SENSE=mirrored
signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0``), mu from 0.1 to
60 GHz is 1.017 to 1.020 on the trimmed code and on codes 0 and 15, and every sp row holds:
the least S21 is 10.88 dB at slow, the flatness 1.05 dB at fast, S11 -10.45 dB and S22
-9.96 dB at fast.

``make skin`` on the same design (sp bench, three corners, trimmed, both inductor forms)
gives the table below. Every binding row is met with the skin-effect form too.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Least S21 (dB)
     - Flatness (dB)
     - S11 (dB)
     - S22 (dB)
     - mu
   * - typ
     - fixed R
     - 12.89
     - 0.36
     - -11.87
     - -11.48
     - 1.018
   * - typ
     - skin
     - 12.56
     - 0.48
     - -11.65
     - -11.34
     - 1.020
   * - slow
     - fixed R
     - 10.90
     - 0.71
     - -12.33
     - -11.43
     - 1.017
   * - slow
     - skin
     - 9.97
     - 1.35
     - -12.27
     - -11.44
     - 1.019
   * - fast
     - fixed R
     - 13.64
     - 1.06
     - -10.49
     - -10.03
     - 1.020
   * - fast
     - skin
     - 13.84
     - 0.73
     - -10.59
     - -10.03
     - 1.022

16.4 A second draw of mismatch
------------------------------

``signoff sim signoff/vartwa.toml sp --corner slow --samples 50 --seed 1001`` runs the sp
bench on 50 mismatch samples of another draw at slow, 2.25 V and 85 C, each trimmed
(extracted layout, coupled). Over the 50 samples the least S21 is 10.58 to 11.05 dB, the
flatness 0.64 to 0.88 dB, S11 at most -10.92 dB, S22 at most -10.79 dB and mu at least
1.016. The design review had reported a flatness of up to 1.473 dB at slow on seeds 1001
to 1050 for the cell of section 11.

16.5 The design targets on the re-sized cell
--------------------------------------------

In the last ``signoff run`` the stretch rows s21_target (10.91 dB at slow), s11_target
(-10.49 dB at fast) and s22_target (-10.03 dB at fast) are met, and flatness_target is
missed at fast (1.06 dB against 1.0 dB). Three attempts were made on copies of the
final extraction, each with the sp bench at slow in both forms and at fast and typ:

1. The peaking branch's resistor at 17 ohm: the flatness at fast 1.02 dB, the skin
   form's flatness at slow 1.39 dB, the least S21 at slow 10.82 dB.
2. The same at 19 ohm: the flatness at fast 0.99 dB, which meets the target, the skin
   form's flatness at slow 1.43 dB and the least S21 at slow 10.75 dB.
3. Collector padding of 10.75 um square: the flatness at fast 0.98 dB, S22 at fast
   -10.60 dB, the skin form's flatness at slow 1.47 dB and the least S21 at slow
   10.66 dB.

Each attempt buys the last 0.06 dB at fast with the skin-effect form's margin at slow,
which it narrows from 0.15 dB to between 0.03 and 0.11 dB. That form is the nearer
picture of a real spiral, so 15 ohm and 10.5 um were kept, and the target stands in
signoff/pending with its figure.

