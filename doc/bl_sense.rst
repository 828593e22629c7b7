.. ------------------------------------------------------------------
.. bl_sense.rst
.. Bit-line sense path of otp16: circuit, sizes and results
.. ------------------------------------------------------------------

=====================
bl_sense sense path
=====================

1 Design
========

bl_sense sits at the end of the otp16 column, where the 16 cells share
BL. It follows Fig. 6 of Design of a 32-Bit eFuse OTP Memory for PMICs.
MN0 holds BL at VSS while BL_PCG is high. In a read, BL_PCG falls and
one of two PMOS loads pulls BL up against the selected cell, MP0
(strong) in a normal read and MP1 (weak) in a test read. An unblown
fuse keeps BL near VSS, and a blown fuse lets it rise towards VDD.

A plain inverter on BL would switch near the NMOS threshold, while the
load current moves about four times over process, supply and
temperature, so the trip would spread beyond the 3 to 12 kohm window.
BL therefore drives a threshold stage whose switching point follows
the overdrive of the load. A small replica of MP0 feeds an NMOS diode,
and the input PMOS, with its gate on BL, works against an NMOS sink
that mirrors the diode. The stage switches where the input PMOS
carries the mirrored replica current, which puts its switching
voltage V_M at roughly a fixed fraction of VDD less the PMOS
threshold. The trip resistance is then about V_M over the load current
at V_M, so it follows the overdrive only weakly. The replica is gated
with either load, so the test-read trip is the normal-read trip times
the load ratio.

The stage output is restored by an inverter and passed to a
negative-level D latch, transparent while SAENB is low. The output
buffer is driven from the latch node outside the loop, so a load on
OUTPUT of up to 0.3 pF cannot flip the stored bit. A blown fuse reads
as 1.

The ports are listed below, in the order of the schematic.

====== ========= ===================================================
Port   Direction Function
====== ========= ===================================================
BL     inout     bit line of the column
BL_PCG input     bit line held at VSS while high
LOAD_N input     strong load MP0 on while high (normal read)
LOAD_T input     weak load MP1 on while high (test read)
SAENB  input     latch transparent while low, holding while high
OUTPUT output    read data, 1 for a blown fuse
VDD    supply    1.8 V read, 5.0 V program
VSS    ground
====== ========= ===================================================

The devices are listed below. Every device is a 5 V device of the kit
(nfet_g5v0d10v5 or pfet_g5v0d10v5), and no subcircuit carries m=.

================ ==== ============ ========================================================
Device           Type W/L (um)     Function
================ ==== ============ ========================================================
XMN0             nfet 2/0.5        BL to VSS while BL_PCG is high
XMPGN, XMNGN     both 1/0.5        inverter, gate of MP0 at VSS while LOAD_N is high
XMPGT, XMNGT     both 1/0.5        inverter, gate of MP1 at VSS while LOAD_T is high
XMP0             pfet 4.6/1        strong load
XMP1             pfet 2.3/1        weak load
XMPRA/B, XMNRA/B both 1/0.5        NOR gate, replica gate GR low while a load is on
XMPR             pfet 2.4/1        replica of MP0
XMND             nfet 1/2          NMOS diode
XMNDO            nfet 1/0.5        diode node to VSS while both loads are off
XMPI             pfet 3.6/1        input PMOS, gate on BL
XMNS             nfet 1/2          sink, mirrors the diode
XMPV, XMNV       both 1/0.5        restoring inverter, stage output SO to latch input D
XMPE, XMNE       both 1/0.5        SAE, the inverse of SAENB
XMNT, XMPT       both 1/0.5        transmission gate, D to latch node LN
XMPL, XMNL       both 1/0.5        latch inverter, LN to LNB
XMPF1/2, XMNF1/2 both 1/0.5        clocked feedback inverter, LNB to LN while SAENB is high
XMPB1, XMNB1     both 1/0.5        first buffer stage, from LN
XMPB2, XMNB2     both 4/0.5, 2/0.5 output stage, drives OUTPUT
================ ==== ============ ========================================================

2 Sizing
========

2.1 Loads
---------

