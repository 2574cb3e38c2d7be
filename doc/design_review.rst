.. ===========================================================================
.. design_review.rst          design review findings and their cover
.. ===========================================================================

=======================
Design review findings
=======================

1 First review
==============

The design review of the architecture found thirteen faults in the plan, each
shown by a failing case. The plan was changed for every finding but the last,
which stays open until the die's stages can be measured.

At present the project holds the skeleton and one cell, rh_dlhq_1, with its
layout, schematic, LEF and Verilog function model. That cell is in sign-off for
drc, abutment, lvs, lef, original and pex. The characteriser, Liberty, the SEU
testbench and study, the flip-flops, the routed test block and the die are not
built yet. Where the check or test that covers a finding does not exist, the
cover column names the row of signoff/pending that holds it.

Table 1 lists the findings of the first review.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 4 14 8 30 26 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Cover
   * - 1
     - CI time budget
     - serious
     - Constraint tables of 4 by 4 points with 10-step bisections, each step
       in its own ngspice process, came to about 19,200 runs over two
       corners. Characterisation needed 170 to 350 core-minutes and the SEU
       study 50 to 150, against 30 and 10 booked, so CI ran two to three
       hours on 2 cores.
     - Delay tables of 5 by 5 and constraint tables of 3 by 3 on the kit's
       index values. Each search runs inside one ngspice process, bracketed
       from the neighbouring point and halved to 1 ps. The SEU work is split into a
       binding testbench and a study at the typical corner, and the budget is
       105 core-minutes (the architecture, section 13).
     - ``make test`` prints the core-minutes of every stage
       (iterchain/stage.py, tests/test_stage.py), and doc/budget.rst holds the
       measurement on two cores. Characterisation of rh_dlhq_1 took 4.30
       core-minutes, which scales to about 54 for the eight cells, over the
       36 booked (doc/budget.rst, section 4). It stays under
       ``project:budget``.
   * - 2
     - Reset and set give the opposite Q
     - serious
     - A reset that pulls B and D low leaves the slave at (1, 0, 1, 0), so Q
       is 1 after a clear while Liberty says 0. Three of the four central
       cells fail the logic check.
     - Reset pulls A and C low and set pulls B and D low (the architecture,
       section 5.2).
     - signoff's logic check, and a schematic-level testbench that holds
       RESET_B low and expects Q at VSS. The cells are not built. Pending:
       ``project:cell:rh_dfrbpq_1``, ``project:cell:rh_dfrbpq_2``,
       ``project:cell:rh_sdfrbpq_1``, ``project:cell:rh_ddfrbpq_1``,
       ``project:cell:rh_dfsbpq_1``, ``project:cell:rh_dllrq_1``.
   * - 3
     - Latch reset fights the open access devices
     - serious
     - rh_dllrq_1 with GATE_N low, D = 1 and RESET_B low ends with all four
       nodes low and Q = 1, with crowbar current through the access devices.
     - The access devices of a transparent storage cell are held off while
       reset or set is asserted. The latch merges GATE_N with the reset and
       the flip-flops merge the clock phases (the architecture, section 5.2).
     - signoff's logic check with this vector, and a unit testbench of the
       same case. Pending: ``project:cell:rh_dllrq_1``, and for the
       flip-flops the logic rows of finding 2.
   * - 4
     - Slave written through pass devices from the master
     - serious
     - With the master at (1, 0, 1, 0) and the slave at (0, 1, 0, 1), a rising
       CLK joins opposite levels through four nMOS pass devices. All eight
       nodes head low and mismatch decides the result. The master never holds
       alone, so a missing master pull-up goes unnoticed.
     - The slave is written through four inverters, each slave node from a
       different master node (the architecture, section 5.2).
     - A capture testbench on the extracted flip-flop with D toggling every
       cycle at both corners, and the interlock_removed fault. Pending:
       ``project:cell:rh_dfrbpq_1``, ``project:fault:interlock_removed``.
   * - 5
     - Not enough wiring tracks in one row
     - serious
     - 13 nets cross the middle of an interleaved rh_dfrbpq_1 (8 storage
       nodes, D, D_N, two clock phases and the reset) against about 9 tracks
       on Metal1 and Metal2 in a 3.78 um row. rh_ddfrbpq_1 needs 17.
     - Metal3 is allowed inside cells as OBS, every signal pin keeps a Via1 to
       Via3 access stack, and the assembler counts the crossing nets before it
       draws (the architecture, sections 4.2 and 6.2). Router branches move
       to Metal4.
     - The count is covered. It is tested in tests/test_assembler.py, where
       a plan one track past the limit is refused and a plan exactly at it is
       drawn, and every cell plan goes through it before it is drawn. The
       dense assembler routes crossing nets on three Metal1 channel tracks
       and eight Metal3 tracks, and rh_dfrbpq_1 is drawn with at most ten
       nets across any x, its nodes not interleaved (section 7).
       rh_ddfrbpq_1 is not built (``project:cell:rh_ddfrbpq_1``).
   * - 6
     - Datasheets built from signoff's report
     - serious
     - report.json is missing in a clean checkout and is emptied at the start
       of every run, so datasheets built from it fail the rebuilt check on
       every landing.
     - ``make`` builds the datasheets from Liberty, the geometry measurement
       and the study results in build/ (the architecture, section 6.5).
     - Covered by the rule that no view is built from signoff's report. No
       datasheet exists yet, and the datasheet step with its test for a
       missing study result waits under ``project:datasheets``.
   * - 7
     - Pair hits on a transparent storage cell
     - serious
     - With CLK stopped low the master follows D, so an AC hit on it recovers
       and pair_misses reads 4 on a correct cell.
     - Each storage cell is hit only while it holds (the architecture,
       section 8.1).
     - The binding testbench on rh_dfrbpq_1 counting 0 misses, and a unit
       case with one stopped level that counts the misses. Pending:
       ``rhcells:spec:seu_pair_misses_rh_dfrbpq_1``, ``project:seu_bench``.
   * - 8
     - Clock-node hits untested
     - serious for the study
     - A 100 fC hit on CLK_P peaks at 1.55 mA and opens the slave's access
       devices for about 100 ps. That is a full write when D differs from Q,
       while single_flips still reads 0.
     - The study hits the clock, enable and complement nodes with D equal to Q
       and opposite, and compares the one-buffer rh_dfrbpq_1 with the
       two-buffer rh_ddfrbpq_1 (the architecture, section 8.3).
     - The study's report in doc/seu_study.rst. On rh_dlhq_1 it found a
       hit on clk_n with GATE closed and D opposite to Q flipping the latch
       at 35.2 fC (18.4 fC before the pMOS access devices), which stands on
       the pending list as
       ``project:seu:rh_dlhq_1:clk_n``. On rh_dfrbpq_1 a hit on clk_p
       with the slave holding and D opposite writes the slave at 39.2 fC,
       and one on clk_n writes the master at 54.2 fC
       (``project:seu:rh_dfrbpq_1:clk_p``). rh_ddfrbpq_1 is not built, so
       the comparison is open. Pending: ``project:seu_study``.
   * - 9
     - Planted faults that do not fire
     - serious
     - nodes_adjacent named a row spacing_rh_dfrbpq_1 that does not exist.
       interlock_removed leaves MA low and Q unchanged after a hit, so a
       testbench that looks only at Q or at a full inversion misses it.
     - The row is node_spacing_rh_dfrbpq_1. A flip is any storage node more
       than 10 % from its rail 2 ns after the hit, or a changed Q
       (the architecture, section 8.1).
     - signoff's faults check, which plants both patches of tests/faults/ and
       passes: the binding testbench counts three single flips with MPMA
       removed, and the geometry testbench reads 1.15 um with the MD strips
       beside MB. tests/test_faults.py holds that both patched plans pass the
       crossing count. No unit test runs the testbench on the patched
       schematic yet (``project:seu_bench``).
   * - 10
     - Die clock running against the data
     - serious, release 2
     - A 128-register chain clocked from its far end through 16 or more
       buffer stages puts its pad-side registers 0.7 to 2.3 ns from the mean
       arrival, against 400 ps in signoff's clocks check, and breaks hold at
       the chain entry.
     - A balanced tree for each chain within 400 ps of the mean, hold proven
       by signoff's timing at the fast corner, and kit delay cells where a hop
       is short (the architecture, section 11.2).
     - ``signoff run signoff/die.toml --only timing`` on the first routed
       die. Pending: ``project:release2``.
   * - 11
     - Router layers against the tech LEF
     - minor
     - Metal3 branches and Metal4 trunks run against the preferred directions
       of the tech LEF.
     - Metal3 trunks run horizontally in the channels and Metal4 branches
       vertically (the architecture, section 11.3).
     - signoff's routing check on the die. Pending: ``project:release2``.
   * - 12
     - Test block may swap in kit cells
     - minor
     - OpenROAD's repair can replace rh_dfrbpq_1 by sg13g2_dfrbpq_1, which has
       the same pins, and the routed block then no longer uses every cell.
     - The kit counterparts are DONT_USE in the block (the architecture,
       section 9).
     - signoff's routed check. No routed block exists. Pending:
       ``rhcells:routed``.
   * - 13
     - Release 2 time not budgeted
     - open
     - Die DRC at 1.5 mm, LVS of about 30,000 transistors and block timing add
       far more than the 15 core-minutes left in the hour.
     - None yet. The release 2 issues measure the die's stages first
       (the architecture, section 13).
     - The core-minutes per stage that ``make test`` prints
       (iterchain/stage.py, tests/test_stage.py), with the two-core
       measurement in doc/budget.rst. The die stages do not exist. Pending:
       ``project:release2:budget``, ``project:budget``.

