.. ------------------------------------------------------------------
.. program_path.rst
.. Word-line and source-line drivers and the program path
.. ------------------------------------------------------------------

==========================
otp16 program path
==========================

1 Design
========

A program access drives the word line WWL[k] of the selected row and
the source line SL of the column to VDD. Current then flows from VDD
through the source-line PMOS, SL, the fuse of bit k and its program
NMOS MN1 to VSS. The read word lines stay low, and BL is held at VSS,
so an unselected cell sees only leakage through its fuse.

The schematic cells/otp16.spice contains the parts listed below. The
sizes of MN1 and of the SL PMOS are chosen by the sizing tool
(doc/sizing.rst), and every cell except otp16 is generated from
design/otp16_sizes.toml. The sense path and its results are described
in doc/bl_sense.rst.

=================== ============= ===============================================
Instance            Cell          Purpose
=================== ============= ===============================================
Xrow0 to Xrow15     wl_driver     WWL[k] and RWL[k] of row k
Xbit0 to Xbit15     efuse_bit     bit cells on SL and BL
Xrowrep             wl_driver     replica RWL driver, word select tied to VDD
Xbitrep             efuse_bit     load of the replica, SL and BL on VSS
Xsl                 sl_driver     SL to VDD under PGM_EN, to VSS otherwise
Xsense              bl_sense      BL hold, loads, latch and OUTPUT buffer
=================== ============= ===============================================

The replica row is a copy of a real row whose RWL_REP rises with the
same delay as the selected RWL, drawn as the timing reference of the
sense path. bl_sense does not use it yet, so the loads are timed by the
control alone (DR-40). Its bit cell has both fuse ends on VSS, so it carries no
current and the bench driver finds no fuse in it.

1.1 Word-line driver
--------------------

Each row has one wl_driver, with a NAND gate and an inverter for each
word line: WWL = WERP and PGM_EN, RWL = WERP and WLEN_RD. The devices
are listed below, every one at L = 0.5 um.

========== ===== ========= =================================
Device     Type  W (um)    Function
========== ===== ========= =================================
XMPW1/2    pfet  1 each    NAND pull-up, WWL
XMNW1/2    nfet  1 each    NAND pull-down stack, WWL
XMPW3      pfet  4         WWL inverter pull-up
XMNW3      nfet  2         WWL inverter pull-down
XMPR1/2    pfet  1 each    NAND pull-up, RWL
XMNR1/2    nfet  1 each    NAND pull-down stack, RWL
XMPR3      pfet  1         RWL inverter pull-up
XMNR3      nfet  1         RWL inverter pull-down
========== ===== ========= =================================

WWL drives the fifteen MN1 fingers of one cell (150 um of gate). In a
program access there is no timing limit, so the 4 um pull-up only has
to settle WWL well inside the 100 ns pulse of the pattern bench. The
RWL inverter is kept at 1 um, because RWL is the only row line that
switches in a read and its charge is drawn from VDD.

1.2 Source-line driver
----------------------

sl_driver buffers PGM_EN through three inverters onto GATE, which
drives a 1050 um PMOS from VDD to SL and a 40 um NMOS from SL to VSS.
While PGM_EN is low, GATE is at VDD, the PMOS is off and the NMOS holds
SL at VSS. The read current of the selected cell returns through that
NMOS, so it is made wide enough to add little to the read trip. The
devices are listed below, every one at L = 0.5 um.

========== ===== =================== ==============================
Device     Type  W (um)              Function
========== ===== =================== ==============================
XMPB1      pfet  2                   buffer stage 1
XMNB1      nfet  1                   buffer stage 1
XMPB2      pfet  8                   buffer stage 2
XMNB2      nfet  4                   buffer stage 2
XMPB3_1/2  pfet  2 x 16              buffer stage 3, drives GATE
XMNB3_1/2  nfet  2 x 8               buffer stage 3, drives GATE
XMP_1-105  pfet  105 x 10            SL PMOS
XMN_1-4    nfet  4 x 10              SL hold to VSS
========== ===== =================== ==============================

1.3 Bit-cell layout
-------------------

In efuse_bit the program current runs from the SL column down through
the anode head, the link and the cathode head onto FN, and through MN1
into the VSS column. The MN1 drain and source strips are 0.58 um of
metal1 with two via columns, crossed by four met2 bands that are FN
and VSS in turn. VSS rises into the VSS column over the left part of
MN1, and FN into a met3 plate over the right part, so each set of bands
carries only about half the current sideways. The heads start their
contact rows at the poly.9 spacing of 0.48 um from the link. The cell
is described in doc/efuse_bit.rst (section 3).

1.4 Source-line driver layout
-----------------------------

layout/sl_driver.tcl draws the driver from build/layout/otp16_sizes.tcl,
with every transistor from the kit's Magic generator. MP is drawn in
rows of at most 30 fingers, the fingers shared out evenly over the
rows, so any count from 18 to 240 fingers is drawn without an edit.
The script stops with an error for a finger count outside that range,
for MP or MN fingers other than 10/0.5 um, for a buffer device of more
than two fingers, and for a size that is missing or not a number. With
the 105 fingers of the sizing MP takes four rows, of 27, 26, 26 and 26
fingers, and the cell is 37.76 um wide and 81.07 um high (`make
layout` on commit 8c75c66). The figures below that name an earlier
commit were drawn with 74 fingers in three rows.

