5.5 Thermal offset of the matched row
-------------------------------------

The trim reads the replica, and the cells' current follows the reference HBTs through
the mirror. Both sit in the matched row of the bias side, under the base termination,
while the cells dissipate 47 mW at least 120 um away. The kit's npn13G2 models each
HBT's heating of itself (3.26 kK/W (4/Nx)^0.9, 1.75 kK/W for a cell's Nx = 8 device),
but SPICE has no heating of one device by another. The cells therefore run warmer than
the reference by more than the model knows, and their current at the trimmed code is
higher than the replica reading implies. The difference is estimated by hand below and
applied to the cells as a temperature offset in one run.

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