2 Second review and project findings
====================================

A second review read the plan again and found two more cases, both by reading
the plan. Case 2.1 was then simulated at schematic level on a latch with
reset added, as section 2.1 describes. Case 2.2 is a sequence of logic states
and is argued from the circuit of the plan. The project adds one finding of its
own (P1).

Table 2 lists these findings. None of the cells that cases 2.1 and 2.2 concern
exists yet.

.. list-table:: Table 2. Findings of the second review and of the project
   :header-rows: 1
   :widths: 6 44 12 38

   * - No.
     - Finding
     - Severity
     - State
   * - 2.1
     - One hit on the internal reset node clears the hardened register
     - serious
     - Not built. Pending: ``project:review2:reset_node_hit``.
   * - 2.2
     - rh_cfgq_1 loads new data although DE is low at the clock edge
     - serious
     - Not built. Pending: ``project:review2:cfg_enable_hold``.
   * - P1
     - Latch storage node D is the data pin D
     - serious for the latch schematics
     - Fixed in rh_dlhq_1. Covered by its LVS and tests/test_plan.py.

2.1 Reset node hit
------------------

rh_dfrbpq_1 holds Q = 1 with CLK stopped low and RESET_B = 1. In the plan the
reset nMOS devices on A and C of both storage cells share one inverted RESET_B
net (RST), which sits at 0. A p-drain strike of 100 fC on the output of that
inverter drives RST high for tens of picoseconds, more than its small nMOS can
sink. SA and SC are then pulled low together, which is the AC pair that flips a
DICE cell, and Q falls and stays low. The binding testbench hits only storage
nodes, so every row passes. rh_dllrq_1 fails in the same way, and so does
rh_dfsbpq_1 through its set devices on B and D.

