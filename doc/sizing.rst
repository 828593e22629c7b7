.. ------------------------------------------------------------------
.. sizing.rst
.. Lookup tables and program-path sizing of otp16
.. ------------------------------------------------------------------

===========================
otp16 sizing tool
===========================

1 Design
========

The sizes of otp16 are owned by the tool. `wakes lut` sweeps the two
5 V devices in ngspice and stores lookup tables. `wakes size` sizes the
program path from equations evaluated on those tables and writes
design/otp16_sizes.toml. `wakes cells` generates the schematics of
efuse_bit, wl_driver, sl_driver and bl_sense from the sizes file and
the Jinja templates in cells/templates, and writes the sizes that the
Magic scripts read (build/layout/otp16_sizes.tcl). `make` runs the
tables and the generation, so every netlist and layout follows the
committed sizes file. The sign-off simulates build/cells, and its
rebuilt check compares the committed cells/*.spice with them.

The inputs of the sizing are in design/otp16_inputs.toml, a source
file. Every size in it is a hand size except the finger counts of MN1
and of the SL PMOS, which the sizing replaces. The sense path keeps its
hand sizes until the read-path equations exist. `make sizes`
writes the sizes file again. `make check` only runs
`wakes size --check`, which fails when the committed file differs from
what the sizing gives.

The subcommands are listed below.

============== ================================================================
Command        Function
============== ================================================================
wakes lut      build the tables of the five corners and check them
wakes size     size the program path, write the sizes file and the report
wakes cells    generate the schematics and the layout sizes
wakes agree    compare the predicted program current with the sign-off figures
============== ================================================================

2 Lookup tables
===============

2.1 Grid
--------

One ngspice process per process corner loads the models once and runs
every sweep of that corner at -40, 0, 27 and 125 C. The 0 C point is
added to the three temperatures of WAKES architecture (section 5.1),
because program_current is specified there. Each sweep is a nested DC sweep of VDS and VGS at one
VSB, with three lengths of each device in parallel on the same nodes,
written to one binary raw file. The corners run side by side, one run
folder each. The grid is given below. Voltages of the pfet are
magnitudes.

========= ==================================================== ======
Axis      Points                                               Count
========= ==================================================== ======
VGS       0 to 2.5 V in 50 mV, 2.6 to 5.0 V in 100 mV           76
VDS       0 to 0.3 V in 10 mV, 0.32 to 1.0 V in 20 mV,          116
          1.05 to 2.0 V in 50 mV, 2.1 to 5.0 V in 100 mV
VSB       0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0 V                8
L         0.5, 1, 2 um                                          3
W         10 um fingers, stored per um                          1
========= ==================================================== ======

Each corner solves 282,112 operating points. The stored figures are
the drain current, gm, gds, gmbs, the gate capacitance (cgg with both
overlaps) and the drain capacitance (cdd with the drain overlap and
junction). The current is that of the drain terminal, so it holds the
substrate, GIDL and junction currents beside the channel current, which
is what an off device leaks. gm, gds and gmbs are the model's figures
at the inner source and drain. In deep triode at a few mA they exceed
the slope of the terminal current by up to 8 %, because of the source
and drain resistance.

The tables are one numpy archive per corner and temperature in
build/lut (for example ss_125C.npz, about 10 MB, single precision).
They are read through scipy's RegularGridInterpolator, which refuses a
point outside the grid, and a length that is not on the grid is
refused too. `wakes lut` builds and checks all five corners in 28 s on
eight cores and in 61 s pinned to two (`taskset -c 0,1`), both on
commit 90ee9cd.

2.2 Checks
----------

`wakes lut` checks every archive after it is built and fails on any
miss. The checks and their results on commit 4ec74c6 (`wakes lut`,
run from `make`) are listed below.

================================================== ======== ==================
Check                                              Limit    Largest error
================================================== ======== ==================
nfet current against a direct op of a 7.5 um       2 %      -0.34 % (ff, -40 C)
device at VGS 1.83, VDS 0.137, VSB 0.31 V
nfet gm at the same point                          2 %      0.60 % (ss, 125 C)
pfet current against a direct op of a 12 um        2 %      -0.36 % (ss, 125 C)
device at VSG 4.87, VSD 0.43 V
pfet gm at the same point                          2 %      0.32 % (ff, 125 C)
gm against the slope of the table current,         3 %      1.28 % nfet,
VGS 1.5 to 1.55 V, VDS 1.5 V                                1.77 % pfet
ss current below ff at the two points, four        ss < ff  ff 8 % (pfet) and
temperatures                                                18 % (nfet) above
================================================== ======== ==================

2.3 Build time
--------------

`make bench-lut` builds one reduced grid (tt, 27 C, 84 operating
points of three lengths of both devices) both ways in the same run. On
commit 4ec74c6 one model load for the corner took 0.18 s and one
ngspice run per point took 14.42 s, a ratio of 80.3. The two ways gave
identical tables.

3 Program path
==============

3.1 Equations
-------------

The program current I is found from

    VDD = VPP - I R_route

    VDD = V_SD(SL PMOS, I) + I (R_fuse + R_heads) + V_DS(MN1, I)

with VPP = 5.0 V, R_route = 10 ohm and R_fuse = 200 ohm as in the
program_current row. The gates of MN1 (WWL) and of the SL PMOS sit at
VDD and VSS, so each device is evaluated at its own V_GS and V_DS from
the tables, and the currents are solved with scipy's brentq. For each
MN1 finger count from 3 to 16, the least SL PMOS width that carries the
target current at every program condition (five corners, 0 and 125 C)
is computed directly and rounded up to whole fingers. The pair with the
least gate area of 16 MN1 and one SL PMOS is taken.

3.2 Fuse heads
--------------

The kit model of res_generic_po holds no head resistance, so the tool
adds it. The contact estimate counts the contacts of each drawn head
(54 poly contacts, 40 local-interconnect contacts and 40 vias a head,
24 via2 on the anode) at the kit's contact figures, and the poly gap
between the contacts and the link at the mean of the link and head
widths. The rc extraction of efuse_bit (`make study-heads` on commit
4ec74c6) puts 27.52 ohm between SL and the link and 27.30 ohm between
FN and the link, 54.8 ohm in all. The tool takes the larger of the two
figures, scales the extracted one to the poly sheet of the resistor
corner, and scales both with the poly temperature coefficient of the
kit (DR-41). The heads then count as 46.7 ohm (low, 0 C) to 69.2 ohm
(high, 125 C). The schematic has no heads, so program_current is higher
on it than the sizing assumes until otp16 is extracted.

3.3 Result
----------

With the 5 % margin of the inputs (15.75 mA), the sizing chooses ten
fingers of 10/0.5 um for MN1 (100 um in every cell) and 59 fingers of
10/0.5 um for the SL PMOS (590 um), 1095 um2 of gate. The next choices
are 11 and 49 fingers (1125 um2) and 9 and 82 fingers (1130 um2). At
ss, 125 C and the target current MN1 drops 0.42 V and the SL PMOS
0.18 V. Before the tool, the hand sizes were 60 and 300 um.

The predicted currents at every program condition are listed below
(`make check-sizes` on commit 4ec74c6, build/size/program.txt). The
unselected current is the leakage of MN1 and MN2 of one unselected cell
with FN at SL.

====== ===== ======== ========= ========== ========== ==========
Corner Temp  With     Schematic MN1 halved MN1 halved Unselected
             heads                schematic with heads
       C     mA       mA        mA         mA         uA
====== ===== ======== ========= ========== ========== ==========
tt     0     17.26    21.12     19.24      16.08      0.0001
tt     125   16.29    20.16     17.62      14.75      0.0243
ss     0     16.74    21.04     19.09      15.59      0.0001
ss     125   15.75    20.03     17.40      14.25      0.0115
ff     0     17.73    21.21     19.38      16.52      0.0001
ff     125   16.78    20.28     17.82      15.20      0.0520
sf     0     17.69    21.15     19.33      16.48      0.0002
sf     125   16.73    20.21     17.76      15.15      0.1122
fs     0     16.77    21.09     19.13      15.62      0.0001
fs     125   15.79    20.10     17.45      14.29      0.0053
====== ===== ======== ========= ========== ========== ==========

4 Verification
==============

The figures below are from `signoff run signoff/otp16.toml` and the
checks of `make check` on commit 4ec74c6, all on the schematic.

======================== ============================================================ ========
Check                    Result                                                       Status
======================== ============================================================ ========
program_current          20.03 mA (ss, 125 C) to 21.21 mA (ff, 0 C)                    met
agreement                tool against the program bench at all ten conditions,        pass
(make check-agreement)   largest error below 0.005 %, limit 10 %
hand calculation         tt, 27 C: bench 20.923 mA, tool 20.923 mA, series budget     pass
(make check-program-     21.016 mA (+0.44 %, limit 2.5 %); at 0 and 125 C the budget
hand)                    reads 0.4 to 0.6 % above the bench
unselected current       80 um of MN1 and 15 um of MN2 off at 4.8 V, ss, 125 C: tool  pass
                         10.26 nA, direct op 10.47 nA (tests/test_size.py, limit 10 %)
program_nmos_halved      bench 17.40 mA at ss, 125 C, tool 17.40 mA                    not caught
sizes file               equal to what `wakes size` gives                              pass
rebuilt                  committed cells equal those generated                        pass
======================== ============================================================ ========

The fault is not caught on the schematic, because the schematic lacks
the fuse heads that the sizing holds. With the heads the tool predicts
14.25 mA at ss, 125 C, so the fault is expected to be caught once
otp16 is extracted. It stands in signoff/pending.

The program bench was also run at the corner crossings of
`make study-crossings` on commit 4ec74c6 (seven crossings). The least
program current is 20.03 mA (ss_res_low and ss_cold, 125 C) on the
schematic. The heads follow the resistor corner, so the locked corner
ss with res high stays the worst case of the sizing.

5 Open items
============

The read path has no equations yet, so the sense path keeps its hand
sizes and the sizing report holds the program path only. The
head figure rests on the extraction of the bit cell alone. The column
wiring of the extracted otp16 and the 13 ohm by which a 2-D mesh of the
heads exceeds the extraction are left to the 5 % margin until the
extracted otp16 is simulated. The agreement check refuses
program_current figures from an extracted netlist until it predicts
with the extracted heads (DR-43).
