.. ===========================================================================
.. budget.rst          CI time per stage against the budget
.. ===========================================================================

===================
CI time per stage
===================

1 Measurement
=============

CI must finish within 60 minutes on a 2-core machine, which is 120
core-minutes. ``make test`` runs every stage through ``iterchain.stage``, which
prints the wall time and the CPU time of the stage's processes in
core-minutes.

The figures below come from one run of ``taskset -c 0,1 bash .ci/run`` in a
clean clone of commit bdde207 with the locked files beside it, on this
project's 8-core machine pinned to cores 0 and 1. The run ended with
SIGNOFF OPEN after 407 s of wall time.

2 Stages
========

Table 1 compares each measured stage with the release 1 budget of the
architecture, section 13. Only rh_dlhq_1 is built, so the figures cover one
cell with its Liberty at two corners, its SEU testbench and the SEU study of
rh_dlhq_1 and sg13g2_dfrbp_1, with no routed block and no faults. The draw
and extract stages run twice, once ahead of the unit tests and once in the
build, and both runs are counted.

.. list-table:: Table 1. Measured stages against the budget
   :header-rows: 1
   :widths: 30 30 14 14 12

   * - Budget stage
     - Measured stages
     - Wall (s)
     - Measured (core-min)
     - Budget (core-min)
   * - install and unit tests
     - venv, setup, unit (269 tests)
     - 76.9
     - 1.27
     - 3
   * - draw cells, write views, signoff extract
     - draw, extract (twice), views, geometry, report
     - 7.2
     - 0.14
     - 2
   * - characterisation, two corners
     - characterise (rh_dlhq_1)
     - 199.5
     - 6.50
     - 36
   * - SEU study, typical corner
     - seu (rh_dlhq_1 and sg13g2_dfrbp_1)
     - 59.4
     - 1.90
     - 15
   * - routed test block
     - not built
     - n/a
     - n/a
     - 8
   * - signoff binding SEU testbenches
     - within signoff (seu_rh_dlhq_1, two corners)
     - see below
     - about 0.4
     - 6
   * - signoff run, other checks and faults
     - signoff (one cell, no faults, with its SEU testbench)
     - 61.5
     - 1.75
     - 35
   * - total release 1
     -
     - 404.5
     - 11.56
     - 105

3 Notes
=======

The signoff stage took 1.75 core-minutes for drc, abutment, lvs, pex, lef,
original, logic, liberty and arcs at two corners, the rebuilt views, the
geometry testbench and the binding SEU testbench. The SEU testbench is one
ngspice run of 14 instances at each corner, and it took 0.20 core-minutes at
the typical corner and 0.19 at the slow one when it was run alone. The study
runs 52 jobs for the two cells. The stages that are not built stay on the
pending list under ``project:budget``.

4 Characterisation
==================

The characteriser was measured alone on rh_dlhq_1 at both corners with
``taskset -c 0,1 .venv/bin/python -m iterchain.stage characterise --
.venv/bin/python -m iterchain.characterise rh_dlhq_1`` on the change that
made the constraint and pulse searches alter their source waveforms in place
of a reset of the circuit. It took 131.2 s of wall time and 4.30
core-minutes, against 6.04 before that change. The wall time of each
single-threaded ngspice job gives the split below.

==============================  ====================  ==============
job kind                        count, two corners    core-seconds
==============================  ====================  ==============
delay, slew and output energy   2 arcs, 20 rows       101.8
setup and hold                  4 tables, 8 runs      90.3
least pulse width               1 pin, 2 runs         19.2
input capacitance and energy    2 pins, 8 runs        43.5
leakage                         6 states, 12 runs     2.9
==============================  ====================  ==============

Scaled by the counts of the eight cells (18 delay arcs, 60 constraint tables,
20 pulse widths and 26 input pins, as the cells of the architecture need
them), characterisation would take about 54 core-minutes, against the 36 of
the budget. This is over the budget by a factor of 1.5. Constraint tables are
42 % of it and delay rows 28 %. Each delay row runs 10 ps steps through up
to 33 ns of settling, and a longer step of 25 ps moved the slews of small
loads by up to 12 %, so the step stays. Trimming the settling time with the
load, running the reference delay of a constraint table once, and a
neighbour guess for the first point of each table would bring it closer.
Until that is measured the stage stays under ``project:budget``.
