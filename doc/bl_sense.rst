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
XMP0             pfet 2.4/0.5      strong load
XMP1             pfet 1.2/0.5      weak load
XMPRA/B, XMNRA/B both 1/0.5        NOR gate, replica gate GR low while a load is on
XMPR             pfet 0.6/0.5      replica of MP0
XMND             nfet 1/2          NMOS diode
XMNDO            nfet 1/0.5        diode node to VSS while both loads are off
XMPI             pfet 1.2/0.5      input PMOS, gate on BL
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

MP0 and MP1 share L = 0.5 um, and MP1 has half the width of MP0, so
the two loads carry currents in the ratio 2 to 1 at every corner and
the test-read trip stays near twice the normal-read trip. Their gates
are pulled fully to VSS, as in the paper, so each load acts as a
current source at the bit-line voltages of the trip. The width of MP0
sets the read current of an unblown cell, which is close to the
saturation current of MP0, and the read current row (at most 200 uA)
bounds it from above.

2.2 Latch input stage
---------------------

The replica (0.6/0.5 um, a quarter of MP0) and the input PMOS
(1.2/0.5 um) set V_M. The replica sits with its drain at the diode
voltage and runs in triode, so it does not copy MP0 exactly, and the
trip rises with temperature. The sizes first given in the architecture
(replica 0.45 um, input PMOS 2.0 um) put the upper end of the nominal
trip near 11 kohm. The present sizes centre the nominal range on the
window in log terms. The diode and the sink are 1/2 um, long enough
that their threshold mismatch stays small beside that of the PMOS
devices. The mismatch spread of section 4.2 leaves room at both edges
of the window, so no device was enlarged for mismatch.

While both loads are off, the NOR output GR is high. The replica is
then off, XMNDO holds the diode node at VSS, and the sink is off, so
the stage output sits at VDD with no current. BL is at VSS in standby
and in programming, so the input PMOS is on but has no path to VSS. No
branch of the sense path therefore draws static current in standby or
in programming, at 1.8 V or at 5.0 V.

2.3 Latch and output buffer
---------------------------

The latch is a transmission gate into a cross-coupled pair whose
feedback inverter is clocked, so the latch input never fights the
feedback while SAENB is low. OUTPUT is driven by two inverters from
LN, the second 4/2 um for the 0.3 pF of the pin timing (DR-25). The bit is
counted at LN, not at OUTPUT, in the pattern bench (DR-27).

Note that in a DC operating point with SAENB high the latch may settle
at its metastable point and show a crossbar current of some tens of
microamperes. A standby bench must therefore set the state of the
latch before it measures (step 7).

3 Trip bench
============

The trip bench (`trip`, a command bench of wakes.bench on otp16) reads
bits 0 and 15 statically, with the control inputs at their read levels
(WERP of the bit, WLEN_RD and one load enable at VDD, BL_PCG, PGM_EN
and SAENB at VSS), so the latch is transparent. It loads the macro
twice in one ngspice process, once with the fuses of bits 0 and 15
replaced by resistors and once with every fuse as drawn. For each bit
and read mode it finds the fuse resistance at which OUTPUT crosses half
the supply by bisection on log R between 100 ohm and 1 Mohm, to 1 %,
with alter and op. The read current is the current of the drawn fuse
of the selected bit in a normal read, and V_M is the BL voltage at the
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

`make check-trip-sweep` (wakes.trip_sweep) checks the bench by other
means at tt, 1.98 V and 27 C. The trip, the ratio and V_M come from a
plain DC sweep of the fuse of bit 0 in steps of 1 % of the bench trip,
read where OUTPUT rises through half the supply. The read current is
compared with MP0 alone at full gate drive with the supply across it,
because MP0 is the only source of the bit-line current of an unblown
cell. The limits are 2 % on the trip, 3 % on the ratio and on V_M, and
5 % on the read current.

4 Results
=========

@RESULTS@
