.. ------------------------------------------------------------------
.. efuse_bit.rst
.. Bit cell of otp16: sizing, layout and results
.. ------------------------------------------------------------------

==================
efuse_bit bit cell
==================

1 Design
========

efuse_bit is the dual-port cell of Design of a 32-Bit eFuse OTP Memory
for PMICs (section II, Fig. 1). The fuse link runs from SL (anode) to
the cell node FN (cathode). The program NMOS MN1 pulls FN to VSS while
WWL is high, and the read NMOS MN2 connects FN to BL while RWL is high.
The link lies over its own floating n-well, so a link that ruptures
while it is blown cannot short to the grounded substrate.

The devices are listed below.

======== ============================== ============================ =========
Device   Kit device                     Size                         Terminals
======== ============================== ============================ =========
XR1      sky130_fd_pr__res_generic_po   W 0.8 um, L 1.65 um          SL, FN
XMN1_n   sky130_fd_pr__nfet_g5v0d10v5   15 fingers of 10/0.5 um      FN, WWL, VSS
XMN2_n   sky130_fd_pr__nfet_g5v0d10v5   2 fingers of 7.5/0.5 um      BL, RWL, FN
======== ============================== ============================ =========

The ports are listed below, in the order of the schematic.

==== ========= ====== ============================================
Port Direction Layer  Function
==== ========= ====== ============================================
SL   inout     met3   fuse anode, column line
WWL  input     met1   program word line, row line
RWL  input     met1   read word line, row line
BL   inout     met3   bit line, column line
VSS  inout     met3   ground, column line and substrate ring
==== ========= ====== ============================================

2 Sizing
========

2.1 Fuse link
-------------

The kit's Magic generator draws res_generic_po no shorter than
1.65 um, which is 241 ohm at the minimum width, above the 200 ohm limit
of an unblown fuse. The link is therefore drawn at the generator's
minimum length and 0.8 um wide, the narrow end of the 0.8 to 1 um range,
so the current density of a program pulse is highest.

The continuous models that the sign-off loads give the link
R = Rsh L / (W - dW) (1 + tc1 dT + tc2 dT^2), where dT is the
temperature less 27 C and dW = 4 polycd - poly_dw. At tt, Rsh is
48.2 ohm/sq and dW is 0.056 um, so the link is
48.2 x 1.65 / 0.744 = 106.9 ohm at 27 C. With tc1 = 8.916e-4 and
tc2 = 8.443e-7 it is 100.9 ohm at -40 C and 117.1 ohm at 125 C. The
lowest value over the corners is 85.6 ohm (ff, -40 C) and the highest
139.2 ohm (ss, 125 C), which leaves 61 ohm to the upper limit.
wakes.fuse evaluates this formula from the kit files at every corner
and compares it with the fuse bench (section 4). The -40 and 125 C
values above are those it prints in `make check` at commit c5d0c81.

2.2 Program NMOS
----------------

In a program access the selected fuse is modelled as 200 ohm with
10 ohm of routing in series, so 15 mA drops 3.15 V of the 5.0 V supply.
The rest is shared by the fuse heads, the column wiring, MN1 and the
SL PMOS. The heads are stated in doc/program_path.rst (section 2.3):
45.55 ohm for both by the rc extraction and 60.44 ohm by the mesh with
the link end, at the nominal figures. The sizing scales every element
of the mesh figure to its own corner and temperature, 47.5 to
80.3 ohm.

MN1 is sized by `wakes size` (doc/program_path.rst, section 2.1) at
fifteen fingers of 10 um, so that the far bit of the column keeps
5.1 % above the program_current limit at ss and fs, 125 C, and its
halved count of eight fingers falls below it. The layout script reads
the finger count from the sizes file, takes 5 to 16 fingers and
refuses any other finger size than 10/0.5 um. drc, lvs and pex were
run clean at 5 to 16 fingers (`signoff run signoff/otp16.toml --only
drc,lvs,pex` on sizes files outside the repository, on copies of
commit bde4f56), and the sign-off of `.ci/run` runs them at fifteen.

2.3 Read NMOS
-------------