The cell is 37.76 um wide and 67.07 um high, 2532.6 um2 in the area
figure of `signoff run` (`make layout` on commit 4081ae4, which prints
the size and the strap figures into build/layout/sl_driver.log). The
gate buffer lies along the bottom edge, each stage an NMOS beside a
PMOS, and its VDD and VSS rails run on met2 below it. The MP rows share
one n-well above the buffer. MN sits beside the top row, on the same
met1 gate bar and under the SL strap. GATE runs on met2 from the last
buffer stage up the right side of the rows. Every device carries the
generator's guard ring, joined in li1 to its source, which serves as
the substrate or n-well tap. The generator names each device cell by a
short hash of its parameters, and two sizes can share a hash, so
layout/common.tcl renames every generated device after its parent cell
at once.

The VDD strap runs up the left edge on met3, and met3 buses between the
rows alternate between VDD and SL, with VDD below the first row. Even
strips of MP are VDD and odd strips are SL. Each strip holds vias and
via2 over its length and a met3 tooth from the bus of its own net, so
met1 and met2 carry only the current between neighbouring cuts. The SL
buses join the SL strap on the right, which ends in the SL pin on the
top edge, where the column lands. The VSS strap runs over the full
height of the right edge, so the VSS return of the column passes the
driver. The ports are listed below, in the order of the schematic.

====== ========= ====== =====================================================
Port   Direction Layer  Place
====== ========= ====== =====================================================
PGM_EN input     met1   left edge
SL     inout     met3   top edge, 8.61 um wide
VDD    inout     met3   bottom edge, 3.60 um wide
VSS    inout     met3   strap over the full height of the right edge, 3.60 um
====== ========= ====== =====================================================

The SL and VSS straps are covered by met4 of the same width, joined to
the met3 by via3 arrays over their length, so that the met4 of the
bit-cell columns lands on the driver as well as the met3. The met4 of
the SL strap runs from the lowest SL bus to the top edge, and that of
the VSS strap over the full height. The VDD strap and the buses stay
on met3 alone. As in the bit cell, the script counts the via3 of each
strap as written to the GDS, stops if the cuts of either strap carry
less than 25 mA at 0.48 mA a cut, and prints the met4 widths and the
counts into build/layout/sl_driver.log. The straps are listed below
for 74 fingers (`make layout` on commit bde4f56), for 94 and 110
fingers (the same script in copies of that commit whose sizes file held
those counts) and for the 105 fingers of the sizing (`make layout` on
commit 8c75c66).

========== ============== ============= ======== ============= ========
MP fingers Cell (um)      SL met4 (um)  SL via3  VSS met4 (um) VSS via3
========== ============== ============= ======== ============= ========
74         37.76 x 67.07  8.610         1659     3.600         1336
94         37.76 x 81.07  9.400         2622     3.600         1616
110        38.04 x 81.07  6.515         1824     3.600         1616
105        37.76 x 81.07  7.030         1938     3.600         1616
========== ============== ============= ======== ============= ========

The table below follows the path from the VDD pin through MP to the SL
pin at 22 mA, the largest program current with margin (section 4). An
inner strip carries two fingers, 2 x 22 / 74 = 0.595 mA, and a strip at
the end of a row carries one. A bus between two rows carries both rows.
The cut counts are those of one inner strip of each net, printed by the
script and checked against a count of every strip in its GDS by
tests/test_sl_driver_layout.py. They are the same on the VDD and SL
strips.

===================== ============= ============= ===========
Segment               Drawn         Current (mA)  LEF (mA)
===================== ============= ============= ===========
VDD pin and strap     met3 3.60 um  22.0          24.5
VDD bus, rows 2 and 3 met3 3.60 um  14.6          24.5
tooth of a strip      met3 0.38 um  0.595         2.58
via2 of a strip       23 cuts       0.595         11.0
strip                 met2 0.32 um  at most 0.595 0.90
via of a strip        31 cuts       0.595         8.99
strip                 met1 0.32 um  at most 0.595 0.90
mcon of a strip       27 cuts       0.595         9.72
strip                 li1, 29 licon 0.595         no figure
SL bus, rows 1 and 2  met3 3.60 um  14.9          24.5
SL strap and pin      met3 8.61 um  22.0          58.5
met4 of the SL strap  met4 8.61 um  22.0          58.5
via3 of the SL strap  1659 cuts     22.0          796
VSS strap             met3 3.60 um  22.0          24.5
met4 of the VSS strap met4 3.60 um  22.0          24.5
via3 of the VSS strap 1336 cuts     22.0          641
===================== ============= ============= ===========

Every segment with a LEF figure meets it. Note that a 3.2 um met3 strap
allows 21.8 mA, just under 22 mA, so the straps of the driver are drawn
3.60 um wide. The tooth sets the least finger count, because at 18
fingers an inner strip carries 2.44 mA against 2.58 mA. Below 50
fingers a strip carries more than a 0.32 um met1 or met2 strip allows,
and the strips then rely on the cuts being spread along them, which no
extraction has checked.

`signoff run signoff/otp16.toml` in `make check` on commit b03ad85
passes drc (the kit's KLayout deck and Magic's full rules), lvs
(86 devices and the ports in the order PGM_EN SL VDD VSS) and pex for
sl_driver. The script also passed drc, lvs and pex (`signoff run
signoff/otp16.toml --only drc,lvs,pex`) in a scratch copy whose sizes
file held 18, 31, 59, 61, 120, 121 and 240 MP fingers, and it stopped
with its error at 17 and 241 (script of commit 33eec37). With the met4
straps (commit bde4f56), `signoff run signoff/otp16.toml --only
drc,lvs,pex` passes drc, lvs (86 devices and the ports in the order
PGM_EN SL VDD VSS) and pex for sl_driver at 74 fingers, with 481 fF of
wiring against 477.3 fF without met4 (commit 07f6175). In copies of
commit bde4f56 it passes the same checks at 18, 30, 31, 59, 61, 94,
110, 120, 121, 200 and 240 fingers, with 601.8 fF of wiring at 94
fingers and 679.5 fF at 110. tests/test_sl_driver_layout.py draws the
cell at both ends of the finger range and holds the printed cut counts
to a count of every strip in the GDS. It also checks that met4 covers
the SL and VSS straps and their pins and that the printed via3 counts
equal those in the GDS. The driver has not been extracted with
parasitics = "rc", and the program bench still runs on the schematic,
because otp16 has no layout.

