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

WWL drives the eleven MN1 fingers of one cell (110 um of gate). In a
program access there is no timing limit, so the 4 um pull-up only has
to settle WWL well inside the 100 ns pulse of the pattern bench. The
RWL inverter is kept at 1 um, because RWL is the only row line that
switches in a read and its charge is drawn from VDD.

1.2 Source-line driver
----------------------

sl_driver buffers PGM_EN through three inverters onto GATE, which
drives a 740 um PMOS from VDD to SL and a 40 um NMOS from SL to VSS.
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
XMP_1-74   pfet  74 x 10             SL PMOS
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
the 74 fingers of the sizing MP takes three rows, of 25, 25 and 24
fingers.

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
VSS strap             met3 3.60 um  22.0          24.5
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
with its error at 17 and 241 (script of commit 33eec37).
tests/test_sl_driver_layout.py draws the cell at both ends of the
finger range and holds the printed cut counts to a count of every strip
in the GDS. The driver has not been extracted with parasitics = "rc",
and the program bench still runs on the schematic, because otp16 has
no layout.

2 Sizing
========

2.1 Budget
----------

The program_current row models the selected fuse as 200 ohm with
10 ohm of routing in series with VDD, at 5.0 V. At 15 mA these drop
3.15 V. The fuse heads add 50.2 to 74.3 ohm over the corners and
temperatures (2.3), which leaves about 0.7 V for the SL PMOS and MN1
together at ss, 125 C. Both transistors conduct in deep triode with
about 4.8 V of gate drive. MN1 is repeated in every cell and the PMOS
exists once, so the least total area gives MN1 the larger share of the
drop (DR-7). `wakes size` chooses eleven MN1 fingers of 10 um and 74 SL
PMOS fingers of 10 um for 15.75 mA, 5 % above the limit, at ss, 125 C
with the heads. With MN1 halved to 55 um it predicts 18.03 mA on the
schematic and 14.43 mA with the heads, so the fault
program_nmos_halved is not caught until otp16 is extracted (DR-42).
The fault itself keeps six of the eleven fingers.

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
of the head drawn in build/layout/efuse_bit.gds (wakes.mesh), and the
sizing takes the larger. The fuse body is the poly under the resistor
marker (66/20 under 66/13), and each head is the poly beyond one end of
it. The edge that the head shares with the body is its terminal, held
at one potential across the link width. Head poly and the li1 over its
contacts are meshed as two sheets on one square grid, with a cell
corner on the terminal. Each licon cut joins the poly and li1 cells
under it, and each mcon cut joins li1 to metal1, with the resistance of
the cut shared over its cells by area. Every cut is counted as drawn in
the GDS and must be a square of the size that its kit figure is for.

Metal1 is taken as one node. Its sheet of 0.124 ohm/sq gives at most
0.2 ohm across the metal1 island of a head, even if the whole current
crossed it end to end. The via cuts to met2 and, on the anode, the via2
cuts to met3 over the head are added in parallel after metal1. The
anode is the head whose stack reaches met3 (SL) over the head itself,
and the cathode ends on met2 (FN). FN rises to met3 again over MN1, and
that wiring is not part of the head.

The mesh uses the nominal figures of the kit listed below, read from
the sky130A resistor parameters as wakes.size reads them.

============== ========== ================
Element        Parameter  Value
============== ========== ================
Poly sheet     sw_rp1     48.2 ohm/sq
li1 sheet      sw_rl1     12.3 ohm/sq
licon on poly  sw_rcp1    145 ohm per cut
mcon           sw_rcl1    9.3 ohm per cut
via            sw_rcvia   4.5 ohm per cut
via2           sw_rcvia2  3.41 ohm per cut
============== ========== ================

The sparse system is solved with scipy at a step of 0.01 um and again
at 0.02 um. The figure converges at first order in the step, so the
change between the two runs is about the error left at 0.01 um. A
change of more than 2 % in either head fails the run, because 2 % of
both heads (1.2 ohm) moves the program current by about 0.4 %, a small
part of the 5 % margin of the sizing. The run also ends with a single
MESH FAIL line when the GDS is missing or unreadable, when it holds no
fuse body or more than one, when a head has no licon cut, when a stack
can't be traced from li1 to met2, or when the anode can't be told.

