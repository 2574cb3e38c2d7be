.. ===========================================================================
.. library.rst                rhcells hardened register library
.. ===========================================================================

=================================
rhcells SEU-hardened cell library
=================================

1 Design
========

rhcells is a library of SEU-hardened latches and flip-flops for IHP SG13G2.
Every register stores its state in dual interlocked storage cells (DICE), as
the 0.13 um register did in the thesis "Development of Single Event Upset
hardened programmable logic devices in deep submicron CMOS" (sections
"SEU-robust latch" and "Register layout for SEU robustness"). The cells are
drawn in the kit's own row (CoreSite, 0.48 um by 3.78 um), so they abut
sg13g2_stdcell in both flips and share its rows.

Every transistor is an sg13_lv_nmos or sg13_lv_pmos at 1.2 V with L = 0.13 um
and a straight gate. No enclosed or bent gate is drawn, and every width is at
least 0.30 um, the smallest linear width that the thesis gives as tolerant to
total ionizing dose at 0.13 um (section "Total Ionizing Dose hardening").

Every cell must meet the limits below, at both corners and on the extracted
netlist. A hit is a double-exponential current of 100 fC (5 ps rise, 50 ps
fall) on one node of a storage cell while that cell holds.

==================================  ===============================
limit                               value
==================================  ===============================
storage-node spacing                at least 2.5 um
device width                        at least 0.30 um
single-node hits that flip a cell   0
AC and BD pair hits that miss       0
states held for 100 ns              2
area (goal)                         at most 2.5 times the kit cell
==================================  ===============================

The spacing of two storage nodes is the smallest edge-to-edge distance in the
plane between their drain diffusions, in both rows. A node's drain diffusion is
the Activ (gates excluded) that lies on the node's own net. The diffusion on a
device's other terminal (VSS, VDD or a data net) is not part of the node, so
the VSS diffusion of MNA and the D_N diffusion of MXB, one gate apart, do not
set the spacing of LA and LB. The distance is taken for all six pairs of each
storage cell.

2 Cells
=======

The library contains the eight cells below. The first four are the central
cells and are built first. Each datasheet quotes the kit counterpart and also
sg13g2_dfrbp_1 (52.62 um2), the reference chain of the die.

============  =========================================  =======================  =======  ==========================  ==================
cell          function                                   pins                     storage  kit counterpart (area um2)  state
============  =========================================  =======================  =======  ==========================  ==================
rh_dlhq_1     latch, transparent while GATE is high      D GATE Q                 1        sg13g2_dlhq_1 (30.84)       drawn, in sign-off
rh_dfrbpq_1   rising-edge flip-flop, asynchronous reset  CLK D RESET_B Q          2        sg13g2_dfrbpq_1 (48.99)     drawn, in sign-off
rh_sdfrbpq_1  scan flip-flop, SCE selects SCD            CLK D SCD SCE RESET_B Q  2        sg13g2_sdfrbpq_1 (63.50)    not built
rh_ddfrbpq_1  duplicated flip-flop                       CLK D0 D1 RESET_B Q0 Q1  2        none                        not built
rh_dfrbpq_2   rh_dfrbpq_1 with double output drive       CLK D RESET_B Q          2        sg13g2_dfrbpq_2 (50.80)     not built
rh_dfsbpq_1   rising-edge flip-flop, asynchronous set    CLK D SET_B Q            2        none                        not built
rh_dllrq_1    latch, transparent while GATE_N is low,    D GATE_N RESET_B Q       1        sg13g2_dllrq_1 (29.03)      not built
              asynchronous reset
rh_cfgq_1     configuration register, loads D while DE   CLK D DE Q               2        none                        not built
              is high, no reset
============  =========================================  =======================  =======  ==========================  ==================

rh_dlhq_1 has its layout, schematic, LEF, Liberty at both corners and a
Verilog model with specify delays, and is in sign-off for drc, abutment, lvs,
lef, original, pex, logic, liberty, arcs and its geometry rows. Its
characterisation and a comparison with sg13g2_dlhq_1 are given in
doc/characterisation.rst. rh_dfrbpq_1 has its layout, schematic, LEF and a
function-only Verilog model, and is in sign-off for drc, abutment, lvs, lef,
original, pex, logic and its geometry and SEU rows. It has no Liberty yet, so
its liberty and arcs rows stand on signoff/pending.

The table below sets both drawn cells beside their kit counterparts. Sites,
area and the least node pair are the figures that the assembler printed when
``make`` drew the cells in the clean-clone CI run of the change that drew
rh_dfrbpq_1. The device counts are the M lines of each schematic and of the
kit's CDL.

