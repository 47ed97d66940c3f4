========================================================
Quadrature spread, attempt A: other converter structures
========================================================

This is one of the three recorded attempts at the spread of each
adjacent-phase spacing at 1 GHz, tt, under fixed-seed mismatch (design
notes, entry 1.36, Quadrature over 24 fixed seeds). Own row quadrature_30
names the three as out of reach. The runs below were scratch runs and their
folders were not kept.

Other converter structures, in a harness of two converters on ideal
ring-like inputs (30 seeds at tt, spacing sigma against 4.9 to 5.7 ps for
the converter of entry 1.34 in the same harness): poly-resistor loads
(res_high_po, 1.6 to 3 kOhm, under a shared PMOS diode) 6.0 to 23 ps; a
resistor-loaded stage ahead of the present first stage 12.9 to 16.8 ps; a
symmetric decision with crossed NMOS in place of the current-mirror
comparators 16 to 18 ps, with 61.5 % duty. Within the headroom at ss_cold a
resistor load reaches a gm R of about 1.5, and in every variant the spread
grew as the slope at the comparator's output fell (14 mV/ps for the converter of entry
1.34, 3 to 8 mV/ps in the variants). None was taken.