2 Sizing
========

2.1 Budget
----------

The program_current row models the selected fuse as 200 ohm with
10 ohm of routing in series with VDD, at 5.0 V. At 15.76 mA these drop
3.31 V. The sizing solves the path of the far bit, bit 15, whose fuse
carries both heads (47.5 to 80.3 ohm over the corners and temperatures,
section 2.3) and the column wiring of section 2.4 (1.6 to 3.4 ohm) in
series. At ss, 125 C this leaves about 0.37 V for the SL PMOS and MN1
together. Both transistors conduct in deep triode with about 4.8 V of
gate drive. MN1 is repeated in every cell and the PMOS exists once, so
the least total area gives MN1 the larger share of the drop (DR-7).

The target is 15.76 mA at every program condition, 5.1 % above the
limit. That is the 5 % margin and 0.1 % for the tool's error against
the program bench, which reads the far bit 0.013 % below the tool
(`make study-program-heads` on commit 137676e). Among the finger counts
that reach the target, the sizing takes the least gate area of those
whose MN1 halved, with the larger half of an odd count kept as the
fault program_nmos_halved keeps it, falls below the limit at the far
bit. Only when no count does so would it take the least area overall,
and the report would show the fault as not caught. `wakes size` on
commit 8c75c66 chooses fifteen MN1 fingers of 10 um and 105 SL PMOS
fingers of 10 um (1725 um2 of gate) and predicts the currents below,
at 5.0 V, in mA.

======= ====== ========= ========== ============== ==============
Corner  Temp   Far bit   Schematic  MN1 halved,    MN1 halved,
        (C)                         schematic      far bit
======= ====== ========= ========== ============== ==============
ss      125    15.77     21.35      19.78          14.97
fs      125    15.79     21.40      19.82          14.99
tt      125    16.59     21.44      19.92          15.73
ff      0      18.20     22.14      21.07          17.51
======= ====== ========= ========== ============== ==============

The largest program current of the schematic is 22.14 mA at ff, 0 C,
which the current-density check rounds up to 23 mA (section 4). With
MN1 halved the far bit falls to 14.97 mA at ss, 125 C, 0.2 % below the
limit, so program_nmos_halved is expected to fail program_current once
otp16 is extracted, by a narrow band (DR-67). On the schematic, which
has no heads or wiring, the halved design still carries 19.78 mA, so
the fault is not caught there (DR-42).

The earlier hand sizing of MN1 at 60 um and the SL PMOS at 300 um
came from `make study-program` (studies/program.sp), which sweeps a
stand-in SL PMOS on its own copy of the path. It counted no fuse heads.

2.2 Hand calculation
--------------------

wakes.program_hand treats the path as a series budget,
I = VPP / (R_route + R_fuse + R_MN1 + R_SL), where each transistor is
the resistance that a single-device operating point gives at 15 mA and
4.85 V of gate drive (VPP less the routing drop at 15 mA). It takes the
drawn finger sizes from the netlists in build/cells. The budget
neglects that both resistances rise a little with current, so it reads
0.3 to 0.6 % high. `make check` runs it against the program bench of
the sign-off at tt, 0 and 125 C, and at tt, 27 C against a program
bench of its own and the tool's prediction (section 3).

2.3 Fuse heads
--------------

The kit model of res_generic_po holds no head resistance, so each head
is stated twice, from the rc extraction of efuse_bit and from a 2-D mesh
of the head drawn in build/layout/efuse_bit.gds (wakes.mesh). The fuse
body is the poly under the resistor marker (66/20 under 66/13), and each
head is the poly beyond one end of it. The mouth of a head is the edge
that it shares with the link. Its terminal is an edge across the link
0.4 um inside the mouth, held at one potential across the link width.
The stretch of link between the terminal and the mouth is meshed with
the head, and its plain sheet figure (rsh d / w, 24.1 ohm at 0.4 um) is
taken off again. The head figure therefore holds the crowding of the
current where the 0.8 um link meets the 4.4 um head, and it stays clear
of the field at the far end of the link.

Head poly and the li1 over its contacts are meshed as two sheets on one
square grid, with a cell corner on the terminal. Each licon cut joins
the poly and li1 cells under it, and each mcon cut joins li1 to metal1,
with the resistance of the cut shared over its cells by area. Every cut
is counted as drawn in the GDS and must be a square of the size that its
kit figure is for. Metal1 is taken as one node. Its sheet of
0.124 ohm/sq gives at most 0.2 ohm across the metal1 island of a head,
even if the whole current crossed it end to end. The via cuts to met2
and, on the anode, the via2 cuts to met3 over the head are added in
parallel after metal1. The anode is the head whose stack reaches met3
(SL) over the head itself, and the cathode ends on met2 (FN). FN rises
to met3 again over MN1, and that wiring is not part of the head.

