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

The figures below come from one run of ``taskset -c 0,1 bash .ci/run`` with
HOME unset, in a clean clone of commit 0ea71b4 with the locked files beside
it, on this project's 8-core AMD EPYC machine pinned to cores 0 and 1. The
run ended with SIGNOFF OPEN after 42 s of wall time.

2 Stages
========

Table 1 compares each measured stage with the release 1 budget of the
architecture, section 13. Only rh_dlhq_1 is built, so the figures cover one
cell, with no Liberty, no SEU testbench, no study, no routed block and no
faults.

.. list-table:: Table 1. Measured stages against the budget
   :header-rows: 1
   :widths: 30 30 14 14 12

   * - Budget stage
     - Measured stages
     - Wall (s)
     - Measured (core-min)
     - Budget (core-min)
   * - install and unit tests
     - venv, setup, unit (50 tests)
     - 22.5
     - 0.37
     - 3
   * - draw cells, write views, signoff extract
     - draw, extract
     - 1.5
     - 0.03
     - 2
   * - characterisation, two corners
     - characterise (rh_dlhq_1 only, pinned run of section 4)
     - 184.9
     - 6.04
     - 36
   * - SEU study, typical corner
     - not built
     - n/a
     - n/a
     - 15
   * - routed test block
     - not built
     - n/a
     - n/a
     - 8
   * - signoff binding SEU testbenches
     - not built
     - n/a
     - n/a
     - 6
   * - signoff run, other checks and faults
     - signoff (one cell, no faults)
     - 17.1
     - 0.50
     - 35
   * - total release 1
     -
     - 41.1
     - 0.90
     - 105

3 Notes
=======

The signoff stage took 0.50 core-minutes for drc, abutment, lvs, pex, lef,
original, logic at two corners and the rebuilt LEF of one latch. The logic
check at two corners took 13 s of its wall time. The stages that are not built
stay on the pending list under ``project:budget`` until the issue that builds
each one measures it on two pinned cores.

4 Characterisation
==================

The characteriser was measured alone on rh_dlhq_1 at both corners with
``taskset -c 0,1 .venv/bin/python -m iterchain.stage characterise --
.venv/bin/python -m iterchain.characterise`` on the change that added it. It
took 184.9 s of wall time and 6.04 core-minutes. The wall time of each
single-threaded ngspice job gives the split below.

==============================  ====================  ==============
job kind                        count, two corners    core-seconds
==============================  ====================  ==============
delay, slew and output energy   2 arcs, 20 rows       107.1
setup and hold                  4 tables, 8 runs      179.8
least pulse width               1 pin, 2 runs         29.3
input capacitance and energy    2 pins, 8 runs        43.1
leakage                         6 states, 12 runs     2.6
==============================  ====================  ==============

Scaled by the counts of the eight cells (18 delay arcs, 60 constraint tables,
20 pulse widths and 26 input pins, as the cells of the architecture need
them), characterisation would take about 81 core-minutes, against the 36 of
the budget. This is over the budget by a factor of 2.2. Constraint tables are
56 % of it. Each constraint trial simulates 15 ns at a step of at most 40 ps
although the edges sit in its last 8 ns, and each delay row runs 10 ps steps
through up to 33 ns of settling. Starting each trial closer to its edges,
trimming the settling time with the load, and running the reference delay
once per table would bring it under. Until that is measured the stage stays
under ``project:budget``.

