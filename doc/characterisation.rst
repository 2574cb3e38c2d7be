.. ===========================================================================
.. characterisation.rst          Liberty of the rh cells and its checks
.. ===========================================================================

=====================
Cell characterisation
=====================

1 Method
========

The characteriser (``python -m iterchain.characterise``) reads only the netlist
that ``signoff extract`` writes for each cell (build/extracted/CELL.spice),
the cell's function and pin list (iterchain/characterise/cells.py) and the
corners of the specification. It simulates with the kit's models in ngspice,
with the kit's .spiceinit beside each deck, one thread per run and one run
folder per job, on a pool of workers as large as the cores the process may
use. ``make`` runs it after the extraction and writes build/lib/, and the
committed lib/ must equal that within signoff's rebuilt tolerance.

The tables use the kit's thresholds (delay at 50 % of the swing, slew from 20 %
to 80 %) and index values from the kit's own grids. An input is a straight
ramp whose 20 % to 80 % time is the index slew, as signoff drives it.

==================  =====================================================
index               values
==================  =====================================================
input slew (ns)     0.0186, 0.0966, 0.3294, 1.263, 2.5074
load (pF)           0.001, 0.0234, 0.0648, 0.18, 0.3
constraint (ns)     0.0186, 0.51636, 2.5074 (constrained by related pin)
==================  =====================================================

Each quantity is measured as the table below describes.

==========================  ==================================================
quantity                    method
==========================  ==================================================
delay, slew                 one ngspice process per arc and input slew, the
                            five loads as five instances in one transient
output internal energy      supply charge of the same transient, less the
                            leakage over the window and, for a rising output,
                            the load's C VDD2
setup, hold                 bisection inside one ngspice process per table,
                            bracketed from the neighbouring grid point (the
                            third point of a row extrapolated from the two
                            before it, inner points from three neighbours),
                            halved until the bracket is at most 1 ps wide, at
                            most 24 trials a point
least pulse width           the same search on the width of a GATE pulse,
                            writing 1 and writing 0, the wider one kept
pin capacitance             charge from the input source over the swing, in
                            every side state, the greatest kept
input internal energy       supply energy of a toggling input in the states
                            where the output holds, the greatest kept
leakage                     a DC operating point for each state, with the
                            storage nodes set by .nodeset, one deck a state
==========================  ==================================================

A setup time passes when Q takes the new D and its D to Q delay is at most
1.10 times the delay with D far ahead of the closing edge. A hold time passes
when Q moves by less than 10 % of the swing after D changes behind the
closing edge. A pulse passes when Q takes the new D within 1.10 times the
GATE to Q delay of a long pulse and settles within 10 % of its rail. Every
search has a count limit, and a search that finds no bracket stops with an
error that names the cell, arc and grid point. The Liberty value is the
passing end of the final bracket. Setup, hold and least pulse width are
measured with 1 fF on Q. With a heavier load, a D edge at the setup time
reaches Q later than 1.10 times the delay of an early D edge.

The search trials run with a charge tolerance of 1e-17 C and trtol 1 in place
of ngspice's 1e-14 C and 7. The default tolerance is large against the charge
of a node of a few fF, so the step control would pass over Q's glitch in a
hold trial and misplace Q's crossing in a setup trial. The Liberty is written
in a fixed order with six significant digits.

2 Checks by signoff and by the project
======================================

signoff simulates part of the Liberty again. The project checks the rest
itself, as the table below lists.

======================================  =========================================
figure                                  checked by
======================================  =========================================
delay and slew tables                   signoff arcs, at one grid point and any
                                        sharp bend, within 5 % or 2 ps
setup, hold, least pulse width          signoff arcs, the cell works at the value
                                        and is disturbed 30 % short of it
setup, hold, least pulse width          project, simulated again at 19 points
                                        of each corner (section 3.4), within
                                        5 % or 2 ps
