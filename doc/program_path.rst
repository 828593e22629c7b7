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

1.3 Source-line driver layout
-----------------------------

layout/sl_driver.tcl draws the driver from build/layout/otp16_sizes.tcl,
with every transistor from the kit's Magic generator. MP is drawn in
rows of at most 30 fingers, the fingers shared out evenly over the
rows, so any count from 18 to 240 fingers is drawn without an edit.
The script stops with an error for a finger count outside that range,
for MP or MN fingers other than 10/0.5 um, for a buffer device of more
than two fingers, and for a size that is missing or not a number. With
today's 59 fingers MP takes two rows, of 30 and 29 fingers.

The cell is 39.62 um wide and 53.07 um high (`make layout` on commit
33eec37, which prints the size and the strap figures into
build/layout/sl_driver.log), 2102.4 um2 in the area figure of the
sign-off. The gate buffer lies along the bottom edge,
each stage an NMOS beside a PMOS, and its VDD and VSS rails run on met2
below it. The MP rows share one n-well above the buffer. MN sits beside
the top row, on the same met1 gate bar and under the SL strap. GATE
runs on met2 from the last buffer stage up the right side of the rows,
so it is about 40 um long. Every device carries the generator's guard
ring, joined in li1 to its source, which serves as the substrate or
n-well tap.

The VDD strap runs up the left edge on met3, and met3 buses between the
rows alternate between VDD and SL, with VDD below the first row. Even
strips of MP are VDD and odd strips are SL. Each strip holds vias and
via2 over its length and a met3 tooth from the bus of its own net, so
met1 and met2 carry only the current between neighbouring cuts. The SL
buses join the SL strap on the right, which ends in the SL pin on the
top edge, where the column lands. The VSS strap runs over the full
height of the right edge, so the VSS return of the column passes the
driver. The ports are listed below, in the order of the schematic.

====== ========= ====== ===================================================
Port   Direction Layer  Place
====== ========= ====== ===================================================
PGM_EN input     met1   left edge, y 3.565 to 3.84 um
SL     inout     met3   top edge, x 28.50 to 35.015 um (6.515 um wide)
VDD    inout     met3   bottom edge, x 0 to 3.60 um
VSS    inout     met3   strap over the full height, x 36.015 to 39.615 um
====== ========= ====== ===================================================

The table below follows the path from the VDD pin through MP to the SL
pin at 22 mA, the largest program current (ff, 0 C, with margin),
against the DC figures of the technology LEF of sky130_fd_sc_hd
(met1 and met2 2.8 mA/um, met3 6.8 mA/um, 0.36 mA per mcon, 0.29 mA
per via, 0.48 mA per via2). An inner strip carries two fingers,
2 x 22 / 59 = 0.746 mA, and a strip at the end of a row carries one.
The cut counts are those of one inner strip of each net, counted by
the script in its GDS output. They are the same on the VDD and SL
strips.

===================== ============= ============= ===========
Segment               Drawn         Current (mA)  LEF (mA)
===================== ============= ============= ===========
VDD pin and strap     met3 3.60 um  22.0          24.5
VDD bus, row of 30    met3 3.60 um  11.2          24.5
tooth of a strip      met3 0.38 um  0.746         2.58
via2 of a strip       23 cuts       0.746         11.0
strip                 met2 0.32 um  at most 0.746 0.90
via of a strip        31 cuts       0.746         8.99
strip                 met1 0.32 um  at most 0.746 0.90
mcon of a strip       27 cuts       0.746         9.72
strip                 li1, 29 licon 0.746         no figure
SL bus, both rows     met3 3.60 um  22.0          24.5
SL strap and pin      met3 6.51 um  22.0          44.3
VSS strap             met3 3.60 um  22.0          24.5
===================== ============= ============= ===========

Every segment with a LEF figure meets it. li1 and licon have no figure
in that LEF, so their current is listed but not judged. Note that the
3.2 um met3 of the column allows 21.8 mA, just under 22 mA, so the
straps of the driver are drawn 3.60 um wide. The tooth sets the least
finger count, because at 18 fingers an inner strip carries 2.44 mA
against 2.58 mA. Below 50 fingers a strip carries more than a 0.32 um
met1 or met2 strip allows, and the strips then rely on the cuts being
spread along them, which no extraction has checked.

`signoff run signoff/otp16.toml` on commit 932b06b passes drc (the
kit's KLayout deck and Magic's full rules), lvs (71 devices and the
ports in the order PGM_EN SL VDD VSS) and pex (386.2 fF of wiring) for
sl_driver, and its verdict is OPEN with only rows of signoff/pending
failing. The script of that commit also passed drc, lvs and pex
(`signoff run signoff/otp16.toml --only drc,lvs,pex`) in a scratch copy
whose sizes file held 18, 31, 61, 120, 121 and 240 MP fingers, and it
stopped with its error at 17 and 241. tests/test_sl_driver_layout.py
draws the cell at both ends of the finger range and holds the printed
cut counts to a count of every strip in the GDS. The driver has not
been extracted with parasitics = "rc", and the program bench still
runs on the schematic, because otp16 has no layout.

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

The SL and VSS lines of the column are still to be landed on the pins
of sl_driver in the otp16 layout. At fewer than 50 MP fingers the met1
and met2 strips of the driver need an extraction of their current.