The fix applies to every cell with reset or set (rh_dfrbpq_1, rh_dfrbpq_2,
rh_sdfrbpq_1, rh_ddfrbpq_1, rh_dllrq_1 and rh_dfsbpq_1). The two reset (or
set) pull-downs of each storage cell are driven from separate inverters placed
at least 2.5 um apart, so one hit disturbs only one node. The outputs of both
inverters are added to the nodes of the binding single-hit testbench, which
puts them under the ``rhcells:spec:seu_single_flips_*`` rows of those cells
(for example ``rhcells:spec:seu_single_flips_rh_dfrbpq_1``).

The case was simulated at schematic level in ngspice at the typical corner
(tt, 1.2 V, 25 C) with tests/cases/review2/reset_hit.cir. None of the cells with
reset exists, so the deck adds reset to a copy of the rh_dlhq_1 schematic. Two
reset nMOS of W = 0.30 um pull LA and LC to VSS. In reset_hit_latch their gates
share one RST net from a single inverter of RESET_B (nMOS 0.30 um, pMOS
0.42 um, L 0.13 um), and in reset_split_latch each is driven by its own inverter
of the same size. Both latches are written to Q = 1 and closed, with RESET_B = 1.
A p-drain hit (double exponential, 5 ps rise and 50 ps fall) is then injected
on RST, or on the LA inverter output of the split latch. A flip is judged 2 ns
after the hit by the rule of finding 9.

