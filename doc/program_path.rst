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

WWL drives the ten MN1 fingers of one cell (100 um of gate). In a
program access there is no timing limit, so the 4 um pull-up only has
to settle WWL well inside the 100 ns pulse of the pattern bench. The
RWL inverter is kept at 1 um, because RWL is the only row line that
switches in a read and its charge is drawn from VDD.

1.2 Source-line driver
----------------------

sl_driver buffers PGM_EN through three inverters onto GATE, which
drives a 590 um PMOS from VDD to SL and a 40 um NMOS from SL to VSS.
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
XMP_1-59   pfet  59 x 10             SL PMOS
XMN_1-4    nfet  4 x 10              SL hold to VSS
========== ===== =================== ==============================

2 Sizing
========

2.1 Budget
----------

The program_current row models the selected fuse as 200 ohm with
10 ohm of routing in series with VDD, at 5.0 V. At 15 mA these drop
3.15 V. The drawn fuse heads add 46.7 to 69.2 ohm over the corners and
temperatures (doc/sizing.rst, 3.2), which leaves about 0.8 V for the
SL PMOS and MN1 together at ss, 125 C. Both transistors conduct in deep
triode with about 4.8 V of gate drive. MN1 is repeated in every cell
and the PMOS exists once, so the least total area gives MN1 the larger
share of the drop (DR-7). `wakes size` chooses ten MN1 fingers of
10 um and 59 SL PMOS fingers of 10 um for 15.75 mA, 5 % above the
limit, at ss, 125 C with the heads. With MN1 halved it predicts
17.40 mA on the schematic and 14.25 mA with the heads, so the fault
program_nmos_halved is not caught until otp16 is extracted (DR-42).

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
0.4 to 0.6 % high. `make check` runs it against the program bench of
the sign-off at tt, 0 and 125 C, and at tt, 27 C against a program
bench of its own and the tool's prediction (section 3).

2.3 Fuse head mesh
------------------

The kit model of res_generic_po holds no head resistance, so each head
is stated twice, from the rc extraction of efuse_bit and from a 2-D mesh
of the head drawn in build/layout/efuse_bit.gds (wakes.mesh). The fuse
body is the poly under the resistor marker (66/20 under 66/13), and each
head is the poly beyond one end of it. The edge that the head shares
with the body is its terminal, held at one potential across the link
width. Head poly and the li1 over its contacts are meshed as two sheets
on one square grid, with a cell corner on the terminal. Each licon cut
joins the poly and li1 cells under it, and each mcon cut joins li1 to
metal1, with the resistance of the cut shared over its cells by area.
Every cut is counted as drawn in the GDS and must be a square of the
size that its kit figure is for.

Metal1 is taken as one node. Its sheet of 0.124 ohm/sq gives at most
0.2 ohm across the 2 by 3 um metal1 island of a head, even if the whole
current crossed it end to end, which is below the convergence limit.
The via cuts to met2 and, on the anode, the via2 cuts to met3 are added
in parallel after metal1. The anode is the head whose stack reaches
met3 (SL), and the cathode ends on met2 (FN).

The mesh uses the nominal figures of the kit listed below, read from
the sky130A resistor parameters as wakes.size reads them.

============== ========== =========Element        Parameter  Value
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
both heads (1.3 ohm) moves the program current by about 0.4 %, a small
part of the 5 % margin of the sizing. The run also ends with a single
MESH FAIL line when the GDS is missing or unreadable, when it holds no
fuse body or more than one, when a head has no licon cut, when a stack
can't be traced from li1 to met2, or when the anode can't be told.

`make study-heads` runs the extraction and then the mesh, and prints
both figures for each head and for both heads with the larger one. On
commit 8c06cd3, with the heads of 2.7 by 3.2 um that
layout/efuse_bit.tcl draws there, it gave the figures below, all at the
nominal sheet.

========== ======================== ========= ========= ========== =======
Head       licon, mcon, via, via2   Mesh,     Mesh,     Extracted  Larger
                                    0.01 um   0.02 um
========== ======================== ========= ========= ========== =======
Cathode    54, 40, 40, 0            33.15     33.28     27.30      mesh
Anode      54, 40, 40, 24           33.29     33.42     27.52      mesh
Both       108, 80, 80, 24          66.44     66.69     54.82      mesh
========== ======================== ========= ========= ========== =======

The figures are in ohm. At 0.005 um (`python -m wakes.mesh
build/layout/efuse_bit.gds --step 0.005` on the same commit) the heads
are 33.09 and 33.23 ohm, 0.19 % below the 0.01 um figures. The mesh is
11.6 ohm (21 %) above the extraction for both heads.
=======
2.3 Heads and column wiring at the far bit
------------------------------------------

The schematic holds neither the fuse heads nor the column wiring.
`make study-program-heads` (wakes.program_heads) adds both to a copy of
the flat otp16 netlist and runs the program bench on it, so the margin
of the laid-out column is known before the column is drawn. The far bit
is taken as bit 15, with the source-line driver beside bit 0, because
the floorplan does not yet fix which row sits next to the driver.

The heads are the figure of the sizing, wakes.size.head_ohms with the
[program.heads] table of design/otp16_inputs.toml and the fuse width of
efuse_bit, at the resistor corner of each process corner and 125 C. SL
and the VSS return each run on met3, 3.2 um wide, over 16 cell heights
from the driver to the far bit. The cell height is the height of the
bounding box of build/layout/efuse_bit.gds. Each rail is::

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
both). A second copy has half of the MN1 fingers of bit 15 removed, as
the fault program_nmos_halved removes them. Both copies and every run
folder are under build/study/program_heads.

