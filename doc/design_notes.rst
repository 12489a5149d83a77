====================
VARTWA design notes
====================

1. Design
=========

VARTWA holds six cascode cells on two lumped 50-ohm lines of 0.40 nH and 160 fF per
section, with half sections at both ends of each line. Each cell is an npn13G2 of eight
emitters with 16 ohm of rppd emitter degeneration and a 50 ohm series base resistor,
under an equal cascode device whose base is bypassed by 600 fF and 10 ohm. cap_cmim
padding brings the base node to 160 fF (45 fF of cell, 115 fF of padding) and the
collector node likewise (about 20 fF of cell, 130 fF of padding). The lines end in 42 ohm
(base, bypassed by 22 pF and fed from VBB through 100 ohm) and 44 ohm in series with
22 pF (collector). The port DC blocks are 22 pF.

Each cell runs at 3.4 mA. The bias generator copies IREF through an NMOS DAC of 4 um
long fingers and a PMOS mirror of 16.5 into four one-emitter reference HBTs, each with
129 ohm, which sets VBB at the cells' current density and degeneration. The reference
bases are fed from VBB through 2.7 kohm, which compensates the cells' base current
(section 3). VCAS comes from two 1095 ohm resistors over two diodes, VCC/2 + VBE, so the
middle node of every cell sits at VCC/2 and both devices share the supply less the
collector-line drop.

2. Cell count and emitter size
==============================

The cell count and emitter size come from the gain expression of Y. Ayasli et al.,
"2-20-GHz GaAs Traveling-Wave Amplifier", Sec. II, eq. 1, with the transconductance and
the line attenuations taken from Y-parameters of one cell at its bias (``vartwa/sizing.py``).
The cell current is 21 mA shared over n cells, and the degeneration voltage is held at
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

The whole circuit after trim gives 12.7 dB typical, 10.5 dB slow and 14.0 dB fast least
S21 (``signoff run signoff/vartwa.toml``, schematic), so the expression reads 0.3 to
0.9 dB high against the transistors, mostly from the terminations and the DC blocks.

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

5. Layout of the bias side
==========================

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
1.0 um for VBB, 1.0 um for MID, COL and IREP, and 0.6 um for each HBT's collector and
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