MP0, MP1 and the replica share one length, and MP1 has half the width
of MP0, so the two loads carry currents in the ratio 2 to 1 at every
corner and the test-read trip stays near twice the normal-read trip.
Their gates are pulled fully to VSS, as in the paper, so each load acts
as a current source at the bit-line voltages of the trip. The width of
MP0 sets the read current of an unblown cell, which is close to the
saturation current of MP0, and the read current row (at most 200 uA)
bounds it from above.

The sizes of MP0, MP1, the replica and the input PMOS are chosen by
`wakes size` (doc/sizing.rst, section 4). It keeps every trip at three
sigma of the kit's threshold mismatch inside the window with a 10 %
margin, and the ratio at minus three sigma above 1.5 with the same
margin, and takes the least VDD current of a read. Its choice is a
length of 1 um, MP0 4.6/1, MP1 2.3/1, replica 2.4/1 and input PMOS
3.6/1 um. At L = 0.5 um MP0 and MP1 spread too far for the ratio at
sf, 1.62 V, -40 C.

2.2 Latch input stage
---------------------

The replica and the input PMOS set V_M. The replica sits with its
drain at the diode voltage and runs in triode, so it does not copy MP0
exactly, and the trip rises with temperature. The diode and the sink
are 1/2 um, long enough that their threshold mismatch stays small
beside that of the PMOS devices.

Before the tool sized them, the hand sizes were MP0 2.6/0.5, MP1
1.3/0.5, replica 1.2/0.5 and input PMOS 2.4/0.5 um, with a nominal trip
of 4.43 to 9.26 kohm and a read current of up to 139.3 uA (`make check`
on commit 4e660fd). The tool's sizes place V_M lower. A weaker input
PMOS against the sink lets the trip be reached with less load current,
so the largest read current falls to 102.1 uA and the largest VDD
current of a read, predicted by the tool, from 184 to 145 uA. The
price is a smaller bit-line level at the trip, 0.132 V at sf, 1.62 V,
-40 C, where one millivolt moves the trip by 0.8 % (DR-56), and a
larger input capacitance on BL.

The fixed seeds 1 to N of the sign-off draw the input PMOS at 1.5 to
1.9 times its own sigma (DR-32), so the sign-off samples and
`make study-mismatch` overstate the spread. The sizing therefore takes
the spread from the sensitivity of each device times the kit's
coefficient, at every condition, and `make check-trip-mismatch`
compares that with 40 seeds of its own (doc/sizing.rst, section 4.2).

While both loads are off, the NOR output GR is high. The replica is
then off, XMNDO holds the diode node at VSS, and the sink is off, so
the stage output sits at VDD with no current. BL is at VSS in standby
and in programming, so the input PMOS is on but has no path to VSS. No
branch of the sense path therefore draws static current in standby or
in programming, and only leakage flows at 1.98 V and at 5.0 V
(section 4.4).

2.3 Latch and output buffer
---------------------------

The latch is a transmission gate into a cross-coupled pair whose
feedback inverter is clocked, so the latch input never fights the
feedback while SAENB is low. OUTPUT is driven by two inverters from
LN, the second 4/2 um for the 0.3 pF of the pin timing (DR-25). The
pattern bench, once it exists, will count changes at LN as well as at
OUTPUT (DR-27).

Note that in a DC operating point with SAENB high the latch can settle
at its metastable point, where both latch inverters draw crossbar
current. A standby bench must therefore set the state of the latch
before it measures, as `make study-sense-standby` does (section 4.4).

3 Trip bench
============