The figures of each element are read from the sky130A resistor
parameters and models as wakes.size reads them, and are listed below.
A corner figure is the nominal one plus the corner step, and the
temperature factor is 1 + tc1 (T - 27) + tc2 (T - 27)^2 for every
element.

============== ========== ======== ======== ======== ========== ===========
Element        Parameter  Nominal  res high res low  tc1, 1/K   tc2, 1/K^2
============== ========== ======== ======== ======== ========== ===========
Poly sheet     sw_rp1     48.2     55.6     42.1     8.916e-4   8.443e-7
li1 sheet      sw_rl1     12.3     14.8     9.6      6.045e-4   -3.693e-7
licon on poly  sw_rcp1    145      229      61       1.249e-3   -6.647e-6
mcon           sw_rcl1    9.3      18.61    1.6      1.067e-3   -5.324e-6
via            sw_rcvia   4.5      11.85    2.0      1.081e-3   -1.903e-7
via2           sw_rcvia2  3.41     6.623    1.373    2.366e-3   -1.025e-5
============== ========== ======== ======== ======== ========== ===========

Sheets are in ohm/sq and cuts in ohm per cut. The kit's li1 and contact
models give tref = 30 C, and every element is scaled from 27 C, as the
sizing has always scaled the poly.

The sparse system is factored with SuperLU at a step of 0.01 um and
again at 0.02 um. Every solve must balance the 1 A to within 1e-9 A at
each node, and the power in the links must match the terminal voltage to
within the same fraction. The figure converges at least at first order
in the step, so the change between the two runs bounds the error left at
0.01 um. A change of more than 2 % in either head fails the run. The run
also ends with a single MESH FAIL line when the GDS is missing or
unreadable, when it holds no fuse body or more than one, when the body
is not a rectangle, when a mouth is not one whole end of the link, when
the link is shorter than twice the terminal depth, when a head has no
licon cut, when a stack can't be traced from li1 to met2, or when the
anode can't be told.

`make study-heads` runs the extraction and then the mesh. The extracted
figure is the wire resistance from each fuse terminal to the first node
where the extracted wiring branches, which is where Magic joins the head
to the rest of the net. The results below are from `make study-heads`
on commit 0bff630, at the nominal figures and in ohm.

========== ======================== ========= ========= ==========
Head       licon, mcon, via, via2   Mesh,     Mesh,     Extracted
                                    0.01 um   0.02 um
========== ======================== ========= ========= ==========
Cathode    108, 88, 96, 0           30.19     30.24     22.70
Anode      108, 88, 96, 54          30.25     30.30     22.85
Both       216, 176, 192, 54        60.44     60.54     45.55
========== ======================== ========= ========= ==========

The mesh is 14.9 ohm (33 %) above the extraction. Magic reduces the head
poly to rectangles and takes the current across each at its full width,
so it misses the crowding at the mouth, which is where most of the
resistance lies. An earlier trial of the mesh with poly alone and the
contacts spread evenly over their array gave about 30 ohm a head for
this geometry and showed that wider heads or rows of contacts beside
the end of the link gain less than 1 ohm a head, so the head is close
to the least that the rules allow for a 0.8 um link.

For the corners, each head is also split into the power that each
element dissipates at 1 A through the head: the poly and li1 sheet
links, the licon and mcon cuts, and the via and via2 stacks. The six
shares add up to the head, and the plain link figure that is taken off
is counted in poly. The shares below are from the same run, at 0.01 um
and in ohm, and [program.heads] of design/otp16_inputs.toml carries them
with the extracted figures.

========== ======= ===== ====== ====== ===== ====== ======
Head       poly    li1   licon  mcon   via   via2   Sum
========== ======= ===== ====== ====== ===== ====== ======
Cathode    25.762  0.106 4.035  0.238  0.047 0.000  30.187
Anode      25.762  0.106 4.035  0.238  0.047 0.063  30.250
========== ======= ===== ====== ====== ===== ====== ======

The same run also solves each head with its terminal at the mouth, as
the earlier mesh held it, and at twice the terminal depth. The
correction is the head figure less the figure with the terminal at the
mouth, and it is listed below in ohm. The run fails when the corrections
at the two depths differ by more than 0.1 % of the head.

========== ========= ============= =============
Head       At mouth  At 0.4 um     At 0.8 um
========== ========= ============= =============
Cathode    29.38     +0.812        +0.812
Anode      29.44     +0.812        +0.812
========== ========= ============= =============

The two depths agree within 0.003 % of the head, so the field of the
mouth has died out 0.4 um into the link. The correction still depends on
the step, because the corner where the link meets the head is resolved
better on a finer grid. It was 0.738 ohm at 0.02 um and 0.854 ohm at
0.005 um, from `python -m wakes.mesh build/layout/efuse_bit.gds --step
0.02` and `--step 0.005` on commit ee6e7d7 (the 0.005 um run takes 7.5
minutes and 3 GB). The head figure itself moves less, 0.18 % from 0.02
to 0.01 um and 0.07 % from 0.01 to 0.005 um. With the terminal at the
mouth it moved 0.43 % from 0.02 to 0.01 um (`make study-heads` on commit
4081ae4).

At a resistor corner and temperature, a head is the sum of its shares,
each scaled by the corner figure of its element over the nominal one
(wakes.mesh.corner_ohms). The current distribution of the nominal
solve is a valid flow of the corner's network, and the true current
distribution dissipates the least power of all such flows, so the
weighted figure is never below the solve of the mesh at the corner's
own figures. `make study-heads` makes that second computation at
res high, 125 C and res low, 0 C and fails when the weighted figure is
below the solve by more than the solver tolerance, or above it by more
than 3 %. The figures below are from the run on commit 0bff630, in ohm.
The last column scales the whole head by the poly sheet and its
temperature alone, as the former [program.heads] table was scaled.