MN2 carries the load current of a read while its source sits at FN.
At ss, 1.62 V and 125 C, with FN at 0.3 V and 50 uA through it, the
two 7.5 um fingers measure 768 ohm, a quarter of the 3 kohm lower edge
of the trip window (384.7 ohm at tt). A 2 um device would put several
kohm in series with the fuse and move the trip by more than the window
allows. The trip calculation evaluates MN2 at its own operating point,
never as a fixed resistor.

The transistor figures above are from `make study-devices`
(studies/devices.sp on the extracted cell, run at commit c5d0c81),
which gives the following at each corner's supply and temperature.

====== ============== =========== ===========
Corner Temperature    MN1, 15 mA  MN2, 50 uA
====== ============== =========== ===========
tt     27 C           0.497 V     384.7 ohm
ss     125 C          0.702 V     768.2 ohm
ff     -40 C          0.389 V     217.6 ohm
sf     -40 C          0.390 V     346.1 ohm
fs     -40 C          0.413 V     281.1 ohm
====== ============== =========== ===========

3 Layout
========

The cell is drawn by layout/efuse_bit.tcl into build/layout with the
kit's Magic generators for the transistors and painted layers for the
link. It abuts its neighbours at a pitch of 29.54 by 12.5 um at
fifteen MN1 fingers (`make layout` on commit 8c75c66). The substrate
implant of its ring reaches 0.185 um further on every side, so its
bounding box is 29.91 by 12.87 um. At eleven fingers the boundary in
the lvs figure of `signoff run` was 341.9 um2. The layout step prints
the cell size. MN2 and MN1 sit inside one HV P+
substrate ring tied to VSS, and the link sits to the right in its well.

The row lines WWL and RWL run in met1 from the left edge, where the
word-line drivers will abut, to the gate contacts of MN1 (top) and MN2
(bottom). The column lines SL, BL and VSS run the full cell height in
met3, so stacked cells join them. SL is 3.3 um wide, and VSS 5.42 um at
10 to 13 MN1 fingers and 7.00 um at 14 to 16.

SL and VSS carry the program current along the column. Each is
covered by met4 of its own width over the full cell height, which
joins the cells above and below by abutment as the met3 does. The kit
gives met4 the sheet resistance of met3, and the pair halves the
resistance of each rail at no cost in area. A via3 array joins the two
layers over the length of each column. The array stops 0.05 um inside
the column and Magic places its cuts another 0.06 um inside, so no cut
comes closer than 0.11 um to the top or bottom edge, and the via3
spacing holds against the next cell. The pins stay on met3. The script
counts the via3 of each column as written to the GDS and stops if the
cuts of either column carry less than 25 mA at 0.48 mA a cut, the via3
figure of the sky130_fd_sc_hd LEF. That current covers the 22 mA of
section 4 of otp16 program path with room for a larger MN1 and SL
PMOS, and it is taken whole, although met3 carries part of it. The met4
widths and the via3 counts are printed into build/layout/efuse_bit.log.

The VSS column spans the left part of MN1, and its width follows the
finger count, while SL is 3.30 um wide with 248 via3 at every count.
The VSS column is listed below for each finger count that the layout
script takes, as printed by `make layout` on commit bde4f56 at the 11
fingers of the sizing and by the same script in copies of that commit
whose sizes file held the other counts. The cell is 26.38 um wide at 11
fingers, 29.54 um at 15 and 30.33 um at 16.

=========== ============ =========
MN1 fingers VSS met4     VSS via3
=========== ============ =========
5           3.20 um      217
6 to 9      3.84 um      279
10 to 13    5.42 um      403
14 to 16    7.00 um      527
=========== ============ =========

The program current enters MN1 along its drain strips and leaves along
its source strips, so each strip is widened to 0.58 um of metal1 with
two columns of vias. Four met2 bands cross the fingers, FN and VSS in
turn from the bottom, and each strip is tied to the bands of its own
net. No strip then carries its current further than one band on
metal1. VSS rises into the VSS column over the left part of MN1, and
FN into a met3 plate over the right part, so each set of bands carries
only about half the current sideways. Right of MN1, FN continues as a
met2 bar of the full cell height under the plate to the cathode head.
The outer strips of MN2 join the upper FN band, and its middle strip
reaches BL through a met2 pad. The substrate ring joins the upper VSS
band along the top side. That band stops 0.08 um below the top edge,
so that it keeps the 0.28 um spacing of wide met2 to the lower FN band
of the cell above.