===============  =====  ==========  =======  ==============================
cell             sites  area (um2)  devices  least node pair (um)
===============  =====  ==========  =======  ==============================
rh_dlhq_1        34     61.69       29       2.500 (LA-LC, LB-LD, LC-LD)
sg13g2_dlhq_1    17     30.84       18       no storage-node limit
rh_dfrbpq_1      81     146.97      64       2.500 (MA-MC, MB-MC, MB-MD,
                                             SA-SC, SB-SD, SC-SD)
sg13g2_dfrbpq_1  27     48.99       32       no storage-node limit
===============  =====  ==========  =======  ==============================

rh_dlhq_1 is 2.0 times its kit counterpart, within the area goal of 2.5
times, and rh_dfrbpq_1 is 3.0 times, over its goal of 122.5 um2 by 14 sites
(rhcells:goals:rh_dfrbpq_1.area_um2 on signoff/pending). Section 5.2 says
where the flip-flop's width goes.

3 Row template
==============

The template below is measured from the kit's LEF and GDS and is the same for
every cell.

===============  ================================================================
item             value
===============  ================================================================
site             CoreSite, 0.48 um by 3.78 um, cell width a whole number of sites
rails            VSS and VDD on Metal1, 0.44 um wide, centred on y = 0 and
                 y = 3.78 um
substrate tie    pSD Activ strip under VSS across the full width, Cont on the
                 site grid
well tie         Activ strip under VDD across the full width, inside NWell
NWell            y = 1.75 um to 0.39 um above the top edge, 0.24 um past both
                 sides, the bottom edge of every kit row cell within 0.62 um
                 (NW.b) of its sides
pins             Metal1 runs of at least 0.71 um in x on a channel track, with
                 Metal1.pin and a Metal1.text label, so a 0.42 um Metal2 track
                 of the block crosses each run in all seven placements
inner wiring     gates at 0.51 um across a contact and 0.31 um in series, off
                 the site grid; Metal1 channel tracks (three, at y = 1.555,
                 1.945 and 2.335 um), Metal2 risers and drain joins, Metal3
                 overflow tracks. Metal2 and Metal3 are LEF OBS.
rail bands       no cell Metal2 or Metal3 below y = 0.355 um or above
                 y = 3.425 um, where the block's power grid drops via stacks
access point     one per signal pin, a Via1 to Via3 stack on its run at a
                 0.42 um track, clear of the cell's Metal2 and Metal3
antenna          ANTENNAGATEAREA on each input and ANTENNADIFFAREA on each
                 output in the LEF, from the drawn gates and diffusions
boundary         prBoundary.boundary (189/4) equal to the cell outline
===============  ================================================================

Metal3 is needed inside the cells because about 13 nets cross the middle of an
interleaved flip-flop, more than the three Metal1 channel tracks carry. The
assembler gives horizontal nets to the Metal1 tracks first and the rest to
Metal3, and refuses a plan that needs more tracks at some x than a layer
offers there. The access point lets OpenROAD and the channel router reach
every pin from Metal4.

A gate pad on Metal3 rises through a Metal2 riser at its own gate, at a rail
contact beside it, or at a free column up to three contacts along its row,
where no contact of that row rises and no other gate of the row lies between.
Every contact strap is an obstacle to the pad rows. A site with another net's
contact column within a Metal2 pitch is tried last, since that contact's
riser will cross the pad's riser unless their tracks keep them apart in y. A
plan may name the layer and track of a net in TRACKS, for nets such as CLK_N
and CLK_P of a flip-flop that must share the middle Metal1 track. Those nets
are placed first, in the plan's order, and the assembler still checks every
one of them.

A pin net on Metal3 drops to its run through a tap, a Metal2 riser just past
the run's keep-out. The tap lies left of the run, or right of it when the run
lies left of every terminal of its net, as at a cell's left end, and the
net's own Metal3 keeps Mn_b from the run's access stacks. The track search
takes the nets in a fixed order first. If that fails within its budget, it
takes the net with the fewest choices left, first with every pad at its
first free site, then also with one pad, or the tap of a pin net, moved to
each of its other sites, because a site that is free when a net is placed
may be the one a later net's riser needs.

4 Storage cell
==============

A storage cell holds four nodes A, B, C and D. Node i is pulled up by a pMOS
gated by node i-1 and pulled down by an nMOS gated by node i+1, counted round
the ring. The cell is stable at (1, 0, 1, 0) and (0, 1, 0, 1), and the other
three nodes restore a single disturbed node. Two nodes hit together can flip
it, and every pair of nodes is vulnerable in one of the two states (the
architecture, section 5.1), so the node spacing limit applies to all six
pairs.

