.. ------------------------------------------------------------------
.. sizing.rst
.. Lookup tables and sizing of otp16
.. ------------------------------------------------------------------

===========================
otp16 sizing tool
===========================

1 Design
========

The sizes of otp16 are owned by the tool. `wakes lut` sweeps the two
5 V devices in ngspice and stores lookup tables. `wakes size` sizes the
program path and the sense path from equations evaluated on those
tables and writes design/otp16_sizes.toml. `wakes cells` generates the
schematics of efuse_bit, wl_driver, sl_driver and bl_sense from the
sizes file and the Jinja templates in cells/templates, and writes the
sizes that the Magic scripts read (build/layout/otp16_sizes.tcl).
`make` runs the tables and the generation, so every netlist and layout
follows the committed sizes file. The sign-off simulates build/cells,
and its rebuilt check compares the committed cells/*.spice with them.

The inputs of the sizing are in design/otp16_inputs.toml, a source
file. Every size in it is a hand size except the finger counts of MN1
and of the SL PMOS and the sizes of MP0, MP1, the replica MPR and the
input PMOS MPI of bl_sense, which the sizing replaces. `make sizes`
writes the sizes file again. `make check` only runs
`wakes size --check`, which fails when the committed file differs from
what the sizing gives.

The subcommands are listed below.

============== ================================================================
Command        Function
============== ================================================================
wakes lut      build the tables of the five corners and check them
wakes size     size both paths, write the sizes file and the report
wakes cells    generate the schematics and the layout sizes
wakes agree    compare the tool with the trip and program benches
============== ================================================================

2 Lookup tables
===============

2.1 Grid
--------

One ngspice process per process corner loads the models once and runs
every sweep of that corner at -40, 0, 27 and 125 C. The 0 C point is
added to the three temperatures of WAKES architecture (section 5.1),
because program_current is specified there. Each sweep is a nested DC
sweep of VDS and VGS at one VSB, with every length and finger width of
both devices in parallel on the same nodes, written to one binary raw
file. The corners run side by side, one run folder each. The grid is
given below. Voltages of the pfet are magnitudes.

========= ==================================================== ======
Axis      Points                                               Count
========= ==================================================== ======
VGS       0 to 2.5 V in 50 mV, 2.6 to 5.0 V in 100 mV           76
VDS       0 to 0.3 V in 10 mV, 0.32 to 1.0 V in 20 mV,          116
          1.05 to 2.0 V in 50 mV, 2.1 to 5.0 V in 100 mV
VSB       0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0 V                8
L         0.5, 1, 2 um                                          3
W         1, 2.5, 10 um fingers, stored per um                  3
========= ==================================================== ======

Each corner solves 282,112 operating points with 18 devices on the
nodes. The stored figures are the drain current, gm, gds, gmbs, the
gate capacitance (cgg with both overlaps) and the drain capacitance
(cdd with the drain overlap and junction). The current is that of the
drain terminal, so it holds the substrate, GIDL and junction currents
beside the channel current, which is what an off device leaks. gm, gds
and gmbs are the model's figures at the inner source and drain. In deep
triode at a few mA they exceed the slope of the terminal current by up
to 8 %, because of the source and drain resistance.

The per-um current of a narrow device differs from that of a wide one
by several per cent (2.8 % less for a 2.6 um pfet at a read bias and
5 % more for a 1 um nfet diode, in an own ngspice deck at tt, 27 C),
so a device is looked up at its own finger width, blended linearly in
1/W between the two nearest widths of the grid. With tables of 10 um
alone the predicted trips read up to 13 % low against the sign-off
values of commit b9dde31, and within 1.3 % with the width axis. The blend cannot follow the kit's bin edge at 3 um
(DR-55). The sizes chosen lie at L = 1 um, where it holds within 0.8 %.

The tables are one numpy archive per corner and temperature in
build/lut (for example ss_125C.npz, about 30 MB, single precision).
A single point is interpolated trilinearly in its own code, and arrays
through scipy's RegularGridInterpolator. Both refuse a point outside
the grid, and a length or width that the grid does not hold. `wakes lut`
builds and checks all five corners in 169 s pinned to two cores
(`taskset -c 0,1`, in the CI run of commit a3aa88b) and in 92 s on
eight (on the working tree that became commit f265f93).

2.2 Checks
----------

`wakes lut` checks every archive after it is built and fails on any
miss. Both check points lie between two widths of the grid. The checks
and their largest errors on the tables of commit f265f93 (rows of
wakes.lut.check, which `wakes lut` runs) are listed below.

================================================== ======== ==================
Check                                              Limit    Largest error
================================================== ======== ==================
nfet current against a direct op of a 7.5 um       2 %      -0.70 % (fs, -40 C)
device at VGS 1.83, VDS 0.137, VSB 0.31 V
nfet gm at the same point                          2 %      0.23 % (ff, 125 C)
pfet current against a direct op of a 2.6 um       2 %      0.58 % (sf, -40 C)
device at VSG 1.77, VSD 1.13 V
pfet gm at the same point                          2 %      0.28 % (sf, -40 C)
gm against the slope of the table current,         3 %      1.28 % nfet,
VGS 1.5 to 1.55 V, VDS 1.5 V, 10 um                         1.77 % pfet
ss current below ff at the two points, four        ss < ff  ss 16 % (nfet) and
temperatures                                                25 % (pfet) below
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
adds it. design/otp16_inputs.toml carries both heads of the drawn cell
twice, at the nominal poly sheet: 45.55 ohm from the rc extraction and
58.81 ohm from the 2-D mesh of the head (`make study-heads` on commit
4081ae4, doc/program_path.rst, section 2.3). The tool takes the larger,
scales it to the poly sheet of the resistor corner and with the poly
temperature coefficients of the kit (DR-41, DR-46). The heads then
count as 50.2 ohm (low, 0 C) to 74.3 ohm (high, 125 C). The schematic
has no heads, so program_current is higher on it than the sizing
assumes until otp16 is extracted. The 5 % margin covers the column
wiring, about 2.7 % of the current at the far bit (doc/program_path.rst,
section 2.4).

3.3 Result
----------

With the 5 % margin of the inputs (15.75 mA), the sizing chooses eleven
fingers of 10/0.5 um for MN1 (110 um in every cell) and 74 fingers of
10/0.5 um for the SL PMOS (740 um), 1250 um2 of gate. The next choices
are 12 and 60 fingers (1260 um2) and 13 and 52 fingers (1300 um2). At
ss, 125 C and the target current the SL PMOS and MN1 share 0.52 V. The
predicted currents at every program condition, with the heads, without
them and with MN1 halved, are in the sizing report
(doc/otp16_sizing.rst, section 2).

4 Read path
===========

4.1 Equations
-------------

The trip is solved in two parts, with every device at its own operating
point (wakes/read.py). The threshold stage gives V_M. The replica MPR,
gate at VSS, carries the current of the NMOS diode MND at V_ND. The
restoring inverter gives its threshold V_inv, and the sink MNS carries
its current at V_GS = V_ND and V_DS = V_inv. V_M is the bit-line
voltage at which the input PMOS, gate on BL and drain at V_inv, carries
that current. The cell branch then gives the trip. The load (MP0 in a
normal read, MP1 in a test read) carries I_pu at V_SD = VDD - V_M, the
SL NMOS carries it at V_SL, and MN2 carries it with V_GS = VDD - V_FN,
V_DS = V_M - V_FN and V_SB = V_FN, so

    R_trip = (V_FN - V_SL) / I_pu

VDD is the supply less the drop of the load, replica and sink currents
on the 10 ohm routing, found in a second pass. The read current of an
unblown fuse balances the load against MN2, the drawn fuse at the
corner's sheet and temperature, and the SL NMOS. The VDD current of
that read adds the replica and the sink current, which flow while BL is
low.

4.2 Mismatch
------------

The only mismatch term of the kit for the two devices is a threshold
shift with sigma A / sqrt(W L), A = 8.2 mV um for the nfet and 12 mV um
for the pfet, drawn for every instance. The tool moves the threshold
of each of ten devices (MP0, MP1, MPR, MND, MPI, MNS, MPV, MNV, MN2 and
the SL NMOS) by 1 mV. A device of the stage acts through V_M, and a
device of the cell branch directly. The sensitivities of ln R_trip in
both modes and of ln(ratio) are combined with the kit's sigmas as
independent draws, at every condition. `make check-trip-mismatch` runs
40 seeds of its own (1001 to 1040) with the threshold mismatch alone at
ss, 1.62 V, 125 C and compares the sigmas, within three standard errors
of a sigma from 40 samples (0.71 to 1.40).

4.3 Sizing
----------

MP0, MP1, the replica and the input PMOS share one length, so the
replica follows MP0 over corners, and MP1 is half as wide as MP0. The
replica has a W/L of 2.4. For each length (0.5 and 1 um) and each W/L
of the input PMOS (3.0 to 6.0), the width of MP0 on a grid of 0.1 um is
the least that keeps the highest trip at three sigma at 12 kohm / 1.1.
The trip falls as 1/W of the load, so the width is scaled by that
edge's margin and rounded up, a few times. A choice is kept if, at all
32 conditions (every corner at 1.62 and 1.98 V and -40, 27 and 125 C,
and at its own supply at -40 and 125 C):

- the normal trip times (1 + 3 sigma) is at most 12 kohm / 1.1,
- the normal trip times (1 - 3 sigma) is at least 3 kohm x 1.1,
- the ratio times (1 - 3 sigma) is at least 1.5 x 1.1, and
- the read current is at most 200 uA / 1.1.

The margin of 10 % covers the tool's error against the bench, which
the agreement checks hold to 5 %, and draws beyond three sigma. Among
the kept choices the least worst-case VDD current of a read is taken,
because the regulator trims beside the macro see it, and then the least
gate area. The sense path exists once, so its area does not count.

4.4 Result
----------

The sizing (`wakes size` on commit a3aa88b) chooses L = 1 um for the
loads, replica and input PMOS, with the sizes below. Five of the twelve
choices meet every edge. All six at L = 0.5 um miss the ratio edge at
sf, 1.62 V, -40 C, which they reach to 0.91 to 0.94 of its bound with
the margin, because MP0 and MP1 of L = 0.5 um spread too far.

====== ================== ================ ================
Device Function           Hand size (um)   Tool size (um)
====== ================== ================ ================
MP0    normal-read load   2.6/0.5          4.6/1
MP1    test-read load     1.3/0.5          2.3/1
MPR    replica            1.2/0.5          2.4/1
MPI    input PMOS         2.4/0.5          3.6/1
====== ================== ================ ================

The predicted normal trip spans 4.28 to 10.06 kohm. The upper edge
binds at ss, 1.62 V, 125 C (10.72 kohm at three sigma, 1.7 % inside the
margin) and the ratio at sf, 1.62 V, -40 C (1.703 at minus three sigma,
3.2 % inside). The largest read current is 103.4 uA and the largest VDD
current of a read 145.4 uA (fs and ff, 1.98 V, -40 C), against 139.3
and 184 uA at the hand sizes. The least current goes with the lowest
V_M, 0.131 V at sf, 1.62 V, -40 C, where the sigma is 6.9 % (DR-56).
Every figure at every condition, the bench beside it and the shift of
V_M that moves each edge onto its limit are in the sizing report,
doc/otp16_sizing.rst, generated by `make sizing-report`.

5 Verification
==============

The checks of the tool are listed below, with their results in
`make check` on commit b03ad85, all on the schematic.

======================== ====================================================== ======
Check                    Result                                                 Status
======================== ====================================================== ======
agreement with a second  trip and program benches at every corner, reads at     pass
simulation               1.8 V and 0 C, programs at 27 C. Largest errors:
(make check-agreement)   trip -1.23 % and V_M -1.30 mV (ss), read current
                         +0.76 % (ff), program current below 0.005 %
agreement with the       every schematic value of program_current,              pass
sign-off figures (make   trip_normal, trip_ratio and read_current, and the
check-agreement-signoff) bounding figure of each row in report.json. Largest
                         errors: trip 1.64 % (ratio at ss, 1.98 V, -40 C),
                         read current 1.32 %, program current below 0.005 %
trip hand calculation    tt, 1.8 V, 27 C. Hand V_M -1.78 %, normal trip         pass
(make check-trip-hand)   -7.88 %, test trip -6.52 % (limits 10, 15, 15 %).
                         Tool +0.01, -0.68 and -0.38 % (limit 5 %)
Monte Carlo of the trip  40 own seeds at ss, 1.62 V, 125 C. MC over tool        pass
(make check-trip-        sigma 1.15 (normal trip), 1.14 (test trip), 1.09
mismatch)                (ratio), band 0.71 to 1.40
program hand             tt, 27 C. Series budget +0.38 %, tool below 0.005 %    pass
calculation (make        against the bench. At 0 and 125 C the budget reads
check-program-hand)      within 0.54 % of the sign-off figures
trip_sign_inverted       -200.17 % at tt, 1.8 V, 0 C                            caught
mn2_drop_ignored         +5.81 % at tt, 1.8 V, 0 C                              caught
program_nmos_halved      not judged on the schematic, tool 18.45 mA at ss,      missed
                         125 C with six of eleven MN1 fingers
sizes file               equal to what `wakes size` gives                       pass
rebuilt                  committed cells equal those generated                  pass
======================== ====================================================== ======

Both trip limits are 5 %, a third of the 15 % of the acceptance in WAKES
architecture (section 5.3), because the read sizing keeps only its
10 % margin for the tool's error (DR-51). V_M is held to 5 mV and the
currents to 10 %. The fault program_nmos_halved is not caught on the
schematic, because the schematic lacks the fuse heads that the sizing
holds. With the heads and the column wiring the far bit reads
14.27 mA at ss, 125 C (doc/program_path.rst, section 2.4), so the fault
is expected to be caught once otp16 is extracted. It stands in
signoff/pending.

The Monte Carlo of the trip draws its mismatch in the order of the
devices in the netlist. With eleven MN1 fingers and 74 SL PMOS fingers
the same 40 seeds give other samples than with ten and 59, and the
ratio of its sigma to the tool's moved from 0.98, 1.01 and 0.83 (commit
a3aa88b) to 1.15, 1.14 and 1.09, with the sense path unchanged. That is
the sampling spread of 40 samples, and the band of 0.71 to 1.40 holds
it, but a sigma 15 % above the tool's takes about 1.5 % of the 10 %
margin at the upper edge of the trip window.

The trip bench was also run at the corner crossings of
`make study-crossings` on commit f265f93 (seven crossings, doc/bl_sense.rst,
section 4.3), and the program bench again at the sizes of this version
on the working tree of commit b03ad85. The least program current is
20.47 mA (ss_res_low and ss_cold, 125 C) on the schematic. The heads follow the resistor corner,
so the locked corner ss with res high stays the worst case of the
sizing.

6 Open items
============

The agreement checks refuse figures measured on an extracted netlist,
because the tool holds neither the fuse heads and wiring of the
extracted otp16 in its read path nor the extracted heads in its
program prediction (DR-43, DR-54). The sizing counts the mesh figure of
the heads, 13.3 ohm above the extraction, and leaves the column wiring
to the 5 % program margin until the extracted otp16 is simulated. The own
Monte Carlo runs at one condition only. The refinement of the sizes
over batch ngspice runs is not written.