The trip bench (`trip`, a command bench of wakes.bench on otp16) reads
bits 0 and 15 statically, with the control inputs at their read levels
(WERP of the bit, WLEN_RD and one load enable at VDD, BL_PCG, PGM_EN
and SAENB at VSS), so the latch is transparent. VDD is fed through
the 10 ohm routing of the specification, as in the program bench, and
every operating point starts from VDD at the supply voltage, because at
some mismatch samples the first one from 0 V otherwise fails its
dynamic gmin stepping. It loads one copy of the macro in one ngspice
process, with the fuses of bits 0 and 15 replaced by resistors. For
each bit and read mode it finds the fuse resistance at which OUTPUT
crosses half the supply by bisection on log R to 1 %, with alter and op.
The first search (bit 0, normal read) spans 100 ohm to 1 Mohm. The test
read of bit 0 starts from 1.5 to 2.7 times its normal trip, about the
load ratio of 2, and each search of bit 15 starts within 3 % of bit 0 in
the same mode. A start that does not hold the crossing is widened by 4
on both sides until it does, up to the whole range, and an OUTPUT that
changes more than once along the resistances read fails the search. The
read current is the current of the fuse of the next bit inward (bit 1
for bit 0, bit 14 for bit 15), which stays the kit device as drawn, in
a normal read of that bit, and V_M is the BL voltage at the
two ends of the final bracket. A search without a crossing, an OUTPUT
that is high below the trip, a read current of the wrong sign, any
ngspice error and any line of ngspice output that the bench does not
recognise make the bench exit non-zero.

The figures are listed below. Each is printed for bit 0 and bit 15
under the same name, and the sign-off judges both.

================== ===== ==================================================
Figure             Unit  Definition
================== ===== ==================================================
r_trip_normal_kohm kohm  trip resistance of the selected fuse, normal read
r_trip_test_kohm   kohm  trip resistance of the selected fuse, test read
trip_ratio               test-read trip over normal-read trip
i_read_ua          uA    current of the selected unblown fuse, normal read
v_m_v              V     BL voltage at the normal-read trip
================== ===== ==================================================

The read bits stand in for bits 0 and 15. With every fuse as drawn,
at tt, 1.8 V and 27 C on the schematic, bits 0, 1, 14 and 15 read
58.427 uA each, and tests/test_bench.py holds each read bit to its trip
bit within 0.1 % on the schematic and on the rc case of tests/cases.
The bench of commit dbe0a18, which took the read current from a second
copy of the macro, read 58.346 uA there, 0.14 % less, because both
copies drew their current through the same 10 ohm routing. At a
mismatch sample the read bit has its own draw, and in the dbe0a18 bench
the second copy had its own draw of every device, so the read currents
of a sample are two draws of the same spread and differ by up to 4.7 %.
Every trip of the 110 runs of `signoff sim signoff/otp16.toml trip
--schematic` on commit 8b17459 lies within 0.9 % of the same run on
commit dbe0a18, inside one bisection step of 1 %, and every read
current of a run without mismatch within 0.07 to 0.21 % of it.

`make check-trip-sweep` (wakes.trip_sweep) checks the figures that the
sign-off recorded at tt, 1.98 V and 27 C by other means. It reads the
trip, ratio and read-current rows of build/signoff/otp16/spec/values.csv
and, because no row holds V_M, the v_m_v lines of the log of the same
trip run. The trip, the ratio and V_M of the second simulation come
from a plain DC sweep of the fuse of bit 0 in steps of 1 % of the
recorded trip (of the recorded trip times the drawn load ratio for the
test read), read where OUTPUT rises through half the supply. The read
current is compared with MP0 alone at full gate drive with the supply
across it, because MP0 is the only source of the bit-line current of an
unblown cell. Both decks feed VDD through the 10 ohm routing. The limits
are 2 % on the trip, 3 % on the ratio and on V_M, and 5 % on the read
current, and values measured on anything but the schematic are
refused.

4 Results
=========

4.1 Corners
-----------

The results below are from `signoff run signoff/otp16.toml` in
`make check` on a clean clone of commit a3aa88b, on the otp16
schematic with the sizes of the tool, with VDD fed through the 10 ohm
routing. Bits 0 and 15 gave the same figures at every point, because
the schematic has no wire resistance. Every value meets its row (trip
3 to 12 kohm, ratio at least 1.5, read current at most 200 uA).

====== ===== ===== ======= ======= ====== ====== ======
Corner VDD   Temp  Normal  Test    Ratio  I_read V_M
       (V)   (C)   (kohm)  (kohm)         (uA)   (V)