Four nMOS access devices write the cell, A and C from the data and B and D
from its complement. Only the nodes that go low need a strong write, because
the interlock then pulls the other two up. The cell has 12 transistors, 8 in
the interlock and 4 for access. rh_dlhq_1 adds a pMOS access device beside
each nMOS one (section 5.1), because its node written high was the last to
settle.

Latch nodes are named LA, LB, LC and LD, and flip-flop nodes MA to MD (master)
and SA to SD (slave). A latch node must not be called D, because SPICE would
merge it with the data pin D.

5 Circuits
==========

5.1 rh_dlhq_1
-------------

The latch has one storage cell with nodes LA to LD. GATE is buffered to CLK_N
and then CLK_P. D drives two inverters, D_N and D_X, and D_X drives D_P, so
D_P does not wait for the loaded D_N. While GATE is high, each node is written
through a transmission gate: an nMOS access device on CLK_P and a pMOS access
device on CLK_N, LA and LC from D_P and LB and LD from D_N. The pMOS access
devices pass the level that the node written high needs, which an nMOS access
device passes only to a threshold below VDD. Q is driven by an inverter from
LB, so Q equals LA. The cell has 29 devices. The transmission-gate access is
an amendment of the architecture for this latch alone, and its review is in
doc/design_review.rst, section 5.

In the row the storage nodes are placed in the order LA, LC, LD, LB, with the
D_P drivers, the D_X inverter and the D_N driver between them, and the output
inverter, the gate buffer and the pins after LB. Every access gate stands
0.455 um from the contacts on both sides, so its pad drops to Metal3 through
its own Metal2 riser. The dense assembler draws the latch in 34 sites
(16.32 um, 61.69 um2), against 17 sites and 30.84 um2 for sg13g2_dlhq_1. It
printed the node pair distances below when it drew the cell, and the geometry
testbench measures the same least figure. LA-LC, LB-LD and LC-LD sit exactly
at the 2.5 um limit, so the plan has no margin.

========  ============
pair      distance (um)
========  ============
LA-LC     2.500
LB-LD     2.500
LC-LD     2.500
LA-LD     5.780
LB-LC     5.780
LA-LB     9.060
========  ============

The delays of the latch are listed below, from the characterisation runs of
``make`` on the changes that added the characteriser (32 sites, 22 devices),
redrew the latch with the dense assembler (27 sites, 22 devices), drew the
faster schematic (34 sites, 29 devices) and widened its gate buffer (MN1 from
0.55 to 0.74 um and MP2 from 0.84 to 1.00 um, 34 sites), at an input slew of
96.6 ps and a load of 23.4 fF. The goal is 1.5 times the delays of
sg13g2_dlhq_1 (415, 369, 376 and 377 ps at tt, 626, 560, 566 and 577 ps at
ss).

===================  =====  =====  =====  =====  =====  =====  =====  =====
arc                  32     27     34     34 w   32     27     34     34 w
                     tt     tt     tt     tt     ss     ss     ss     ss
===================  =====  =====  =====  =====  =====  =====  =====  =====
D to Q rise (ps)     381.7  375.3  300.8  302.4  605.5  589.3  472.5  475.3
D to Q fall (ps)     506.4  473.5  325.6  324.0  786.8  731.5  504.4  501.6
GATE to Q rise (ps)  407.4  426.1  357.3  334.1  648.8  674.6  556.4  518.2
GATE to Q fall (ps)  459.5  452.1  392.2  365.2  738.1  726.1  613.2  568.8
===================  =====  =====  =====  =====  =====  =====  =====  =====

With the wider gate buffer every arc meets the goal at both corners, GATE to
Q falling by 12 ps at tt and 8 ps at ss. The buffer speeds up CLK_N, which
carries the four pMOS access gates and runs beside storage-node wiring on
Metal3. GATE now carries 3.7 fF at tt, against 3.4 fF before. The cell still
misses its plan of 24 sites by ten (project:assembler:latch_sites). The latch
has no reset and powers up in an unknown state, so its function is judged
after the first write.

Figure 1 shows the drawn latch, with VSS at the bottom and the n row above it.
The picture is written by ``python -m iterchain.picture rh_dlhq_1`` from
build/gds/rh_dlhq_1.gds with the kit's layer colours.

.. figure:: img/rh_dlhq_1.png

   Figure 1. rh_dlhq_1, 34 sites

5.2 rh_dfrbpq_1
---------------

