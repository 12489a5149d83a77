5.5 Wiring of the gain cell
---------------------------

The gain cell's own wiring is worked out from its drawing (``layout/vartwa_cell.tcl``)
and carried in the extracted core by ``vartwa/wiring.py``, because Magic's resistance
extraction places the HBT terminals at the wrong points (section 5.6). Sheet
resistances and the resistance of one via cut are those of Magic's extraction rules for
the kit, whose typical set and high-end and low-end sets are listed below. The kit's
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
     - Q2's base contact strip (0.24 um), the 0.6 um rising line and the link on Metal1,
       stack to TopMetal1, onto CCB's top plate
     - Q2's base
     - 8.009
     - 10.703
     - 5.952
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
     - 0.289
     - 0.568
     - 0.134

Of the emitter path, RE's ground rows alone give 0.375 ohm (typical), 0.833 ohm (high)
and 0.208 ohm (low), and RDMP's ground row alone 0.532, 1.158 and 0.302 ohm. The base
path holds 0.98 ohm in its stack and 1.21 ohm in RB's contact head, and the collector
path 0.55 ohm in its two TopVia2 cuts.

The cascode-base bypass loop runs from Q2's base through CCB and RDMP to the plane,
and its wiring inductance is worked out segment by segment against the Metal3 and
Metal4 plane, which carries the return directly above the Metal1 parts and below the
top-metal parts. Heights and thicknesses are the LEF's. A strip uses Wheeler's
narrow-strip form (width at most the gap) or Hammerstad's wide-strip form, with the
strip's thickness added to its width, and a strip fed at one end counts a third of its
length. A via stack through a cut in the plane uses Grover's partial self-inductance
of a straight bar (mean distance 0.447 times the side), which is an upper bound because
the return runs round the cut's edge. The capacitor's bottom plate counts as a sheet
0.78 um over Metal4, mu0 times height per square of its current path. The segments are
listed below.

.. list-table::
   :header-rows: 1

   * - Segment
     - Form
     - Size (um)
     - Inductance (pH)
   * - Q2's base contact strip
     - strip, fed at one end
     - 0.24 wide, 1.55 under the plane, 14.9 long
     - 2.97
   * - Metal1 to the rising line
     - strip
     - 0.24 wide, 2.95 long
     - 1.76
   * - Rising line
     - strip
     - 0.6 wide, 11.67 long
     - 5.93
   * - Link to the stack
     - strip
     - 0.45 wide, 4.3 long
     - 2.32
   * - Stack from Metal1 to TopMetal1
     - bar
     - 5.23 high, 3.4 square
     - 1.25
   * - TopMetal1 onto CCB
     - strip
     - 3.4 wide, 1.83 over the plane, 1.5 long
     - 0.40
   * - CCB's bottom plate
     - sheet
     - 0.78 over Metal4, 1.4 squares
     - 1.36
   * - Stack from Metal5 to Metal1
     - bar
     - 3.95 high, 3.4 square
     - 0.79
   * - Strap over RDMP's width
     - strip
     - 1.6 wide, 1.25 long weighted by current
     - 0.47

The loop holds 17.3 pH, 14.6 pH of it between Q2's base and CCB and 2.6 pH between
CCB and the plane, and it resonates with CCB's 600 fF near 50 GHz. The Metal1 segments
dominate, and the estimate is good to about 30 %. The two parts are inserted where they
lie, in series with the cascode_base and damping resistances, because CBD carries 43 fF
to the plane that would bypass an inductance placed whole at RDMP's ground end.

The cell's own share of the taps is not inserted, because it belongs with the tap
inductance of the core: about 20 pH on the 41 um TopMetal2 strip of the collector and
about 7 pH on the base path.

5.6 The resistance-extracted view
---------------------------------

``make rcview`` runs the sp bench at typ and slow on the capacitance-only view, on the
core extracted with wiring resistance (``benches/rcview.toml``, ``parasitics = "rc"``),
and on the same extraction of a copy of the core whose only VSS label is the strap's
pin at x 224.5, then classifies both resistance extractions with ``python3 -m
vartwa.rcview classify``. A run on the resistance-extracted core takes about 100 s in
place of 15 s. Magic extracts it with the typical sheet values at every corner.