Each fuse head is 3.48 by 4.4 um of poly, much wider than the link,
and its contact rows start 0.48 um from the resistor body, the least
spacing that poly.9 allows. Most of the head resistance is the poly
between the link and the first rows, where the current spreads from
the 0.8 um link. Each head holds 108 poly contacts, 88 li-to-met1
contacts and 96 vias, and the anode another 54 via2 to SL (counted by
`make study-density` on commit 4081ae4). Section 4 of
doc/program_path.rst compares every wire and cut group of the cell
with the current-density figures.

The n-well under the link encloses it by 2.8 um on the narrowest side.
Magic's full rules require a metal-connected N+ tap in every n-well
(nwell.4), so the well holds one 0.8 um N+ tap, 2.85 um from the link,
tied to a li and met1 island that reaches no other net. Its extracted
netlist keeps the well as a net of its own.

With the met4 columns, `signoff run signoff/otp16.toml --only
drc,lvs,pex` passes drc, lvs (14 devices and 5 ports, in the order of
the configuration) and pex for the cell of commit bde4f56, with
79.91 fF of wiring against 78.07 fF for the cell without met4 (commit
07f6175). In copies of commit bde4f56 it passes the same checks at
every other count from 5 to 16 fingers, 95.70 fF of wiring at 15
fingers and 99.22 fF at 16. Three cells stacked at the 12.5 um pitch
show no error under Magic's full rules at each of these counts, and
tests/test_efuse_bit_layout.py repeats that check at 5, 11 and 16
fingers. No other cell has been drawn against the columns, so the join
of the SL and VSS columns onto sl_driver has not been checked.

4 Verification
==============

The results below are from `make check` on commit b03ad85.

=================== ====================================================== ========
Check               Result                                                 Status
=================== ====================================================== ========
drc                 no violation in the KLayout deck or Magic's full rules pass
lvs                 14 devices and 5 ports match, in the order of the      pass
                    configuration
pex                 78.1 fF of wiring                                      pass
fuse_unblown        85.6 to 139.2 ohm over 5 corners at -40 and 125 C      pass
fuse-well check     one fuse, least margin 2.80 um                         pass
nwell_removed fault fuse-well check fails with the well removed            caught
hand calculation    largest difference 0.00 % against the formula of 2.1   pass
=================== ====================================================== ========

The fuse bench forces 1 mA from SL through the link and MN1, and reads
FN on BL through MN2, which carries no current, so the figure is the
link alone. The cell is extracted with capacitance only, because the
row figure is the kit model of the drawn link.

The corner crossings of the fuse bench were run once outside CI with
`make study-crossings` (studies/crossings.toml, commit c5d0c81), pairing
each process corner with the opposite resistor corner or supply. They
are listed below, and every value lies inside the range of the locked
corners. The same figures came from the redrawn cell
(`signoff sim studies/crossings.toml fuse` at each crossing on the
working tree of commit b03ad85), because the link is unchanged.

============= ======= ======= ========= ============ ============
Crossing      Process VDD     res, cap  -40 C        125 C
============= ======= ======= ========= ============ ============
ss_res_low    ss      1.62 V  low       90.8 ohm     105.4 ohm
ff_res_high   ff      1.62 V  high      113.1 ohm    131.2 ohm
sf_res_high   sf      1.98 V  high      116.4 ohm    135.1 ohm
fs_res_low    fs      1.62 V  low       88.1 ohm     102.3 ohm
tt_res_low    tt      1.62 V  low       88.1 ohm     102.3 ohm
tt_res_high   tt      1.98 V  high      116.4 ohm    135.1 ohm
============= ======= ======= ========= ============ ============

Not yet run on this cell: the program, trip and read-current rows,
which need the word-line and sense cells and the otp16 layout, and an
rc extraction of otp16. `make study-heads` extracts the cell alone with
wire resistance for its heads.