====== ===== ===== ======= ======= ====== ====== ======
tt     1.62  -40   6.13    12.13   1.98   33.0   0.214
tt     1.62  27    7.67    15.61   2.04   37.6   0.305
tt     1.62  125   9.52    19.90   2.09   43.7   0.443
tt     1.98  -40   4.55    9.35    2.05   85.0   0.407
tt     1.98  27    5.86    12.13   2.07   82.6   0.508
tt     1.98  125   7.67    16.18   2.11   82.2   0.660
ss     1.62  -40   6.58    13.04   1.98   27.2   0.189
ss     1.62  27    8.24    16.62   2.02   32.1   0.281
ss     1.62  125   10.05   21.19   2.11   38.5   0.416
ss     1.98  -40   4.80    9.87    2.05   75.6   0.383
ss     1.98  27    6.18    12.92   2.09   74.3   0.484
ss     1.98  125   8.02    17.08   2.13   75.0   0.635
ff     1.62  -40   5.75    11.29   1.96   39.5   0.239
ff     1.62  27    7.27    14.52   2.00   43.6   0.333
ff     1.62  125   9.10    18.68   2.05   49.2   0.472
ff     1.98  -40   4.35    8.86    2.04   95.0   0.432
ff     1.98  27    5.60    11.50   2.05   91.4   0.534
ff     1.98  125   7.40    15.47   2.09   89.9   0.689
sf     1.62  -40   5.45    10.60   1.95   23.0   0.132
sf     1.62  27    7.14    14.27   2.00   28.4   0.212
sf     1.62  125   9.35    19.20   2.05   35.3   0.345
sf     1.98  -40   4.31    8.78    2.04   69.4   0.313
sf     1.98  27    5.70    11.70   2.05   69.3   0.411
sf     1.98  125   7.67    15.89   2.07   71.1   0.564
fs     1.62  -40   6.41    13.04   2.04   44.7   0.313
fs     1.62  27    7.67    16.04   2.09   48.0   0.411
fs     1.62  125   9.02    19.54   2.17   52.7   0.551
fs     1.98  -40   4.68    9.69    2.07   102.1  0.512
fs     1.98  27    5.86    12.35   2.11   97.0   0.614
fs     1.98  125   7.47    16.18   2.17   94.0   0.768
====== ===== ===== ======= ======= ====== ====== ======

The normal-read trip spans 4.31 kohm (sf, 1.98 V, -40 C) to
10.05 kohm (ss, 1.62 V, 125 C), a ratio of 2.33 between the ends
against the 4 that the window allows. The trip rises by 41 to 78 % from
-40 to 125 C, as the replica moves deeper into triode, and falls by 17
to 27 % from 1.62 to 1.98 V. The read current is highest at fs,
1.98 V and -40 C. The tool predicts every trip within 1.6 % and every
read current within 1.3 % of these figures (doc/otp16_sizing.rst,
section 3).

4.2 Mismatch
------------

The sign-off runs eight fixed-seed samples at -40 and 125 C at the
supply of each corner. In `make check` on commit a3aa88b, with the
sizes of the tool, every sample meets both rows, with normal-read
trips of 4.20 kohm (ff, -40 C) to 10.51 kohm (ss, 125 C) and a ratio of
at least 1.83 (sf, -40 C). With the hand sizes (commit 4ec74c6) they
were 4.24 to 9.87 kohm and at least 1.73. Every sample trip lies
within the tool's nominal trip at plus and minus three sigma, and every
sample ratio above the tool's ratio at minus three sigma
(doc/otp16_sizing.rst, section 4).

`make study-mismatch` draws 40 samples at the same points. Its results
on commit 4e660fd, at the hand sizes, are listed below. It was not run
again at the sizes of the tool. Low, high and sigma are as the
sign-off prints them, the mean is that of the 40 samples, and the last
column is the lowest test-read ratio.

====== ===== ===== ====== ====== ====== ====== ====== ====== ====== ======
Corner VDD   Temp  Low    High   Mean   Sigma  Sigma  -3 sig +3 sig Ratio
       (V)   (C)   (kohm) (kohm) (kohm) (kohm) (%)    (kohm) (kohm) low