Table 3 lists the measured outcomes.

.. list-table:: Table 3. Reset node hit on the latch schematic, tt, 1.2 V, 25 C
   :header-rows: 1
   :widths: 30 12 16 12 30

   * - Reset drive
     - Charge
     - Peak on hit net
     - Q after
     - Outcome
   * - Shared inverter
     - 100 fC
     - 2.22 V
     - 0 V
     - Flipped (LA = LC = 0, LB = LD = 1.2 V)
   * - Shared inverter
     - 13.3 fC
     - 1.39 V
     - 0 V
     - Flipped
   * - Shared inverter
     - 12.9 fC
     - 1.33 V
     - 1.2 V
     - Held
   * - Separate inverters
     - 100 fC
     - 2.22 V
     - 1.2 V
     - Held, LA falls to 0.14 V and recovers

The least charge that flips the shared net lies between 12.9 and 13.3 fC,
bracketed by eight bisection steps between 0 and 100 fC. The fix with separate
inverters holds the 100 fC hit. Until the cells are built the case stays on
``project:review2:reset_node_hit``.

The rh_dfrbpq_1 schematic takes the fix with one inverter for each of its four
reset pull-downs: RST_A and RST_C in the master, RST_SA and RST_SC in the
slave, each placed beside its pull-down, so a hit on one output disturbs one
node of one storage cell. tests/test_dfrbpq_schematic.py hits all four outputs
with 100 fC, with CLK stopped high and low and with Q at 1 and 0, at tt and
ss, and every case recovers. The drawn cell passes lvs, and signoff's binding
SEU testbench hits the four outputs of its extracted netlist with the storage
cell that each one pulls holding, at both corners, with no flip. The row stays
open for the reset and set cells that are not built yet.

2.2 Configuration register enable hold
--------------------------------------

In the plan rh_cfgq_1 gates its master access devices with CLK_N and DE, while
the slave opens on every high CLK whatever DE is. The master is written while
CLK is low and DE is high. If DE falls during that low phase after the master
has already taken its neighbour's bit, the next rising edge still moves that
bit into the slave, and the bank shifts a 17th time.

The fix opens the master with CLK_N alone and places a multiplexer ahead of it
that selects D when DE is high and the stored slave value when DE is low. The
register then holds exactly when DE is low at the rising edge. The case stays
on ``project:review2:cfg_enable_hold`` until rh_cfgq_1 is built.

2.3 P1 Latch storage node names
-------------------------------

The plan names the latch storage nodes A, B, C and D, and the latch has a data
pin D. SPICE names are case-insensitive and nets share one namespace with the
ports of a subcircuit, so the node D and the pin D would be one net, and LVS
would short the storage node to the input.

The latch storage nodes are named LA, LB, LC and LD. The flip-flops keep MA to
MD and SA to SD. This is covered by the LVS of rh_dlhq_1 in ``signoff run``
and by tests/test_plan.py, which checks that the storage nodes of every
schematic are distinct from its ports.

3 Review of the project's amendments
====================================