pin capacitance                         signoff arcs, within a factor of 1.35
leakage of three states and the mean    signoff arcs, within a factor of 1.35
rise plus fall energy of each pin       signoff arcs, within a factor of 1.35
leakage of the other states             project, second opinion (section 3.1)
D to Q delay at 96.6 ps and 23.4 fF     project, second simulation (section 3.2)
load slope of the delay tables          project, RC estimate (section 3.3)
search and table logic                  project, tests/test_characterise.py
======================================  =========================================

3 Second opinion
================

Three figures of the typical library (``lib/rhcells_typ_1p20V_25C.lib``) are
compared with hand-written ngspice decks that share no code with the
characteriser. The decks are placed in ``tests/cases/characterise`` and are run
by ``tests/test_second_opinion.py`` on the extracted netlist
(``build/extracted/rh_dlhq_1.spice``) with the kit's ``.spiceinit``, the
``mos_tt`` models, 25 C, 1.2 V and one thread. A missing netlist, an ngspice
error or a missing measurement fails the test. The constraints of both corners
are simulated again by a bench of signoff's (section 3.4).

3.1 Leakage
-----------

The leakage of the state ``D&!GATE&!Q`` is taken from a transient instead of an
operating point. Q=0 is written through the open latch, GATE is lowered and D
is raised. The VDD current is then averaged over the last 1 us of a 5 us hold,
to let floating nodes inside off stacks settle. A second instance in the same
deck holds Q=1 (``D&!GATE&Q``) on a supply of its own. Its figure must match
its own Liberty value and must differ from the Q=0 value by more than the
tolerance, so a swapped state is caught. The Liberty value of Q=1 is 35 %
below that of Q=0.

3.2 Delay
---------

The D to Q delay at an input slew of 0.0966 ns and a load of 0.0234 pF is a
grid point, so it is read from the tables without interpolation. It is
measured on a single transparent instance driven by a PULSE source with edges
of 0.161 ns (0.0966 ns from 20 % to 80 %), with gear integration and a step of
at most 1 ps. The 50 % crossings of D and Q are found with ``meas ... when``.
Each Liberty edge must match the measured edge of its own sense and must miss
the opposite one. Note that cell_fall is 7 % above cell_rise at this point.

3.3 Load slope
--------------

As a coarse check of the load axis, the slope of each delay table between
0.0234 pF and 0.0648 pF is compared with ln 2 times the equivalent resistance
of the Q driver (3/4 VDD over its saturation current). The saturation current
is taken from an operating point of a transparent instance whose Q is held at
the opposite rail by a source.

3.4 Constraints
---------------

The bench recheck_rh_dlhq_1 (``python -m iterchain.recheck``) simulates 19
constraint points of the committed Liberty of each corner again, on the
extracted netlist and with the models that signoff supplies. Its row
constraint_misses_rh_dlhq_1 allows no miss. The points are four of each setup
and hold table (D slew by GATE slew of 18.6 by 18.6 ps, 18.6 by 2507.4 ps,
516.4 by 516.4 ps and 2507.4 by 18.6 ps), for a rising and a falling D, and
the least GATE pulse at each of the three slews.

Every trial is an ngspice run of its own with 1 fF on Q, behavioural ramp
sources and a time step of at most 2 ps. It shares no deck or judgement with
the characteriser and applies the criteria of section 1 to the Q waveform
that wrdata writes. Setup and pulse trials are compared with a reference run
in which D, or the whole pulse, lies 2 ns clear of the edge, and a pulse must
write both levels.

A point is within tolerance, the greater of 5 % of its value and 2 ps, when
the cell works at the Liberty value plus the tolerance and fails at the
Liberty value less the tolerance. Each point and its verdict (within,
optimistic or pessimistic) is listed in points.txt of the bench's run folder.

3.5 Results
-----------

The table below holds the figures of the run
``.venv/bin/python -m pytest tests/test_second_opinion.py -q -s`` on 2026-12-20
after the gate buffer of the latch was widened. The ratio is the second opinion
over the Liberty figure.

