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
results of this description (section 3) were taken at commit ef2751f,
before the sense path was drawn, when the bit-line hold MN0 sat in
otp16 itself. The sense path and its results are described in
doc/bl_sense.rst.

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

WWL drives the six MN1 fingers of one cell (60 um of gate). In a
program access there is no timing limit, so the 4 um pull-up only has
to settle WWL well inside the 100 ns pulse of the pattern bench. The
RWL inverter is kept at 1 um, because RWL is the only row line that
switches in a read and its charge is drawn from VDD.

1.2 Source-line driver
----------------------

sl_driver buffers PGM_EN through three inverters onto GATE, which
drives a 300 um PMOS from VDD to SL and a 40 um NMOS from SL to VSS.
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
XMPB3a/b   pfet  2 x 16              buffer stage 3, drives GATE
XMNB3a/b   nfet  2 x 8               buffer stage 3, drives GATE
XMP1-30    pfet  30 x 10             SL PMOS
XMN1-4     nfet  4 x 10              SL hold to VSS
========== ===== =================== ==============================

2 Sizing
========

2.1 Budget
----------

The program_current row models the selected fuse as 200 ohm with
10 ohm of routing in series with VDD, at 5.0 V. At 15 mA these drop
3.15 V, which leaves 1.85 V for the SL PMOS and MN1 together. Both
transistors conduct in deep triode with about 4.85 V of gate drive, so
each acts as a resistor. MN1 is repeated in every cell and the PMOS
exists once, so the smallest total area gives MN1 the larger share of
the drop (DR-7). MN1 stays at six fingers of 10 um (60 um), the low
end of its range, as sized in doc/efuse_bit.rst (2.2).

The PMOS width was chosen from `make study-program` (studies/program.sp,
run at commit ef2751f), which replaces the SL PMOS by 30 stand-in fingers of width wf and
solves the path at each corner. The table below gives the current at
125 C, where every corner is lowest. The run with wf = 10 um equals the
drawn sl_driver on its own copy of the path to the printed digits.

====== ======== ======== ======== ======== ========
Corner wf 4 um  wf 5 um  wf 7 um  wf 10 um wf 14 um
====== ======== ======== ======== ======== ========
tt     15.59    16.29    17.10    17.75    18.18
ss     15.33    16.05    16.89    17.55    17.99
ff     15.85    16.52    17.31    17.94    18.36
sf     15.56    16.29    17.15    17.82    18.27
fs     15.61    16.27    17.05    17.66    18.07
====== ======== ======== ======== ======== ========

Values are in mA. At 300 um the PMOS drops 0.42 V and MN1 0.89 V at
ss and 125 C, which leaves 17.55 mA, 17 % above the limit. The margin
is held on purpose, because the extracted otp16 will add the column
wiring and the fuse heads to the path (section 4).

2.2 Program NMOS halved
-----------------------

The same study repeats each point with MN1 at six fingers of 5 um.
With the drawn 300 um PMOS the program current falls to the values
below, so a halved MN1 misses the 15 mA limit at 125 C at every corner
and still meets it at 0 C. The fault program_nmos_halved (planted with
the sizes file, step 4) is therefore expected to be caught by the
125 C points of program_current.

====== ======== ========
Corner 0 C      125 C
====== ======== ========
tt     16.03    13.51
ss     15.72    13.13
ff     16.31    13.88
sf     16.26    13.83
fs     15.75    13.15
====== ======== ========

2.3 Hand calculation
--------------------

wakes.program_hand treats the path as a series budget,
I = VPP / (R_route + R_fuse + R_MN1 + R_SL), where each transistor is
the resistance that a single-device operating point gives at 15 mA and
4.85 V of gate drive (VPP less the routing drop at 15 mA). At tt and
27 C it takes the drawn finger sizes from cells/efuse_bit.spice and
cells/sl_driver.spice. The budget neglects that both resistances rise
a little with current, so it reads about 1 % high. `make check` runs it
against the program bench at tt (section 3).

3 Verification
==============

The program bench (wakes.bench program, template benches/program.sp)
programs bit 0 and then bit 15, each with PE and WERP set up before
ACCESS, through the control model of rtl/otp_ctrl.v in ngspice. Both
fuses are 200 ohm resistors and every other fuse is the kit device. The
current of each fuse is read 125 ns into the access, and the bench
fails unless the selected current has settled to 0.2 % since 100 ns.
The largest current through the other 15 fuses is i_unselected_ua.

The results below are from `make check` through .ci/run on a clean
clone of commit ef2751f. All rows are measured on the schematic.

======================= ============================================================ ========
Check                   Result                                                       Status
======================= ============================================================ ========
program_current         17.55 to 19.38 mA over 5 corners at 0 and 125 C, least at    met
                        ss, 125 C
unselected_fuse_current at most 0.355 uA (ff, 125 C)                                 stretch
peak_current, late PE   at most 0.129 mA (fs, 1.98 V, -40 C), no PGM_EN pulse        met
pgm_en_unregistered     peak_current reaches 9.22 mA at ff, 1.98 V, -40 C            caught
hand calculation        19.40 and 17.93 mA at tt, 0 and 125 C, bench 0.84 % and      pass
                        1.03 % lower
======================= ============================================================ ========

The program and access benches were also run once outside CI at the
corner crossings of `make study-crossings` (studies/crossings.toml,
commit ef2751f), where each process corner meets the opposite resistor
corner. The program current stays at 17.55 mA or more and the late-PE
peak current at 0.129 mA or less, the same extremes as the locked
corners, because both benches replace or bypass every passive that the
resistor corner moves.

The unselected current is read from the transient and still holds the
settling of the cell nodes, which moves it between 0.01 and 0.35 uA
from corner to corner. It is a bound, not a leakage figure.

4 Open items
============

The rows are measured on the schematic only. The rc extraction of
efuse_bit alone (`signoff extract` at commit c5d0c81, from a
configuration outside the repository that sets parasitics = "rc" on
the cell) puts about
27 ohm between each fuse head and its port, where the contact count of
doc/efuse_bit.rst (2.2) gives 2.8 to 4.7 ohm. If the extracted macro
keeps that figure, the two heads add about 55 ohm to the path, enough
to take the ss, 125 C current below 15 mA. This is checked when the
otp16 layout is extracted (step 6).