The project changed the plan in three places: the latch storage nodes are
named LA to LD (A1), the latch buffers its data input through D_N to D_P (A2),
and the assembler draws one 0.48 um column per contact or gate and routes
every crossing net on its own Metal3 track (A3). A fresh review of the plan
with these amendments, against the requirements alone, found no fault in A1
or A2. A3 has the three faults that Table 4 lists.

.. list-table:: Table 4. Findings of the review of the amendments
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 3.1
     - rh_dfrbpq_1 needs about 13 nets across its middle and rh_ddfrbpq_1
       about 17, while Metal3 on the 0.48 um grid offers 7 tracks, so six of
       the eight cells are refused.
     - serious
     - Count and route Metal1 tracks between the pad rows and over the
       diffusions together with Metal3, and run the crossing count on every
       cell plan before it is merged.
     - Fixed by the dense assembler (section 6). rh_dfrbpq_1 is drawn and
       passes drc, lvs and logic in signoff; rh_ddfrbpq_1 is not built
       (``project:cell:rh_ddfrbpq_1``).
   * - 3.2
     - With one 0.48 um column for every contact and gate, the n row of
       rh_dfrbpq_1 (about 32 nMOS in at least four diffusion strips) needs
       about 71 columns, 34.08 um and 128.8 um2, against the goal of
       122.5 um2.
     - serious
     - Draw gates at the least contacted pitch (0.51 um) and keep only the
       pin columns on the 0.48 um grid.
     - Fixed by the dense assembler (section 6). rh_dlhq_1 meets its goal
       (61.69 um2 against 77.1 um2). rh_dfrbpq_1 is 146.97 um2 against
       122.5 um2 (``rhcells:goals:rh_dfrbpq_1.area_um2``, section 7).
   * - 3.3
     - The crossing count allows 7 nets at a column, and a pin in such a
       column is left with no room for a Via2 and Via3 landing.
     - minor
     - Check every pin's Via1 to Via3 stack before the cell is written.
     - Already handled. The assembler searches every pin column for a stack
       clear of its own Metal2 and Metal3 and refuses the plan otherwise,
       tested in tests/test_assembler.py (pin_blocked) and for every cell in
       tests/test_plan.py.

4 Held-out checks on the first latch
====================================

Two more faults were found in rh_dlhq_1 as it landed, one by the kit's DRC
on kit cells placed beside it and one by reading the node spacing definition.
The plan was changed for both. Table 5 lists them with the run or test that
covers each.

.. list-table:: Table 5. Findings 14 and 15
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 14
     - The kit's DRC gives NW.b (0.62 um) notch markers for rh_dlhq_1 beside
       sg13g2_mux4_1 on either side and in both flips (a notch 0.500 um wide
       from y = 1.615 to 1.75 um), and for rh_dlhq_1 | sg13g2_fill_2 |
       rh_dlhq_1 (0.480 um wide, y = 1.74 to 1.75 um). The cell's NWell
       bottom was at y = 1.74 um, while every kit row cell has it at 1.75 um
       within 0.62 um of its sides.
     - serious
     - The row template puts the NWell bottom at y = 1.75 um
       (iterchain/layout/row.py), and signoff/rhcells.toml names
       sg13g2_mux4_1 and sg13g2_fill_2 in ``library.abuts``.
     - signoff's abutment check with those two cells. With the bottom edge
       at 1.74 um it fails with six NW.b markers (first in sg13g2_mux4_1 at
       x = 0.49 um, y = 1.682 um, and in sg13g2_fill_2 at 0.48, 1.745 um),
       and at 1.75 um it passes, both in ``signoff run --only abutment`` on
       this change.
   * - 15
     - Read literally, the node spacing definition (the Activ of every
       transistor whose source or drain lies on a node) includes the VSS
       diffusion of MNA and the D_N diffusion of MXB, which sit one gate
       (0.13 um) apart, so a geometry testbench written from it reports
       0.13 um for a latch whose node drains are 2.50 um apart.
     - serious
     - Only the drain diffusion on the node's own net counts, in both rows
       (doc/library.rst, section 1). The rest of a device is not part of the
       node.
     - The geometry testbench geometry_rh_dlhq_1 (iterchain/geometry.py),
       which signoff runs for the row node_spacing_rh_dlhq_1.
       tests/test_geometry.py holds its LA-LB pair against the plan's column
       coordinates (2.50 um), every pair against the plan, and a case in
       which a VSS diffusion sits close to the other node while the node
       drains are far apart.