================ ========== ========= ======== ========== ==========
Corner           Head       Weighted  Solved   Over solve Poly only
================ ========== ========= ======== ========== ==========
res high, 125 C  Cathode    40.07     39.90    +0.42 %    38.15
res high, 125 C  Anode      40.21     40.04    +0.42 %    38.23
res low, 0 C     Cathode    23.75     23.24    +2.18 %    25.75
res low, 0 C     Anode      23.77     23.26    +2.18 %    25.80
================ ========== ========= ======== ========== ==========

At res low, licon falls to 42 % of its nominal figure, so the current
moves to the cuts nearer the link and the nominal distribution
overstates the head by 2.2 %. The poly-only figure is 4.4 % under the
solve at res high, 125 C and 10.8 % over it at res low, 0 C, so the 3 %
limit holds the weighted figure and would fail the poly-only figure at
both corners.

`make check-heads`, part of `make check`, meshes the built
efuse_bit.gds at 0.02 um and 0.04 um, which takes about 3 s, and holds
the 0.02 um figure of each head to the same 2 % convergence limit. The
figure is brought to 0.01 um by the offset of -0.177 % that the run on
commit 0bff630 gave between the two steps, and compared with the sum of
the shares of that head in design/otp16_inputs.toml. A difference of
more than 2 % in either head fails the check, because 2 % of both heads
(1.2 ohm) moves the program current by about 0.4 %, a small part of the
5 % margin of the sizing. The extracted figures are not checked. A
missing or unreadable inputs file, a missing [program.heads] table, a
head without exactly the six shares, and a share that is negative or
not a finite number all fail the check.

A copy of the built bit cell without every other row of the cathode
licon cuts (54 of 108), without a checkerboard half of them, or without
the half nearest the link fails the check. A copy without the half
farthest from the link passes, because those cuts carry little current,
and tests/test_mesh.py lists that case as a miss.


2.4 Heads and column wiring at the far bit
------------------------------------------

The source-line driver sits beside row 0, next to the VDD pin, and the
sense path beside row 15, so bit 15 is the far bit. SL and the VSS
return are the met3 columns of efuse_bit joined by abutment, with met4
over each column joined to it by via3 in every cell (doc/efuse_bit.rst,
section 3). The [program.wiring] table of design/otp16_inputs.toml
holds the rails as drawn: 16 pitches of 12.5 um, SL 3.30 um wide with
248 via3 a cell and VSS 7.00 um wide with 527 via3 a cell (the VSS
column is drawn wider from 14 MN1 fingers on). Each layer of a rail
is::

    R = R_sheet(corner) L / (W - 2 dw(corner)) (1 + tc1 (T - 27) + tc2 (T - 27)^2)

with the sheet, width bias and temperature coefficients of
sky130_fd_pr__res_generic_m3 and m4 read from the kit (wakes.passives).
ngspice refers the coefficients to its own 27 C and ignores the model's
tref of 30 C, and 27 C gives the larger figure at 0 and 125 C. The met4
branch carries the via3 array of one cell at each end in series, and
the two branches are in parallel. The cut arrays in series with the
far bit outside its heads are counted as well: the FN via2 to the plate
(216), the VSS via2 to the column (169) and the vias of the MN1 strips
(28 a strip, half the fingers on each side). The heads are the figure
of the sizing (section 2.3).

`make study-program-heads` (wakes.program_heads) adds the heads, the SL
rail with the cut arrays and the VSS rail to a copy of the flat otp16
netlist at bit 15, and runs the program bench (wakes.bench program)
unchanged on it, at ss and fs, 5.0 V and 125 C, each with its own
resistor and capacitor corner (res high at both). A second copy keeps
eight of the fifteen MN1 fingers of bit 15, as the fault
program_nmos_halved does. The study fails when the pitch of the inputs
differs from the drawn cell by more than 0.5 %. The results below are
from `make study-program-heads` on commit 8c75c66.

======== ====== ======== ============ ========== ============ ============== ===========
Corner   Temp   Heads    SL rail and  VSS rail   Current      MN1 halved     Fault
         (C)    (ohm)    cuts (ohm)   (ohm)      (mA)         (mA)
======== ====== ======== ============ ========== ============ ============== ===========
ss       125    80.29    2.412        1.026      15.764       14.960         caught
fs       125    80.29    2.412        1.026      15.788       14.985         caught
======== ====== ======== ============ ========== ============ ============== ===========

The far bit keeps 5.1 % above the 15 mA limit at ss, 125 C, with the
heads at their corner and the link end, both rails and the cut arrays.
The study is checked against a second simulation at ss, 125 C: a plain
deck of the path alone, with the SL PMOS fingers, each rail layer as
the kit device sky130_fd_pr__res_generic_m3 or m4 of the drawn width
and length, the via3, cut arrays and heads as resistors, the 200 ohm
fuse and the MN1 fingers. It gives 15.764 mA, the same as the study to
the printed digit, against a limit of 0.5 %. The kit devices bring
their own sheet, width bias and temperature coefficients, so the rail
arithmetic of wakes.passives is checked by ngspice there. The earlier
study (commit 4081ae4) took both rails as met3 3.2 um wide without the
width bias and the heads scaled by the poly alone, and gave 15.32 mA at
MN1 of eleven fingers.