The table below gives the resistors of the core as drawn (3,182) by class and size, and
the sum of those under 100 ohm. With the VSS port moved, VSS holds 114, 594, 658 and 375
in the four sizes (2,743 in all).

.. list-table::
   :header-rows: 1

   * - Class
     - Under 1 ohm
     - 1 to 100 ohm
     - 100 ohm to 100 kohm
     - 100 kohm and more
     - Sum under 100 ohm (ohm)
   * - VSS
     - 147
     - 662
     - 691
     - 680
     - 16209
   * - VCC
     - 21
     - 208
     - 227
     - 18
     - 5816
   * - Bias side and other
     - 15
     - 239
     - 131
     - 0
     - 7146
   * - Terminations
     - 10
     - 12
     - 1
     - 0
     - 77.6
   * - Line ends
     - 12
     - 2
     - 0
     - 0
     - 38.8
   * - Gain cells, emitter
     - 0
     - 6
     - 0
     - 0
     - 9.9
   * - Gain cells, base
     - 12
     - 12
     - 6
     - 0
     - 23.7
   * - Gain cells, collector
     - 28
     - 3
     - 0
     - 0
     - 28.3
   * - Gain cells, bypass
     - 21
     - 18
     - 0
     - 0
     - 240.9

Magic reduces each net to a network between device terminals. An HBT has no terminal
of its own in that network, so it joins its net at the net's first label or tile. The
effective resistances of the gain cell's paths on the extraction, from ``vartwa.rcview``
with the VSS port on the strap, are compared below with the values of section 5.5
(typical).

.. list-table::
   :header-rows: 1

   * - Path
     - Extraction (ohm)
     - Drawing (ohm)
     - Note
   * - Q1's emitter to RE
     - 1.62 to 1.67
     - 0.41
     - Q1 joins at finger 1, so one finger's eight cuts carry all eight fingers
   * - RE's ground end to the VSS port
     - 0.70 to 0.73 (2.03 to 2.05 as drawn)
     - 0.375 and the shared ground
     - RE's terminal is a point at the centre of its contact row
   * - RDMP's ground end to the VSS port
     - 1.59 to 1.60 (2.90 to 2.91 as drawn)
     - 0.53 and the shared ground
     - as for RE, with the centre over the gap in the Via2 row
   * - Q2's base to CCB
     - 6.71
     - 8.01
     - Q2 joins at RCB's end, so the base strip and the rising line are missing
   * - CCB to RDMP
     - 1.23
     - 0.96
     -
   * - B pin to RB
     - 3.84
     - 2.78
     - RB's terminal is a point at the centre of its contact head
   * - Q2's collector to the C pin
     - 0
     - 1.55
     - Q2 joins at the D pin on the core's top edge
   * - C pin to CPC
     - 0.55
     - 0.29
     -

The terminations' taps read 2.23 ohm (GT to RT) and 2.24 ohm (DT to RD) and 1.74 and
1.77 ohm on to their capacitors, on 42 and 44 ohm resistors.

The runs below are at the typical and slow corners, after trim. C is the
capacitance-only view (``make rcview``), R0 the resistance-extracted core as drawn and
R1 with its VSS port on the strap (both ``make rcview``). R2 is R1 with each cell's
emitter resistor set to 0.412 ohm, and R3 is R2 without the 393 resistors of 100 kohm
and more, both written by ``python3 -m vartwa.rcview edit`` and run with ``python3 -m
vartwa.rcview run`` in the folder of R1's run at the same corner.

.. list-table::
   :header-rows: 1

   * - View
     - S21 least, typ (dB)
     - Flatness, typ (dB)
     - S21 least, slow (dB)
     - Flatness, slow (dB)
     - Cell current, typ (mA)
   * - C
     - 11.650
     - 0.706
     - 9.730
     - 1.288
     - 3.383
   * - R0
     - 10.264
     - 1.020
     - 8.565
     - 1.414
     - 3.289
   * - R1
     - 10.852
     - 1.026
     - 9.003
     - 1.614
     - 3.304
   * - R2
     - 11.272
     - 1.038
     - 9.354
     - 1.631
     - 3.440
   * - R3
     - 11.272
     - 1.038
     - 9.354
     - 1.631
     - 3.440