`make study-heads` runs the extraction and then the mesh, and prints
both figures for each head and for both heads with the larger one. The
extracted figure is the wire resistance from each fuse terminal to the
first node where the extracted wiring branches, which is where Magic
joins the head to the rest of the net. The results below are from
`make study-heads` on commit 4081ae4, all at the nominal sheet and in
ohm. The first bit cell (commit 8c06cd3), with heads of 2.7 by 3.2 um
and contacts 0.6 um from the link, gave 66.44 ohm by the mesh and
54.82 ohm by the extraction.

========== ======================== ========= ========= ========== =======
Head       licon, mcon, via, via2   Mesh,     Mesh,     Extracted  Larger
                                    0.01 um   0.02 um
========== ======================== ========= ========= ========== =======
Cathode    108, 88, 96, 0           29.38     29.50     22.70      mesh
Anode      108, 88, 96, 54          29.44     29.57     22.85      mesh
Both       216, 176, 192, 54        58.81     59.07     45.55      mesh
========== ======================== ========= ========= ========== =======

The mesh is 13.3 ohm (29 %) above the extraction. Magic reduces the
head poly to rectangles and takes the current across each at its full
width, so it misses the crowding where the 0.8 um link meets the
4.4 um head, which is where most of the resistance lies. An own trial
of the mesh with poly alone and the contacts spread evenly over their
array gave about 30 ohm a head for this geometry and showed that wider
heads or rows of contacts beside the end of the link gain less than
1 ohm a head, so the head is close to the least that the rules allow
for a 0.8 um link. design/otp16_inputs.toml carries both figures, and
the sizing scales the larger to the poly sheet of the resistor corner
and the poly temperature coefficients of the kit.

2.4 Heads and column wiring at the far bit
------------------------------------------

The schematic holds neither the fuse heads nor the column wiring.
`make study-program-heads` (wakes.program_heads) adds both to a copy of
the flat otp16 netlist and runs the program bench on it, so the margin
of the laid-out column is known before the column is drawn. The far bit
is taken as bit 15, with the source-line driver beside bit 0, because
the floorplan does not yet fix which row sits next to the driver.

The heads are the figure of the sizing, wakes.size.head_ohms with the
[program.heads] table of design/otp16_inputs.toml, at the resistor
corner of each process corner and 125 C. SL and the VSS return each
run on met3, 3.2 um wide, over 16 cell pitches from the driver to the
far bit. The pitch is the height of the SL column of
build/layout/efuse_bit.gds. Each rail is::

    R = R_sheet (16 h / W) (1 + tc1 (T - tref) + tc2 (T - tref)^2)

with W = 3.2 um, the met3 sheet of the high resistor corner, and tc1,
tc2 and tref (30 C) as the kit states them for
sky130_fd_pr__res_generic_m3. The wiring is lumped at the far bit.

The fuse of bit 15 is found as the bench finds it, from WWL15 through
its MN1 fingers. The heads and the SL rail are placed in series between
SL and the fuse, and the sources of its MN1 fingers are moved to a
return node that the VSS rail joins to the VSS port. The program bench
(wakes.bench program) then runs unchanged on the copy, with the 10 ohm
routing and the stimulus of the sign-off, at ss and fs, 5.0 V and
125 C, each with its own resistor and capacitor corner (res high at
both). A second copy keeps six of the eleven MN1 fingers of bit 15, as
the fault program_nmos_halved does. Both copies and every run folder
are under build/study/program_heads.

The results below are from `make study-program-heads` on commit
4081ae4. The pitch is 12.5 um, so each rail is 200 um long
(62.5 squares) and comes to 0.0530 ohm per square times a temperature
factor of 1.3183, 4.367 ohm.

======== ====== ======== ========= ========== ============ ============== ===========
Corner   Temp   Heads    SL rail   VSS rail   Current      MN1 halved     Fault
         (C)    (ohm)    (ohm)     (ohm)      (mA)         (mA)
======== ====== ======== ========= ========== ============ ============== ===========
ss       125    74.32    4.367     4.367      15.321       14.267         caught
fs       125    74.32    4.367     4.367      15.354         14.297       caught
======== ====== ======== ========= ========== ============ ============== ===========

The far bit keeps 2.1 % above the 15 mA limit at ss, 125 C, with the
mesh figure of the heads and 8.7 ohm of wiring, which takes about 2.7 %
of the current. The 5 % margin of the sizing therefore covers both.
With MN1 halved the current falls to 14.27 mA, so program_nmos_halved
is expected to be caught once the extracted otp16 carries heads and
wiring of this size, scaled to the corner as DR-46 asks. The estimate
omits the via stacks between each cell and the rails.