Not counted: the strap and contact resistance inside efuse_bit and
sl_driver between the cut arrays and the transistors, which an rc
extraction of the cells holds (DR-62), and the wiring between the
driver and the column, which the otp16 floorplan does not draw yet
(DR-63).

2.5 Where the margin comes from
-------------------------------

Each way to the far-bit margin was sized by the tool with the same
target and fault preference, and the area of the column of 16 cells
and of the driver was scaled from the drawn cells (0.79 um of cell
width per MN1 finger, 14 um of driver height per row of 30 MP fingers).
The results below are from `make study-program-options`
(wakes.program_options) on commit 8c75c66. Without met4 the tool may
take up to 24 MN1 fingers, which the layout script does not draw. With
MN1 held at eleven fingers no SL PMOS reaches the target ("none").

====================================== ===== ===== ========= ========== ===========
Option                                 MN1   SL    Gate      Layout     MN1 halved
                                                   (um2)     (um2)      (mA)
====================================== ===== ===== ========= ========== ===========
met3 rails                             16    151   2035      10184      14.914
met3 rails, MN1 held at 11 fingers     11    none  none      none       none
met3 rails, SL column 5.42 um          16    110   1830      9551       14.916
met3 rails, driver at mid-column       16    89    1725      8599       14.915
met3 and met4 rails (chosen)           15    105   1725      8969       14.966
====================================== ===== ===== ========= ========== ===========

met4 over both columns is taken. It costs no cell area, and only via3
arrays under the met4. The driver at mid-column is about 4 % smaller by
this estimate, because its 89 fingers fit three rows, but BL, the
word lines and the column straps would have to pass the driver, which
the floorplan does not provide, and the estimate counts none of that
wiring. met4 over the rails blocks met4 routing over otp16 (DR-68).

3 Verification
==============

The program bench (wakes.bench program, templates benches/program.sp
and benches/program_op.sp) runs two decks in turn. The transient
programs bit 0 and then bit 15, each with PE and WERP set up before
ACCESS, through the control model of rtl/otp_ctrl.v in ngspice, with
VDD fed through the 10 ohm routing. Both fuses are 200 ohm resistors
and every other fuse is the kit device. The current of each selected
fuse is read 125 ns into the access, and the bench fails unless it has
settled to 0.2 % since 100 ns. This is i_fuse_ma.

The unselected current is defined as a DC current, and the cell nodes
of the unselected bits are still charging 125 ns into the access (an
own step transient at sf, 125 C gave 0.068 uA there and 0.1145 uA after
2 us). It is therefore taken from an operating point. The second deck
holds one copy of the macro for each programmed bit, each with its own
supply and routing, its word select high and the control outputs at
their program levels (PGM_EN, BL_PCG and SAENB at VDD, WLEN_RD and both
load enables at VSS). The latch starts from a set state, because a DC
point can leave it at its metastable point (DR-45). The selected
current of the operating point must equal the settled transient within
0.2 %, so the two are the same access, and the largest current through
the other 15 fuses is i_unselected_ua.

The results below are from `make check` on commit b03ad85 (the
sign-off run and the checks after it). All rows are measured on the
schematic.

======================= ============================================================ ========
Check                   Result                                                       Status
======================= ============================================================ ========
program_current         20.47 to 21.52 mA over 5 corners at 0 and 125 C, least at    met
                        ss, 125 C
unselected_fuse_current 0.00006 uA (fs, 0 C) to 0.126 uA (sf, 125 C)                 stretch
peak_current, late PE   at most 0.223 mA (ff, 1.98 V, -40 C), no PGM_EN pulse        met
pgm_en_unregistered     caught by peak_current                                       caught
program_nmos_halved     not judged on the schematic, tool 18.45 mA at ss, 125 C      not caught
hand calculation        0.34 and 0.54 % above the bench at tt, 0 and 125 C, and      pass
                        0.38 % at 27 C, limit 2.5 %
tool                    equal to the bench within 0.005 % at all ten conditions,     pass
                        limit 10 %
======================= ============================================================ ========

The tool predicts the same leakage from its tables, 0.0001 to 0.1247 uA
(doc/otp16_sizing.rst). At 0 C both are below 0.0003 uA, too small to
compare at the four decimals that the tool prints.
tests/test_bench.py holds the bench to the tool at tt, 125 C, within
1 % for the program current and 10 % for the unselected current.

The fuse and program benches were run once more outside CI at the
corner crossings of studies/crossings.toml at the sizes of this
version (`signoff sim studies/crossings.toml fuse` and `program
--schematic` at each crossing, on the working tree of commit b03ad85),
where each process corner meets the opposite resistor corner. The
program current stays at 20.47 mA or more and the unselected current
at 0.126 uA or less, the same extremes as the locked corners, because
the program bench replaces or bypasses every passive that the resistor
corner moves. At fs_res_low the largest unselected current is
0.0059 uA, which the sign-off first refused as a figure that seems to
lack its unit prefix. The program bench therefore declares
i_unselected_ua as printed in uA (as_printed in signoff/otp16.toml),
and the crossing then met its row. The access bench was last run at
the crossings on commit d5646e4, where the late-PE peak current stayed
at 0.253 mA or less. The study fails when the access bench crashes or
leaves a peak current out at any supply and temperature
(tests/test_studies.py).

3.1 Fuse heads on an extracted netlist
--------------------------------------