The two artefacts are worth 0.59 dB (VSS port) and 0.42 dB (emitter terminal) of least
S21 at typ and 0.44 and 0.35 dB at slow, 1.01 and 0.79 dB together. The port moves
every cell's return from RE by 1.33 ohm. Substrate resistors of 100 kohm and more
change nothing. The remaining 0.38 dB (typ and slow) between R2 and C is split below
by joining every piece of the nets of one class at a time on R2 (``--short``).

.. list-table::
   :header-rows: 1

   * - Class joined on R2
     - S21 least, typ (dB)
     - Flatness, typ (dB)
     - S21 least, slow (dB)
     - Flatness, slow (dB)
   * - none (R2)
     - 11.272
     - 1.038
     - 9.354
     - 1.631
   * - Terminations and line ends
     - 11.402
     - 0.754
     - 9.423
     - 1.314
   * - VCC and bias side
     - 11.190
     - 1.045
     - 9.307
     - 1.635
   * - Gain cells, bypass
     - 11.187
     - 1.080
     - 9.267
     - 1.674
   * - Gain cells, base
     - 11.391
     - 0.980
     - 9.503
     - 1.558
   * - Gain cells, collector
     - 11.387
     - 0.981
     - 9.493
     - 1.561
   * - VSS
     - 11.508
     - 0.987
     - 9.553
     - 1.589

The terminations' taps take 0.13 dB (typ) and 0.07 dB (slow) of S21 and 0.28 and
0.32 dB of flatness, the largest share of the flatness the extraction loses. The bias
side's wiring raises the cell current by 3 % (3.336 mA at typ with it joined), which was
not split further. The cells' base, collector and VSS
wiring each cost 0.12 to 0.24 dB. The cascode-base wiring adds 0.08 to 0.09 dB,
because it adds to RDMP's damping.

5.7 The drawn wiring in the rows
--------------------------------

With the elements of section 5.5 inserted in the capacitance-only extraction
(``python3 -m vartwa.wiring`` on the run's netlist, then ``python3 -m vartwa.rcview
run``), the sp bench gives the figures below, each with the corner's own sheet and via
values. The capacitance-only view gives 11.650, 9.730 and 13.733 dB least S21 and 0.706,
1.288 and 0.551 dB flatness at typ, slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 least (dB)
     - Flatness (dB)
     - mu least
     - Cell current (mA)
   * - typ
     - 11.374
     - 0.701
     - 1.023 at 60 GHz
     - 3.294
   * - slow
     - 9.156
     - 1.310
     - 1.021 at 60 GHz
     - 3.235
   * - fast
     - 13.563
     - 0.542
     - 0.626 at 39.5 GHz
     - 3.398

At slow the high-end values cost 0.32 dB against the typical ones (9.472 dB and
1.289 dB), which the resistance extraction cannot show. At typ and slow mu holds on
code 15 too (1.023 and 1.021).

At the fast corner mu falls below 1 at 39.5 GHz, the mode that limits the base series
resistor (section 4.14). Neither the cascode-base resistance nor the loop inductance
does it alone: with every resistance and no inductance mu is 1.026, and with the
inductance and no resistance 1.026. With both, the least mu at fast after trim (code 5)
depends on the loop inductance as listed below, all parts scaled together. On code 15
at 17.3 pH mu is -0.56, on code 0 it is 1.026. With the whole 17.3 pH at RDMP's ground
end mu is -0.09.

.. list-table::
   :header-rows: 1

   * - Loop inductance (pH)
     - mu least at fast
   * - 0
     - 1.026
   * - 8.6
     - 1.026
   * - 10.0
     - 1.013
   * - 13.0
     - 0.923
   * - 17.3
     - 0.626
   * - 20.0
     - 0.431

The drawn loop is therefore unstable at fast within the estimate's uncertainty, and
the cascode-base route needs less inductance and resistance (a wider and shorter route
from Q2's base to CCB) or the damping re-derived for 30 to 50 GHz, before the rows can
carry the drawn wiring.