====== ===== ===== ====== ====== ====== ====== ====== ====== ====== ======
tt     1.8   -40   4.68   5.91   5.31   0.273  5.1    4.50   6.13   1.79
tt     1.8   125   7.14   8.32   7.75   0.246  3.2    7.01   8.48   1.91
ss     1.62  -40   5.65   8.02   6.84   0.524  7.7    5.27   8.41   1.70
ss     1.62  125   8.32   10.23  9.30   0.384  4.1    8.15   10.45  1.91
ff     1.98  -40   4.01   4.80   4.43   0.174  3.9    3.90   4.95   1.83
ff     1.98  125   6.24   7.14   6.71   0.185  2.8    6.15   7.26   1.91
sf     1.62  -40   4.89   7.53   6.21   0.607  9.8    4.39   8.03   1.64
sf     1.62  125   8.09   10.23  9.18   0.455  5.0    7.82   10.55  1.81
fs     1.98  -40   4.09   4.76   4.44   0.135  3.0    4.04   4.85   1.91
fs     1.98  125   5.96   6.64   6.31   0.130  2.1    5.92   6.70   2.02
====== ===== ===== ====== ====== ====== ====== ====== ====== ====== ======

These samples carry the seed bias of section 2.2, so the sigma is an
upper figure. Three sigma about the mean stays inside the window at
every point,
from 3.90 kohm (ff, -40 C) to 10.55 kohm (sf, 125 C), which leaves
30 % at the lower edge and 13 % at the upper. The spread is widest at
sf, 1.62 V, -40 C (9.8 %), where V_M is lowest. The lowest ratio of
all 400 samples is 1.64 (sf, -40 C).

4.3 Corner crossings
--------------------

The trip bench was also run once outside CI at the corner crossings of
`make study-crossings` (studies/crossings.toml, commit f265f93, with
the sizes of the tool). Each crossing pairs a process corner with the
opposite resistor corner, supply or temperature, and the trip rows then
sweep both supplies and three temperatures there, with the eight
samples at the crossing's own supply. The results are listed below. The
ratio column is the lowest of the nominal and the mismatch ratios.

=========== ======= ===== ===== ============ ============ ====== ========
Crossing    Process VDD   res   Normal       Mismatch     Ratio  I_read
                    (V)         (kohm)       (kohm)       low    (uA)
=========== ======= ===== ===== ============ ============ ====== ========
ss_res_low  ss      1.62  low   4.80 - 10.05 6.13 - 10.51 1.86   75.6
ff_res_high ff      1.62  high  4.35 - 9.10  5.45 - 9.43  1.88   95.0
sf_res_high sf      1.98  high  4.31 - 9.35  4.12 - 7.88  1.95   71.1
fs_res_low  fs      1.62  low   4.68 - 9.02  6.13 - 9.26  1.93   102.1
tt_res_low  tt      1.62  low   4.55 - 9.52  5.75 - 9.87  1.86   85.0
tt_res_high tt      1.98  high  4.55 - 9.52  4.39 - 7.88  1.98   85.0
ss_cold     ss      1.98  high  4.80 - 10.05 4.63 - 8.24  1.98   75.6
=========== ======= ===== ===== ============ ============ ====== ========

Every row is met at every crossing. One figure lies outside the range
of the locked corners. At sf_res_high the samples run at 1.98 V, where
the locked sf corner does not draw them, and reach 4.12 kohm against
4.20 kohm at the locked corners, still 37 % above the 3 kohm edge. The
resistor corner moves only the read current, through the drawn fuse, by
less than 0.1 uA, and the highest value (102.1 uA at fs_res_low) is
half the 200 uA limit. The late-PE access case gives at most 0.223 mA.
No crossing row was therefore added.

4.4 Standby and program levels
------------------------------

`make study-sense-standby` (studies/sense_standby.sp, commit 4e660fd)
holds bl_sense at the levels of standby and of a program access
(BL_PCG and SAENB high, both loads off) at 125 C, with the latch
holding 0 and 1. Its supply current is at most 10.3 nA at 1.98 V and
26.1 nA at 5.0 V, both at sf, so no branch conducts beyond leakage.
The standby row of otp16 is left until the standby bench exists.

5 Not yet run
=============

The bl_sense layout, the otp16 layout and every row after extraction
wait for the layouts of the sense path and of otp16. The access time,
the sense intervals t_sense and t_sense_test, the read at 1.1 times the
trip and both OUTPUT loads wait for the full access bench.
`make study-mismatch` was not run again at the sizes of the tool.
