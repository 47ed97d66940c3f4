=======================================================
Quadrature spread, attempt B: ring loads of other sizes
=======================================================

This is one of the three recorded attempts at the spread of each
adjacent-phase spacing at 1 GHz, tt, under fixed-seed mismatch (design
notes, entry 1.36, Quadrature over 24 fixed seeds). Own row quadrature_30
names the three as out of reach. The runs below were scratch runs and their
folders were not kept.

Ring loads of other sizes, on the core's schematic at a fixed 105 uA over
seeds 1 to 10. A split with one group's mismatch removed put the ring's 1.78
deg rms on the Vbp devices (1.12 deg), the input pairs (0.91), the tails
(0.60) and the diodes (0.20): at mid-swing the diode carries about 0.1 % of
the current and the crossing is set by the Vbp device against the tail.
Three sizings that keep the tail gain at 2 (diode, Vbp device and tuning
diode 4/16/10, 10/30/20 and 10/20/15 um) read 2.03, 1.73 and 1.77 deg rms. A
0.18 um device carries 0.14 to 0.53 of a 0.15 um one's current over the
corners and currents, so a longer load breaks the tail gain. None was taken,
and the core is not redrawn.