5 Review of the latch access amendment
======================================

rh_dlhq_1 measured too slow after layout (D to Q falling 506 ps at tt against
246 ps for sg13g2_dlhq_1), because the node written high waits for a
threshold-limited nMOS pass and then for the interlock. The project amended
the storage cell of rh_dlhq_1 (A4): every storage node gets a pMOS access
device of 0.60 um gated by CLK_N beside its nMOS access device, so each node
is written through a transmission gate, and the data buffer and the output
inverter are widened. One fresh review of the plan with this amendment,
against the requirements alone, gave the three findings of Table 6. Each was
shown with a failing case, the first two in schematic simulation and the
third by reading the cell plan. The amended schematic, with the fix of
finding 5.1, has 29 devices. It is drawn in 34 sites, with every access gate
0.455 um from its contacts so that its pad drops to Metal3 through its own
riser, and it passes drc, abutment, lvs, lef, original, pex, logic, liberty
and arcs in signoff.

.. list-table:: Table 6. Findings of the review of the latch access amendment
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 5.1
     - CLK_N now drives four pMOS access gates across the storage columns
       besides CLK_P's inverter, so GATE's 0.42 um and 0.30 um inverter
       drives 3.8 um of gate. With CLK_N given the wiring of CLK_P, D to Q
       falling is 1.70 times the kit's delay at tt and GATE to Q 1.61 to
       1.70 times, over the 1.5 of the goal.
     - serious for the delay goal
     - GATE's inverter is widened to 0.84 um and 0.55 um, and D_P gets its
       own inverter of D (D_X), so it no longer waits for the loaded D_N.
       The schematic testbench keeps every single hit held and every pair
       hit flipped at both corners.
     - The Liberty of the redrawn, extracted latch at both corners against
       the kit's figures (doc/library.rst, section 5.1), and
       tests/test_dlhq_schematic.py. Three arcs met 1.5, and GATE to Q
       falling was 1.56 times the kit's delay at tt and 1.60 at ss, because
       CLK_N and CLK_P run beside storage-node wiring on Metal3. With MN1
       widened to 0.74 um and MP2 to 1.00 um it is 1.45 and 1.48, and every
       arc meets 1.5 at both corners.
   * - 5.2
     - Copied to the flip-flops as it stands, the amendment breaks them. In
       rh_dfrbpq_1, CLK_N is the master's own enable. A pMOS access on CLK_N
       in the master makes the flip-flop transparent while CLK is high, and
       with the phases swapped all eight pMOS access devices conduct during
       reset and fight the pull-downs (148 uA at tt for one register).
     - serious for the other cells
     - The amendment stays in rh_dlhq_1. A cell that takes it later gates
       each storage cell's pMOS access by the exact complement of that
       cell's own nMOS enable, reset included.
     - Not built. rh_dfrbpq_1 keeps nMOS access devices only. A cell that
       takes pMOS access needs a testbench with RESET_B low, D opposite and
       both CLK levels that checks Q and the supply current.
   * - 5.3
     - The first latch plan put CLK_N and D_P on one Metal3 track, which held
       only while CLK_N ended at column 5. With pMOS access beside every
       node, CLK_N crosses the storage columns and would short to D_P.
     - minor
     - The redrawn plan routes every crossing net through the dense
       assembler's track assignment (Metal1 channel tracks, eight Metal3
       tracks at 0.41 um).
     - The assembler's crossing count and signoff's lvs on the redrawn
       rh_dlhq_1.

6 Review of the dense assembler
===============================