The results below are from `make study-program-heads` on commit
6209917. The cell height is 12.870 um, so each rail is 205.92 um long
(64.35 squares) and comes to 0.0530 ohm per square times a temperature
factor of 1.3183, 4.496 ohm.

======== ====== ======== ========= ========== ============ ============== ===========
Corner   Temp   Heads    SL rail   VSS rail   Current      MN1 halved     Fault
         (C)    (ohm)    (ohm)     (ohm)      (mA)         (mA)
======== ====== ======== ========= ========== ============ ============== ===========
ss       125    69.25    4.496     4.496      15.305       13.879         caught
fs       125    69.25    4.496     4.496      15.345       13.914         caught
======== ====== ======== ========= ========== ============ ============== ===========

The far bit keeps 2.0 % above the 15 mA limit at ss, 125 C. The 5 %
margin of the sizing was set for a few ohm of wiring, and the estimate
here is 9.0 ohm for both rails. With MN1 halved the current falls to
13.88 mA, so program_nmos_halved is expected to be caught once the
extracted otp16 carries heads and wiring of this size, scaled to the
corner as DR-46 asks.

The estimate omits the via stacks between each cell and the rails. The
bounding box of efuse_bit is 0.37 um taller than the 12.5 um at which
layout/efuse_bit.tcl abuts the cells, so the rails read about 3 % long.
The heads are the larger of the contact estimate and the extraction
that head_ohms returns today, and the 2-D mesh of DR-41 (34.2 ohm a
head at the nominal sheet) is not part of it yet. With the mesh figure
for both heads, 86.44 ohm at res high and 125 C, the far bit reads
14.551 mA at ss, 125 C, below the limit (own run of the study functions
on commit 6209917 with the heads replaced), so the 5 % margin does not
cover the mesh figure and the wiring together as DR-41 assumed.

The study is checked against a second simulation at ss, 125 C: a plain
deck of the path alone, with the 59 SL PMOS fingers, the heads as one
resistor, the 200 ohm fuse, the ten MN1 fingers and each rail as the
kit device sky130_fd_pr__res_generic_m3, 3.2 um wide and 205.92 um
long. It gives 15.289 mA, and the study is 0.104 % above it, against a
limit of 0.5 %. Note that ngspice ignores the tref of the kit model,
refers the temperature coefficients to 27 C and takes twice the model's
width bias off the rail, so the kit device is 3.7 % above the rail
figure (4.661 against 4.496 ohm), which accounts for the difference.
With the head figure doubled or halved the study moves by -17.2 % and
+11.7 %, and with the wiring figure doubled or halved by -2.7 % and
+1.5 % (own runs of the study functions on commit 6209917 with each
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

The results below are from `make check` on commit b9dde31 (the
sign-off run and the checks after it). All rows are measured on the
schematic.

======================= ============================================================ ========
Check                   Result                                                       Status
======================= ============================================================ ========
program_current         20.03 to 21.21 mA over 5 corners at 0 and 125 C, least at    met
                        ss, 125 C
unselected_fuse_current 0.00006 uA (fs, 0 C) to 0.114 uA (sf, 125 C)                 stretch
peak_current, late PE   at most 0.253 mA (fs, 1.98 V, -40 C), no PGM_EN pulse        met
pgm_en_unregistered     caught by peak_current                                       caught
program_nmos_halved     17.40 mA at ss, 125 C, above the limit                       not caught
hand calculation        0.40 and 0.62 % above the bench at tt, 0 and 125 C, and      pass
                        0.44 % at 27 C, limit 2.5 %
tool                    equal to the bench within 0.005 % at all ten conditions,     pass
                        limit 10 %
======================= ============================================================ ========

The tool predicts the same leakage from its tables, 0.0001 to 0.112 uA
(doc/sizing.rst). At 125 C the operating point lies 1.5 to 2.2 % above
it at every corner, with the tool as printed to four decimals. At 0 C
both are below 0.0003 uA, too small to compare at that resolution. tests/test_bench.py holds the bench to the tool at tt,
125 C, within 1 % for the program current and 10 % for the unselected
current.

The program and access benches were also run once outside CI at the
corner crossings of `make study-crossings` (studies/crossings.toml,
commit d5646e4), where each process corner meets the opposite resistor
corner. The program current stays at 20.03 mA or more, the unselected
current at 0.114 uA or less and the late-PE peak current at 0.253 mA or
less, the same extremes as the locked corners, because both benches
replace or bypass every passive that the resistor corner moves. The
study fails when the access bench crashes or leaves a peak current out
at any supply and temperature (tests/test_studies.py).

4 Open items
============

The rows are measured on the schematic only, which has no fuse heads.
The program current of the extracted otp16, with its heads and column
wiring, is checked once the otp16 layout exists, and program_nmos_halved
is expected to be caught there.

The sizing counts the heads as the larger of the contact estimate and
the extracted figure (doc/sizing.rst, 3.2), which is 54.8 ohm for both
heads at the nominal sheet. The mesh figure of 66.4 ohm is larger and
is not yet an input of the sizing.
is expected to be caught there (2.3).