The study is checked against a second simulation at ss, 125 C: a plain
deck of the path alone, with the SL PMOS fingers, the heads as one
resistor, the 200 ohm fuse, the MN1 fingers and each rail as the kit
device sky130_fd_pr__res_generic_m3, 3.2 um wide and 200 um long. It
gives 15.306 mA, and the study is 0.101 % above it, against a limit of
0.5 %. Note that ngspice ignores the tref of the kit model, refers the
temperature coefficients to 27 C and takes twice the model's width
bias off the rail, so the kit device is about 3.7 % above the rail
figure, which accounts for the difference. With the head figure
doubled or halved the study moved by -17.2 % and +11.7 %, and with the
wiring figure doubled or halved by -2.7 % and +1.5 % (own runs of the
study functions on commit 6209917, at the sizes of that time, with each
figure scaled), so either error fails the check.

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
sky130_fd_sc_hd (met1 and met2 2.8 mA/um, met3 6.8 mA/um, 0.36 mA per
mcon, 0.29 mA per via, 0.48 mA per via2), which are average figures at
a junction temperature of 90 C. The largest program current is that of
the schematic at ff, 0 C, 21.52 mA by the sizing, taken as 22 mA. The
heads and wiring lower it after extraction, so the figure is
conservative. li1 and licon have no figure in that LEF, so they are
not checked.

`make study-density` (wakes.density) reads the bit cell from its GDS,
takes the heads and their cuts from the trace of the head mesh
(wakes.mesh), finds the MN1 strips, the SL and VSS columns
by their labels, FN by its label and the FN plate, and compares each
with its figure. A strip carries two fingers (one at either end of
MN1), and its metal1 carries the current that is collected over its
longest stretch to the nearest via, either an end of the strip or half
the gap between two vias. The FN bands at the edge of the plate
carry the drain current collected to their left, and the VSS bands at
the edge of the column the source current collected to their right.
The results below are from `make study-density` on commit 4081ae4,
where MN1 has eleven fingers, so a strip carries at most 4.0 mA.

================================ ========== =============== =========== ===========
Segment of efuse_bit             Layer      Width or cuts   Current     LEF
                                                            (mA)        (mA)
================================ ========== =============== =========== ===========
SL column                        met3       3.30 um         22.0        22.4
Anode head, to SL                via2       54              22.0        25.9
Anode head                       via        96              22.0        27.8
Anode head                       mcon       88              22.0        31.7
Anode and cathode head           licon      108 each        22.0        no figure
Cathode head                     via        96              22.0        27.8
Cathode head                     mcon       88              22.0        31.7
FN bar beside MN1                met2       12.10 um        22.0        33.9
FN plate                         met3       12.10 um        22.0        82.3
FN to the plate                  via2       216             22.0        103.7
FN bands at the plate edge       met2       5.50 um         12.0        15.4
MN1 strip, inner                 met1       0.58 um         1.07        1.62
MN1 strip, inner                 via        28              4.00        8.12
VSS bands at the column edge     met2       5.86 um         8.0         16.4
VSS to the column                via2       169             22.0        81.1
VSS column                       met3       5.42 um         22.0        36.9
================================ ========== =============== =========== ===========

Every segment of the bit cell meets its figure. The SL column is the
tightest, at 2 % below its figure, and the columns of otp16 are to be
drawn at least this wide. The straps of the source-line driver are
listed in 1.4. The met3 columns of otp16 between the driver and the
cells are not drawn yet.

The study is product code with tests of its own (tests/test_density.py),
which compare each figure of a small drawn cell with a hand count, put
the SL column just past and just inside its figure, pick the FN plate
in either order of two met3 shapes, and fail on a missing label, body
or cut and on a missing or garbled GDS.

5 Open items
============

The rows are measured on the schematic only, which has no fuse heads.
The program current of the extracted otp16, with its heads and column
wiring, is checked once the otp16 layout exists, and program_nmos_halved
is expected to be caught there (2.4). Magic writes the extracted heads
at the nominal sheet and 13.3 ohm below the mesh, so the program bench
is still to scale the extracted resistors of the program path to the
corner and the tool is to predict with the same values (DR-46).