The findings of the second round that concern the assembler (16 to 22) were
carried into the dense assembler, which redrew rh_dlhq_1. Table 7
lists each with the test or run that covers it and what is still open.

.. list-table:: Table 7. Assembler findings and their cover
   :header-rows: 1
   :widths: 6 34 60

   * - No.
     - Finding
     - Cover
   * - 16
     - Column-per-contact placement cannot fit the flip-flops
     - Gates at 0.51 um across a contact and 0.31 um in series, off the site
       grid: test_gates_at_the_contacted_pitch_are_drawn, the series and
       strip cases at the limit and 5 nm under it in tests/test_assembler.py,
       and signoff's drc, lvs and abutment on rh_dlhq_1. The latch, with
       the pMOS access devices of section 5, misses its 24 sites by ten, and
       rh_dfrbpq_1 is drawn in 81 sites against 48 (project:assembler:latch_sites,
       rhcells:goals:rh_dfrbpq_1.area_um2).
   * - 17
     - Metal1 joins cut the Metal1 channel
     - Metal2 drain joins and risers, interval colouring on the three Metal1
       tracks with Metal3 overflow, and the per-layer count at every x:
       test_nets_filling_the_metal1_tracks_take_no_metal3,
       test_one_net_more_overflows_to_metal3,
       test_one_net_past_both_layers_is_refused_naming_x_and_layer,
       test_nets_whose_spans_touch_never_share_a_track. rh_dfrbpq_1 is routed
       with its pins at the cell ends (section 7); the denser draft is not
       (project:assembler:dense_draft).
   * - 18
     - No room for a gate pad between two risers
     - test_wide_gate_pad_is_kept_off_a_track_beside_its_activ and
       test_wide_device_contacts_stop_short_of_the_highest_track, and
       signoff's drc on rh_dlhq_1.
   * - 19
     - nodes_adjacent that stops the build
     - Not built. The fault comes with rh_dfrbpq_1's plan
       (project:fault:nodes_adjacent).
   * - 20
     - Pins off the block's Metal2 track grid
     - Metal1 pin runs of at least 0.71 um:
       test_every_placement_finds_a_track_on_each_pin,
       test_metal2_over_the_run_takes_the_access_away and, for every cell
       plan, test_every_pin_meets_a_block_track_in_all_seven_placements.
       signoff's routed check waits for the test block (rhcells:routed).
   * - 21
     - Cell Metal2 beside the power grid's via stacks
     - The rail band check: test_metal_at_the_band_edge_passes,
       test_metal_a_step_inside_the_band_is_refused and
       test_riser_to_the_lowest_track_stops_at_the_band_edge.
   * - 22
     - GDS database unit of 5 nm
     - The cells are written with a 1 nm unit (iterchain/__main__.py).
       signoff's routed check waits for the test block (rhcells:routed).

The Metal1 channel tracks sit at 0.39 um pitch (y = 1.555, 1.945 and
2.335 um), not at the 0.34 um of the architecture, section 6.2, because a
Via1 landing needs 0.21 um of Metal1. Three tracks still fit between the pad
rows.

7 Routing the flip-flop rows
============================

The first drafts of rh_dfrbpq_1 were placed and passed the crossing count but
found no track assignment. The cases below were found while the draft in
tests/cases/assembler/dfrbpq_draft.py and the drawn plan were built, by
running the track search with each change and by a pairwise search over every
net's track in scratch scripts outside the product, which are not committed.
Table 8 lists each with its fix and cover.

