================================================================
Quadrature spread, attempt C: the converter resized for matching
================================================================

This is one of the three recorded attempts at the spread of each
adjacent-phase spacing at 1 GHz, tt, under fixed-seed mismatch (design
notes, entry 1.36, Quadrature over 24 fixed seeds). Own row quadrature_30
names the three as out of reach. The runs below were scratch runs and their
folders were not kept.

The present converter resized for speed and matching with the sensitivity
harness: tail 12/0.25 um (1.5 times a ring tail's W/L), diodes 2/0.15 and
cross-coupled loads 1.75/0.15 um, comparator PMOS 3/0.15 and NMOS mirrors
3/0.45 um, first-inverter NMOS 3/0.2 um. Over the 24 seeds it read 0.70 to
4.92 deg, every sample within 5 deg, but its duty at 1 GHz was 55.00 to
55.11 % at ss_cold against 55 %: the long mirror slows the falling edge. The
first inverter's PMOS at 6 um instead of 4 brings ss_cold to 52.95 to 53.05
% (5 um with a 8 um output NMOS gave 53.10 to 53.21 %, mirrors at 0.35 um
54.15 to 54.26 %), and moves sample 13 from 4.92 to 5.03 deg (both ``signoff
sim`` runs whose searches started from the older typical set).

It was taken, with the 6 um PMOS, as the converter of
``cells/qvco_converter.spice`` (design notes, entry 1.36, Fix). ``make
mismatch SAMPLES=100`` on commit cffa969 with it read 94 of 100 samples
within 5 deg, the worst 8.28 deg, and 2.01 to 2.17 deg of sigma on each
spacing (design notes, Section 8), so the plan's design target of 1.2 deg is
not reached.