Magic's rc extraction writes each fuse head as a chain of wire resistors
at the nominal sheet, from the fuse terminal to the first node where the
wiring of the net branches. On such a netlist the program bench traces
both chains of each of the 16 fuses, as wakes.heads does for the bit
cell, and scales every wire of a chain by one factor, so that the chain
sums to the head figure at the resistor corner and temperature of the
run. The figure is the larger of the chain times the mix of the mesh at
the corner and the mesh figure at the corner (wakes.size.head_figures
with the chain in place of the extracted figure of the inputs). The
cathode is the head on FN and the anode the head on SL. The bench takes
the corner from SIGNOFF_RES and SIGNOFF_TEMP, which the sign-off sets
for each run. A netlist whose fuse terminals all lie on named nets, such
as the schematic, is written unchanged.

The chain is scaled rather than given a resistor in series for two
reasons. Where the chain is the larger figure, a head at res low is
below the chain at its nominal sheet, which a series resistor can't
give. A chain left at its nominal sheet would also be scaled a second
time when the rest of the extracted program-path wiring is scaled to
the corner (DR-46). That step must leave out the wires of the heads,
which the bench lists for every head.

The run fails with a BENCH FAIL line in any of these cases:

* a fuse terminal of an extraction lies on no wire piece, or its chain
  branches at the terminal or ends at a piece with no further wire,
* a wire of a chain is not a positive number, or lies in two heads,
* a head figure is not a positive number,
* the resistor corner or temperature is missing or not understood, or
  the sizing inputs can't be read.

The heads of bits 0 and 15 are printed to stderr, so they appear in the
log of each run but not among its figures. The table below gives them
for tests/cases/otp16_rc.spice at ss, res high, 5.0 V and 125 C, in ohm,
with the program current of each bit with its chains scaled and with
them left at their nominal sheet. The figures are from two own runs of
wakes.bench.program_run on commit 8031430, the second with the scaling
of the heads left out. Every chain of this case is below the mesh, so
the mesh is taken, and tests/test_bench.py also covers a chain above it
(45.48 ohm, taken as 60.33 ohm).

===== ======== ======= ========== ========== ======== ============ ============
Bit   Head     Chain   Chain at   Mesh at    Taken    Current,     Current,
                       corner     corner              scaled (mA)  nominal (mA)
===== ======== ======= ========== ========== ======== ============ ============
0     cathode  20.20   26.79      40.22      40.22    15.225       17.359
0     anode    19.43   25.81      40.36      40.36
15    cathode  22.47   29.81      40.22      40.22    15.203       17.064
15    anode    21.73   28.87      40.36      40.36
===== ======== ======= ========== ========== ======== ============ ============

On the schematic the program figures at tt, 27 C and at ss, 125 C, both
at 5.0 V, are the same to the last printed digit before and after this
change (`signoff sim signoff/otp16.toml program --schematic` with
`--corner tt --at temp=27` and `--corner ss --at temp=125`, each with
`--at vdd=5.0`, on commits b077d87 and 8031430). They are 21.2699 mA and
0.000227811 uA at tt, and 20.4691 mA and 0.0128396 uA at ss.

4 Current density
=================

Every wire, contact and via of the program path must carry the largest
program current within the DC figures of the technology LEF of
sky130_fd_sc_hd, listed below. They are average figures at a junction
temperature of 90 C. li1 and licon have no figure in that LEF, so they
are not checked.

=========== ============== ======================
Layer       Figure         Unit
=========== ============== ======================
met1, met2  2.8            mA per um of width
met3, met4  6.8            mA per um of width
mcon        0.36           mA per cut
via         0.29           mA per cut
via2, via3  0.48           mA per cut
=========== ============== ======================

The current is the largest program current of the schematic that the
sizing (wakes.size) predicts for the committed sizes, with the lookup
tables under build/lut, over every corner, supply and temperature of
program_current in the limits file, rounded up to a whole mA. In the
run of 4.3 the sizing gives 21.52 mA at ff, 5.0 V, 0 C, which is
checked at 22 mA. The heads and wiring lower the current after
extraction, so the figure is conservative. A new sizes file moves the
current with it, and the finger counts read from each layout must
equal those of the sizes file, so a layout that lags the sizes fails.

4.1 Check
---------

`make check-density` (wakes.density) reads build/layout/efuse_bit.gds
and build/layout/sl_driver.gds, tells them apart by their top cell and
compares every segment with its figure. It is a prerequisite of `make
check`, so CI runs it on every built layout of the program path. The
run ends with a single DENSITY FAIL line and exit code 1 on any segment
above its figure, on a missing or unreadable GDS, on a missing label,
pin, fuse body, strip, tooth or cut, on finger counts that differ from
the sizes file, and on a sizes, limits or table file that can't be
read. `make study-density` runs the same target.

In efuse_bit the heads and their cuts are taken from the trace of the
head mesh (wakes.mesh). The MN1 strips, the SL and VSS columns by their
labels, FN by its label and the FN plate are found from the drawn
shapes. A strip carries two fingers (one at either end of MN1), and its
metal1 carries the current that is collected over its longest stretch
to the nearest via, either an end of the strip or half the gap between
two vias. The FN bands at the edge of the plate carry the drain current
collected to their left, and the VSS bands at the edge of the column
the source current collected to their right.

In sl_driver the MP strips are the narrow metal1 strips in the n-well,
in rows that hold via2 to VDD or SL. Each strip takes the net of the
met3 tooth over it, and neighbouring strips must alternate. A strip at
either end of a row carries one finger and an inner strip two, as
section 1.4 gives. Its mcon, via and via2 carry the whole strip, and
its metal1 and met2 the current collected over the longest stretch to
the nearest via or via2. The tooth carries the whole strip from the
via2 nearest its far end to the bus. A bus carries every tooth that
ends on it and must reach the strap of its net. The straps are the met3
of each net inside the outline of its pin, and each carries the full
current.