.. list-table:: Table 8. Flip-flop routing findings
   :header-rows: 1
   :widths: 6 34 60

   * - No.
     - Finding
     - Fix and cover
   * - 7.1
     - An nMOS wider than 0.355 um raises its pad into the keep-out of the
       lowest Metal1 track, and a pMOS wider than 0.355 um lowers its pad
       into the highest. Above 0.745 um a pad also blocks the middle track,
       which the access gates of both storage cells need (serious).
     - Every flip-flop device is 0.74 um wide or less, the output pMOS
       included, and CLK_N and CLK_P share the middle track, named in the
       plan's TRACKS. Covered by tests/test_dfrbpq_schematic.py at both
       corners and test_net_takes_the_track_the_plan_names.
   * - 7.2
     - When the pull-down pad of node X+1 and the pull-up pad of node X-1
       share one rail column, the four nodes of a storage cell ask for a
       cyclic order of their Metal3 tracks, which no assignment meets
       (serious).
     - The draft places each pull-up pMOS one contact off its pull-down.
       Not covered by a test of its own.
   * - 7.3
     - A pad boxed in by risers on both sides has no way to Metal3, and a
       pad run along the row may pass another gate and block its pad
       (serious).
     - Spare columns up to three contacts along the row, never past another
       gate and never outside the net's span, with the contact straps as
       obstacles: test_boxed_pad_takes_a_column_clear_of_risers,
       test_boxed_pad_never_passes_another_gate_of_its_row,
       test_spare_column_outside_the_span_is_not_used and
       test_pad_keeps_m1_b_from_the_straps_of_other_nets.
   * - 7.4
     - Each net takes the first free pad site, so an assignment that every
       pair of nets allows can still fail once a third net has taken a site
       (serious).
     - A site beside another net's contact column is tried last, and the
       fewest-first search also moves one pad, or the tap of a pin net, to
       each of its other sites: test_site_orders_of_a_shared_pad,
       test_site_beside_another_nets_riser_is_tried_last and
       test_run_left_of_its_gates_taps_from_the_right. rh_dfrbpq_1 is routed
       this way. The 66-site draft still fails, and
       test_flip_flop_draft_is_routed is a listed miss under
       ``project:assembler:dense_draft``.
   * - 7.5
     - A pin run on the lowest or highest Metal1 track keeps two Metal3
       tracks free over its length for the block's via stack, so a pin in
       the middle of the flip-flop costs two of the eight Metal3 tracks
       where the most nets cross (serious).
     - The rh_dfrbpq_1 plan puts D, CLK and RESET_B at the left end and Q at
       the right end, and a run left of every terminal of its net taps from
       the right. Covered by drc, lvs and logic of rh_dfrbpq_1 in signoff and
       test_pin_run_at_the_cell_edge_drops_towards_its_gates. It costs the
       cell about five sites at its left end.
   * - 7.6
     - The first tap right of a run stood 0.21 um from a rail pad site of
       its own net, and the two Metal2 risers and Via2 of one net broke
       Mn_b and Vn_b in the assembler's own rule check (serious).
     - A pad site within a Metal2 pitch of its own net's tap is passed
       over: test_pad_site_beside_its_own_tap_is_passed_over.
   * - 7.7
     - A pin net's own Metal3 over its run left no access point clear of
       Metal3 in one of the seven placements, because the run's Metal3
       blocks exempt the pin's own net (serious).
     - A net's own Via2 sites and contacts stay Mn_b and an endcap from its
       run on the Metal3 tracks beside the run:
       test_pin_net_metal3_stays_off_its_run and
       test_pin_run_at_the_cell_edge_drops_towards_its_gates.
   * - 7.8
     - Two reset inverters, each driving one pull-down in both storage
       cells, put RST_A and RST_C across the whole cell, one net more than
       the tracks allow where the storage nodes cross (moderate).
     - One inverter for each reset pull-down, beside it, so only RESET_B
       crosses: tests/test_dfrbpq_schematic.py hits all four outputs at both
       corners, and the crossing count of rh_dfrbpq_1 passes in ``make``.


8 Characterisation
==================

Table 9 lists a fault of the characteriser that the constraint bench of
signoff/rhcells.toml found.

.. list-table:: Table 9. Characterisation finding
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 8.1
     - Searches judged Q on trials stepped up to 40 ps. Hold at tt, D
       rising, 18.6 by 18.6 ps, was 12.2 ps optimistic.
     - serious
     - Charge tolerance 1e-17 C and trtol 1, bracket halved to 1 ps.
     - constraint_misses_rh_dlhq_1