The flip-flop has a master storage cell (MA to MD) and a slave storage cell
(SA to SD). The master is written from D_P and D_N while CLK is low. While CLK
is high the slave is written through four inverters, each fed from a
different master node: SA from MB, SB from MC, SC from MD and SD from MA. The
master nodes drive only gates, so the two cells never fight through a pass
device, and a hit on one master node reaches only one slave node. Q is driven
by an inverter from SB, so Q equals SA and the sampled D.

While RESET_B is low, extra nMOS devices pull A and C of both storage cells
low, which settles both at (0, 1, 0, 1) and gives Q = 0. The clock phases are
merged with the reset, so the access devices of the transparent cell are held
off while reset is asserted. Each of the four pull-downs has its own inverter
of RESET_B, placed beside it: RST_A and RST_C in the master, RST_SA and
RST_SC in the slave, and RST_SA also holds CLK_N low. A hit on one inverter
output therefore pulls down one node of one storage cell, which the other
three restore. The output contacts of the two inverters of each storage cell
are 4.41 um apart. Only RESET_B crosses the cell, not two reset nets, which
frees a track where the storage nodes cross.

The schematic has 64 devices. Every device is 0.74 um wide or less, so no pad
row reaches the middle Metal1 track, which carries CLK_N under the master and
CLK_P under the slave. The pull-ups of the NAND and of the reset inverters are
0.30 um wide, because they switch only while reset is asserted. In the NAND of
CLK and RESET_B, the CLK device sits at the VSS end of the series pair, so its
gate pad can drop beside a VSS contact.

The schematic testbench (tests/test_dfrbpq_schematic.py) captures D on 16
rising edges at 200 MHz, clears Q with RESET_B low whether CLK is low, high
or running, and recovers from 100 fC on every storage node and on all four
reset inverter outputs at both corners (84 cases, all passed on this
schematic). The AC and BD pair hits flip it.

In the row, left to right: the pin runs of D, CLK and RESET_B on Metal1
tracks 1, 2 and 3, the D_N and D_X inverters, the master in the order MA, MC,
MB, MD with each A and C node beside its reset inverter and the D_P inverter
after MA, the CLK_N and CLK_P buffers, the slave in the order SA, SC, SD, SB
with each slave node beside the inverter that writes it, the output inverter
and the Q run. The nodes of each storage cell are separated by the other
circuitry and by gaps, and are not interleaved with the nodes of the other
cell: at most ten nets then need a horizontal track at any x, where the
interleaved order of the plan needs about 13 (doc/design_review.rst, section
5) against eleven tracks. CLK_N and CLK_P share Metal1 track 2, and CLK and
RESET_B take Metal3 tracks 2 and 7 from taps right of their runs, as the plan
names.

The cell is 81 sites (38.88 um, 146.97 um2), against the 48 sites planned and
the goal of 122.5 um2 (67 sites). The width goes to the node gaps (six of the
twelve pairs sit at the 2.5 um limit), to the 2.5 um at the left end
where the pin runs and both taps stand clear of every contact, and to the two
reset inverters added to free a track. An earlier draft of 66 sites with its
pins between the storage nodes passes the crossing count, but each pin run
there blocks two Metal3 tracks and the Metal2 of its window, and no track
assignment was found for it (``project:assembler:dense_draft``, a listed
miss in tests/test_assembler.py). The assembler printed these node pairs:

========  =============  ========  =============
pair      distance (um)  pair      distance (um)
========  =============  ========  =============
MA-MC     2.500          SA-SC     2.500
MB-MC     2.500          SB-SD     2.500
MB-MD     2.500          SC-SD     2.500
MC-MD     5.380          SB-SC     5.380
MA-MB     6.910          SA-SD     6.679
MA-MD     9.790          SA-SB     9.790
========  =============  ========  =============

On the netlist that signoff extracts from the drawn cell, with its wiring
capacitance, tests/test_dfrbpq_extracted.py runs the capture and reset decks
of the schematic testbench: Q follows D on all 16 edges and RESET_B clears Q
with CLK low, high and running, at both corners. The table below gives the
clock-to-Q delays that the capture deck measured (23.4 fF on Q) in one run of
it on the schematic and on the extracted netlist of this change. The long
Metal3 wiring across the cell adds about half to the schematic's delays.
sg13g2_dfrbpq_1's Liberty gives 259.6 ps rising and 246.8 ps falling at tt for
the same input slew (96.6 ps) and load, so the extracted flip-flop is 1.6 and
1.8 times slower. rh_dfrbpq_1 is not characterised yet, so it has no Liberty
delay of its own.

==========  ============  ============  ============  ============
netlist     tt rise (ps)  tt fall (ps)  ss rise (ps)  ss fall (ps)
==========  ============  ============  ============  ============
schematic   303.9         294.2         471.0         459.9
extracted   425.2         447.0         669.7         720.2
==========  ============  ============  ============  ============