The width of every column, strap, bus and tooth in both cells is the
least across its run, so a notch anywhere along it counts.

4.2 met4 over a rail
--------------------

A met3 column or strap with met4 over it, joined by via3 inside its
outline, carries the sum of both layers' figures. The width of each
layer is taken inside the met3 outline at the point where their sum is
least, so a stretch with met3 alone sets the figure. The via3 of the
rail must carry the met4 share of the current, I x W4 / (W3 + W4) at
that point, because met3 and met4 have the same sheet resistance
(0.047 ohm/sq in the same LEF). met4 that no via3 joins to the rail is
not counted, and a rail without met4 is checked as met3 alone. Neither
cell holds met4 yet, so this part has been run only on the drawn cases
of tests/test_density.py.

4.3 Results
-----------

The results below are from `make check-density` on commit 8c75c66, with
fifteen MN1 fingers and 105 MP fingers in rows of 27, 26, 26 and 26.
The largest program current of the schematic is 22.14 mA, so the check
runs at 23 mA. Where a kind of segment occurs more than once, the table
gives the most loaded one, as the check prints it. The check passes all
711 segments, 47 in efuse_bit and 664 in sl_driver. A rail of met3 and
met4 is given with the sum of both widths.

=============================== ========== =============== =========== ===========
Segment of efuse_bit            Layer      Width or cuts   Current     LEF
                                                           (mA)        (mA)
=============================== ========== =============== =========== ===========
SL column                       met3+met4  6.60 um         23.00       44.88
SL column via3                  via3       248             11.50       119.04
anode head via2                 via2       54              23.00       25.92
anode head via                  via        96              23.00       27.84
anode head mcon                 mcon       88              23.00       31.68
cathode head via                via        96              23.00       27.84
cathode head mcon               mcon       88              23.00       31.68
FN met2 beside MN1              met2       12.10 um        23.00       33.88
FN plate                        met3       12.10 um        23.00       82.28
FN via2 to the plate            via2       264             23.00       126.72
FN bands at the plate edge      met2       5.50 um         12.27       15.39
VSS bands at the column edge    met2       5.83 um         9.20        16.31
VSS via2 to the column          via2       221             23.00       106.08
VSS column                      met3+met4  14.00 um        23.00       95.20
VSS column via3                 via3       527             11.50       252.96
MN1 strip, most loaded met1     met1       0.58 um         0.82        1.62
MN1 strip, most loaded via      via        28              3.07        8.12
=============================== ========== =============== =========== ===========

The segments of sl_driver are listed below. An inner MP strip carries
two fingers, 2 x 23 / 105 = 0.44 mA.

=============================== ========== =============== =========== ===========
Segment of sl_driver            Layer      Width or cuts   Current     LEF
                                                           (mA)        (mA)
=============================== ========== =============== =========== ===========
VDD strap and pin               met3       3.60 um         23.00       24.48
SL strap and pin                met3+met4  14.06 um        23.00       95.61
SL strap and pin via3           via3       1938            11.50       930.24
VSS strap                       met3+met4  7.20 um         23.00       48.96
VSS strap via3                  via3       1616            11.50       775.68
MP strip, most loaded met1      met1       0.32 um         0.01        0.90
MP strip, most loaded met2      met2       0.32 um         0.03        0.90
MP strip, most loaded mcon      mcon       27              0.44        9.72
MP strip, most loaded via       via        31              0.44        8.99
MP strip, most loaded via2      via2       23              0.44        11.04
MP strip, most loaded tooth     met3       0.38 um         0.44        2.58
VDD bus, row 1                  met3       3.60 um         5.91        24.48
SL bus, rows 1 and 2            met3       3.60 um         11.61       24.48
VDD bus, rows 2 and 3           met3       3.60 um         11.39       24.48
SL bus, rows 3 and 4            met3       3.60 um         11.39       24.48
VDD bus, row 4                  met3       3.60 um         5.70        24.48
=============================== ========== =============== =========== ===========

Every segment meets its figure. The VDD strap and pin of sl_driver,
on met3 alone, is the tightest, at 6 % below its figure. The anode
via2 is next, at 11 %. The columns of otp16 between the driver and the
cells are not drawn yet. At the 74 fingers and 22 mA of commit 464f2d2,
before met4 was drawn, the SL column of efuse_bit was the tightest, at
2 % below its figure on met3 alone.

4.4 Tests
---------

tests/test_density.py compares each figure of a small drawn bit cell
and a small drawn driver of two rows with a hand count, and puts every
wire and cut figure, the met4 rail and its via3 just past and just
inside the figure. It narrows each strap, bus and tooth at either end
of its run, picks the FN plate and the most loaded strip in either
order, and checks the rounding of the current and the choice of the
largest one. It fails on a missing label, pin, body, tooth or cut, on
a tooth or bus that is not joined as drawn, on finger counts other than
those of the sizes, and on a missing or garbled GDS, sizes, limits or
table file. A copy of the built efuse_bit with every via2 of the anode
head but one taken out must fail the check.

5 Open items
============

The rows are measured on the schematic only, which has no fuse heads.
The program current of the extracted otp16, with its heads and column
wiring, is checked once the otp16 layout exists, and program_nmos_halved
is expected to be caught there (2.1, 2.4). The bench already counts the
heads of an extraction at their corner (3.1). It is still to scale the
other extracted resistors of the program path to the corner (DR-46).
The strap and contact resistance inside the cells (DR-62) and the
wiring between the driver and the column (DR-63) are not in the sizing.
