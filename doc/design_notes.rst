====================
VARTWA design notes
====================

1. Design
=========

VARTWA holds six cascode cells on two lumped 50-ohm lines of 0.40 nH and 160 fF per
section, with half sections at both ends of each line. Each cell is an npn13G2 of eight
emitters with 16 ohm of rppd emitter degeneration and a 48 ohm series base resistor,
under an equal cascode device whose base is bypassed by 600 fF and 11 ohm. cap_cmim
padding of 103 fF brings the base node to about 157 fF and 114 fF brings the collector
node to about 151 fF at 10 GHz, counting the drawn cell's own wiring (13 fF and 17 fF).
The lines end in 42 ohm (base, bypassed by 22 pF and fed from VBB through 108 ohm) and
44 ohm in series with 22 pF (collector). The port DC blocks are 22 pF.

Each cell runs at 3.4 mA. The bias generator copies IREF through an NMOS DAC and a PMOS
mirror of 17.5 into four one-emitter reference HBTs, each with 128 ohm, which sets VBB at
the cells' current density and degeneration. VCAS comes from two 1.2 kohm resistors over
two diodes, VCC/2 + VBE, so the middle node of every cell sits at VCC/2 and both devices
share the supply less the collector-line drop.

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

3. Departure from the plan
==========================

The plan asks for base-current compensation in the bias generator. A follower from the
reference collector to VBB puts the reference collector one gate-source or base-emitter
voltage above VBB, about 2.1 V at 2.25 V and -40 C, which leaves the PMOS mirror 0.15 V and
puts the reference V_CE near 1.8 V. The reference devices are therefore diode-connected
(V_BC = 0). The cells' base current, about 3 % of the reference current, is carried
instead by the trim, since the replica sees VBB through a resistor that gives it the same
base-current drop as the cells.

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
fingers of about 0.86 um, which gives 4.3 % steps within 0.05 % at every corner.

4.5 TEST moved the cells' current by 0.54 %
-------------------------------------------

At the slow corner the replica's base current through VBB's 94 ohm source moved the
cells' current by 0.54 % when TEST went high. Four reference devices in place of two halve
that impedance, and the change is now 0.29 %.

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