Signoff's binding SEU testbench (seu_rh_dfrbpq_1, in iterchain/seu) runs on
the same extracted netlist at both corners. It hits every storage node and
every reset inverter output with 100 fC while its storage cell holds, the
master with CLK stopped high and the slave with CLK stopped low, in both
states, and then the AC and BD pairs. In the signoff run of this change no
single hit flipped the cell, every pair hit flipped it, and both storage
cells held both states for 100 ns, at tt and at ss.

The SEU study (section 7) bisects the critical charge of the nodes that it
strikes on the extracted flip-flop at tt: the storage nodes, clk_n, clk_p,
d_n, d_p and the four reset inverter outputs. No single storage node flips it
up to 1000 fC, the AC and BD pairs flip it from 14.9 fC, and a hit on clk_p
with the slave holding and D opposite to Q writes the slave from 39.2 fC
(``project:seu:rh_dfrbpq_1:clk_p``). A hit on clk_g, the NAND of CLK and
RESET_B, with CLK low and D opposite to Q also writes the slave, at a lower
charge than a hit on clk_p.

Two faults are planted in copies of the project by signoff's faults check,
each from a patch in tests/faults/. interlock_removed takes the pull-up pMOS of
MA out of the schematic and the plan, and nodes_adjacent moves the MD strips
1.35 um left, beside MB. In the signoff run of this change the first made the
binding SEU testbench count three single flips at both corners, the second
made the geometry testbench read 1.15 um for MB-MD, and a separate run of drc,
lvs, lef and pex on each patched copy passed.

Figure 2 shows the drawn flip-flop, written by
``python -m iterchain.picture rh_dfrbpq_1`` from build/gds/rh_dfrbpq_1.gds.

.. figure:: img/rh_dfrbpq_1.png

   Figure 2. rh_dfrbpq_1, 81 sites

5.3 rh_sdfrbpq_1
----------------

The scan flip-flop is rh_dfrbpq_1 with a multiplexer ahead of the master, which
passes SCD when SCE is high and D when SCE is low. The reset is that of
rh_dfrbpq_1, with a separate inverter for each reset pull-down and the two
inverters of each storage cell at least 2.5 um apart.

5.4 rh_ddfrbpq_1
----------------

The duplicated flip-flop follows the thesis register with two inputs, two
outputs and two clock buffers. A and B of each storage cell are written from
D0 (B from its complement) and C and D from D1. Each clock buffer drives the
access devices of two nodes of each storage cell, so a hit on one buffer opens
only half of them. Q0 and Q1 are driven from different slave nodes. In normal
use D0 equals D1. The reset is that of rh_dfrbpq_1, with separate reset
inverters at least 2.5 um apart.

5.5 rh_dfrbpq_2
---------------

This cell is rh_dfrbpq_1 with an output inverter of double drive. The storage
cells, the clocking and the separate reset inverters are the same.

5.6 rh_dfsbpq_1
---------------

This cell is rh_dfrbpq_1 with a set in place of the reset. While SET_B is low,
B and D of both storage cells are pulled low, which settles them at
(1, 0, 1, 0) and gives Q = 1. Each set pull-down has its own inverter from
SET_B, and the two inverters of each storage cell are placed at least 2.5 um
apart. Their outputs are hit in the binding testbench as in rh_dfrbpq_1.

5.7 rh_dllrq_1
--------------

This latch is rh_dlhq_1 with the gate inverted and a reset. It is transparent
while GATE_N is low. While RESET_B is low, LA and LC are pulled low, which
gives Q = 0, and GATE_N is merged with the reset so the access devices stay
off. The two reset pull-downs are driven from separate inverters placed at
least 2.5 um apart, and both outputs are hit in the binding testbench.

5.8 rh_cfgq_1
-------------

The configuration register is a flip-flop without reset. Its master is opened
by CLK_N alone and is fed through a multiplexer that selects D when DE is high
and the stored slave value when DE is low. The register therefore holds
exactly when DE is low at the rising edge, and DE has setup and hold against
CLK like D. DE must not gate the master access devices, because a DE that
falls while CLK is low would leave a loaded master that the next rising edge
still transfers. The cell powers up in an unknown state, so its function is
judged after the first write.

6 Corners
=========

Release 1 signs off the library at the corners below.

=================  =======  ======  ===========
corner             process  VDD     temperature
=================  =======  ======  ===========
typ_1p20V_25C      tt       1.20 V  25 C
slow_1p08V_125C    ss       1.08 V  125 C
=================  =======  ======  ===========