=============================  ===========  ==============  ======  ===================
figure                         Liberty      second opinion  ratio   required
=============================  ===========  ==============  ======  ===================
leakage D&!GATE&!Q             573.493 pW   573.493 pW      1.0000  within 10 %
leakage D&!GATE&Q              375.728 pW   375.728 pW      1.0000  within 10 %
Q=1 hold against D&!GATE&!Q    573.493 pW   375.728 pW      0.6552  outside 10 %
cell_rise                      0.30240 ns   0.30233 ns      0.9998  within 3 %
cell_fall                      0.32397 ns   0.32382 ns      0.9995  within 3 %
falling Q against cell_rise    0.30240 ns   0.32382 ns      1.0708  outside 3 %
rising Q against cell_fall     0.32397 ns   0.30233 ns      0.9332  outside 3 %
cell_rise load slope           2.515 ns/pF  2.384 ns/pF     0.948   within a factor 2
cell_fall load slope           1.968 ns/pF  1.853 ns/pF     0.942   within a factor 2
=============================  ===========  ==============  ======  ===================

The slope estimates come from saturation currents of 236.7 uA (pull-up, 3.80
kohm) and 290.0 uA (pull-down, 3.10 kohm).

4 rh_dlhq_1 beside sg13g2_dlhq_1
================================

The tables below set rh_dlhq_1 beside the kit's sg13g2_dlhq_1 at an input slew
of 96.6 ps and a load of 23.4 fF. Setup and hold are interpolated in both
libraries at 96.6 ps on both pins, because neither constraint grid holds that
point. They were printed by ``python -m iterchain.compare`` from the
committed lib/, which ``python -m iterchain.characterise rh_dlhq_1`` wrote on
the change that set the resolution of the constraint searches to 1 ps.
signoff's rebuilt check holds every later build within 1 % of it.

Note that the kit's criterion for setup and hold is not published with its
Liberty, so a ratio of setup or hold shows the two definitions as much as the
two cells. The slowest arc is GATE to Q falling, whose clock wiring runs
beside storage-node wiring on Metal3. D carries 11.0 fF, because it drives
both data inverters of the faster write path.

Table 4.1 gives the typical corner (tt, 1.20 V, 25 C).

============================  ==============  ==============  ======
figure                        rh_dlhq_1       sg13g2_dlhq_1   ratio 
============================  ==============  ==============  ======
area (um2)                    61.7            30.8            2.00  
D to Q rise (ps)              302.4           276.8           1.09  
D to Q fall (ps)              324.0           246.2           1.32  
GATE to Q rise (ps)           334.1           250.9           1.33  
GATE to Q fall (ps)           365.2           251.6           1.45  
setup, D rising (ps)          86.3            117.6           0.73  
setup, D falling (ps)         155.2           44.7            3.47  
hold, D rising (ps)           -48.1           -108.0          0.45  
hold, D falling (ps)          -68.6           -35.6           1.93  
leakage, mean of states (pW)  458.2           368.5           1.24  
D capacitance (fF)            11.0            2.3             4.82  
GATE capacitance (fF)         3.7             2.3             1.62  
============================  ==============  ==============  ======

Table 4.2 gives the slow corner (ss, 1.08 V, 125 C).

============================  ==============  ==============  ======
figure                        rh_dlhq_1       sg13g2_dlhq_1   ratio 
============================  ==============  ==============  ======
area (um2)                    61.7            30.8            2.00  
D to Q rise (ps)              475.3           417.1           1.14  
D to Q fall (ps)              501.6           373.1           1.34  
GATE to Q rise (ps)           518.2           377.3           1.37  
GATE to Q fall (ps)           568.8           384.5           1.48  
setup, D rising (ps)          145.1           178.9           0.81  
setup, D falling (ps)         260.6           74.3            3.51  
hold, D rising (ps)           -91.4           -164.0          0.56  
hold, D falling (ps)          -111.9          -60.2           1.86  
leakage, mean of states (pW)  2686.3          1700.6          1.58  
D capacitance (fF)            10.8            2.1             5.05  
GATE capacitance (fF)         3.6             2.1             1.69  
============================  ==============  ==============  ======
