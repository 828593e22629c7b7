.. ------------------------------------------------------------------
.. otp16.rst
.. Description of the otp16 macro and its pin timing
.. ------------------------------------------------------------------

======================
otp16 eFuse trim macro
======================

1 Design
========

otp16 is a 16-word by 1-bit eFuse one-time-programmable memory for the
trims of a power-management chip. It follows the dual-port cell, the VSS
bit-line precharge held in standby and the variable pull-up load of
Design of a 32-Bit eFuse OTP Memory for PMICs (section II). Every
transistor is an nfet_g5v0d10v5 or a pfet_g5v0d10v5, and each fuse link
is a sky130_fd_pr__res_generic_po body over its own floating n-well. The
macro has one supply, VDD, at 1.8 V plus or minus 10 % for reading and
5.0 V for programming.

The control logic (rtl/otp_ctrl.v) sits outside the signed-off macro and
drives its enables. The macro pins are listed below.

=========== ========= ==================================================
Pin         Direction Function
=========== ========= ==================================================
VDD         supply    1.8 V read, 5.0 V program
VSS         ground
WERP[15:0]  input     decoded word select, one-hot, active high
PGM_EN      input     program enable, active high
WLEN_RD     input     read word-line enable, active high
LOAD_N      input     normal-read load enable, active high
LOAD_T      input     test-read load enable, active high
BL_PCG      input     bit-line precharge to VSS, active high
SAENB       input     latch enable, transparent while low
OUTPUT      output    read data, held while SAENB is high
=========== ========= ==================================================

Every input of the macro, and ACCESS, PE, T1 and T2 of the control,
swings from VSS to VDD, so WERP and the enables are at 5.0 V in a program
access. A program access with WERP at read-supply levels is not allowed.
With WERP at 1.8 V the selected WWL stays below 0.1 V, but the program
word line of wl_driver switches at a WERP of 1.99 to 2.33 V over the
corners at 0 and 125 C. At sf, 0 C a WERP of 1.98 V therefore lifts WWL
to 1.38 V and drives 11.2 mA through a fuse as drawn, which can program
it part way (`make study-werp-level` on commit 40804e1, SL held at VDD).

2 Pin timing
============

An access starts when ACCESS rises. The control logic keeps every
output at its standby value for the mode window t_mode and samples PE,
T1, T2 at its end, so a mode pin that settles shortly after ACCESS still
selects the mode the user meant. The sampled mode holds until ACCESS
falls. A read then starts with BL_PCG falling and WLEN_RD rising
together, the loads follow once the selected RWL is high, and SAENB falls
t_sense later. A read ends with SAENB rising, WLEN_RD and the loads
falling t_hold later, and BL_PCG rising last.

The control has no clock, so t_mode, t_sense and t_hold come from delay
elements in 5 V logic whose delay spreads by about 2.4 times over the
read corners and shrinks by 3 to 6 times at 5.0 V (figures of the
stand-in decks of the pin-timing review, DR-20 in doc/design_review.rst,
not of a project command). Every interval is therefore given as a
minimum and a maximum. The sense interval of a test read is longer than
that of a normal read, because the weak load settles a fuse near the
test trip more slowly.

Every control output is driven from a register that is set at the end
of the mode window and cleared by the end sequence, never from a gate
that combines the window with the mode. The mode register returns to
standby between accesses, and no output depends on the power-up state of
a register. Every timer but t_hold resets as soon as ACCESS falls.

WERP reaches the word-line drivers directly, so it must be stable while
any word line or SL can be high. Because every output is at standby
during the mode window, WERP follows the same rule as PE and may settle
up to t_mode minus t_mode_setup after ACCESS rises. It is held until the
word lines, SL and the loads are low again after ACCESS falls.

The pin timing is listed below. Times are referred to the 50 % points
of the pins, include the input buffering of the control, and hold at
read supply unless a 5.0 V value is given. Values in brackets are
targets of the delay elements, which are not characterised yet.

================= ============================================ ========================================== ==============
Symbol            Requirement                                  Minimum                                    Maximum
================= ============================================ ========================================== ==============
t_mode            ACCESS rising to the mode sample, read       10 ns                                      (24 ns)
t_mode_setup      PE, T1, T2, WERP stable before the sample    2 ns
t_mode_hold       PE, T1, T2, WERP stable after the sample     (1 ns)
t_pgm_setup       PE, WERP stable before ACCESS rises, 5.0 V   2 ns
t_load            WLEN_RD rising to the load enable            (bench)                                    (bench)
t_sense           load enable to SAENB falling, normal read    (bench)                                    (bench)
t_sense_test      load enable to SAENB falling, test read      (bench)                                    (bench)
t_capture         SAENB low until the latch holds the bit      (bench)
t_hold            SAENB rising to WLEN_RD and loads falling    (bench)                                    (bench)
t_werp_hold       WERP stable after ACCESS falls               t_hold + 5 ns
t_access_high     ACCESS high, program access                  t_mode + 2 ns
t_read_high       ACCESS high, normal read                     t_mode + t_load + t_sense + t_capture
t_read_high_test  ACCESS high, test read                       t_mode + t_load + t_sense_test + t_capture
t_access_low      ACCESS low between accesses                  (recovery)
C_OUTPUT          load on OUTPUT                               20 fF                                      0.3 pF
================= ============================================ ========================================== ==============

At read supply PE, T1, T2 and WERP may therefore lag ACCESS by up to
8 ns. A program access sets them up before ACCESS rises, because the
same delay element gives a window of only 3 to 4 ns at 5.0 V (DR-20). The
intervals marked (bench) are set by the rise of the selected RWL
(t_load) and by the settling of the sense path and the latch at 1.1
times the trip in each read mode, and are stated once the access bench
has measured them. t_werp_hold covers t_hold plus the control and word-line
driver delays at ss, 1.62 V and -40 C, the slowest condition for the
logic. t_access_low is the longest recovery of any timer after ACCESS falls.
The control ignores an ACCESS pulse that falls before the mode sample. The datasheet also states ACCESS to OUTPUT, which is t_mode plus
the control delay to RWL plus the access time.

A read holds ACCESS high until SAENB has fallen and the latch has
captured the bit, which is t_read_high, or t_read_high_test in a test
read, with t_mode, t_load and the sense interval at their maxima. The
control lowers SAENB only t_mode + t_load + t_sense after ACCESS rises
(35 ns with the parameters of section 4, and 55 ns in a test read), and
a fall of ACCESS before then cancels that timer and keeps SAENB high. A
shorter read fails, and OUTPUT keeps the value of the previous read with
no sign of the failure. If ACCESS falls less than t_capture after SAENB
falls, OUTPUT may hold either value.

OUTPUT is driven by a buffer outside the latch loop, so the loop carries
only its own small nodes, and the buffer is sized to move 0.3 pF within
the access time while its peak current stays a small share of the 1 mA
limit. The load range stands for a wire with up to 16 register inputs
of the trim block and is to be confirmed with the client. The access and
pattern benches run at both ends of the range and at the pin-timing
limits, and the pattern bench counts OUTPUT changes at the latch node as
well as at the pin, because 0.3 pF filters a short glitch.

3 Illegal inputs
================

T1 and T2 both high in a read, T1 and T2 both low with PE high, or more
than one WERP bit high, are illegal. For the two illegal combinations of
the mode pins the control keeps every output at standby, so OUTPUT holds
its last value. The control has no WERP input (section 2), so more than
one WERP bit high selects every such row. A program access then drives
every selected fuse at once from the SL driver and can program each of
them, and a read senses the selected fuses in parallel on BL. The behavioural Verilog model of the
hand-over, which is not built yet, is to drive OUTPUT to X for every
illegal input.

A program access at read supply (ACCESS with PE low while VDD is 1.8 V) is
forbidden, and a bench records the current it draws.

4 Control logic
===============

rtl/otp_ctrl.v holds the control of section 2 as behavioural Verilog
with its delays as parameters. The benches run the same source in
ngspice through d_cosim, compiled by Verilator (`make rtl` writes
build/rtl/otp_ctrl.so). Its inputs enter through adc_bridge at VDD/2,
and its outputs drive the macro pins through dac_bridge at VDD levels
with 1 ns edges. The parameters and their values in the model are
listed below. They are one set for every corner until the delay
elements are characterised.

============= ======= =====================================================
Parameter     Value   Interval
============= ======= =====================================================
T_MODE        10 ns   ACCESS rising to the mode sample (t_mode)
T_LOAD        5 ns    WLEN_RD rising to the load enable (t_load)
T_SENSE       20 ns   load enable to SAENB falling, normal read (t_sense)
T_SENSE_TEST  40 ns   load enable to SAENB falling, test read (t_sense_test)
T_HOLD        5 ns    SAENB rising to WLEN_RD and the loads falling (t_hold)
T_RELEASE     5 ns    WLEN_RD falling to BL_PCG rising
============= ======= =====================================================

Each ACCESS edge starts a new access number, and every timer of the
read start checks it when it expires, so a timer of an earlier access
never moves an output. The end sequence instead runs to its end once
ACCESS has fallen, and an access whose mode sample falls while it runs
is ignored. The end sequence also runs from power-up while ACCESS is
low, so every output reaches standby T_HOLD + T_RELEASE after power-up
from any register state. An ACCESS that is unknown (X or Z) starts no
access, because its return to 0 would not run the end sequence.

The tests of the control are listed below. `make test` runs them.

======================= ======================================================
Test                    Content
======================= ======================================================
tests/rtl/tb_otp_ctrl.v self-checking Icarus testbench, every edge checked in
                        count, level and time to 1 ps, in every mode, every
                        wrong order of ACCESS, PE, T1 and T2, illegal mode
                        pins, short ACCESS pulses, close accesses and every
                        power-up register state
tests/test_rtl.py       runs the testbench, and runs it on a copy with
                        PGM_EN decoded from ACCESS and PE, which must fail
tests/test_rtl_model.py drives the RTL in Icarus and the d_cosim model in
                        ngspice with the vectors of tests/cases/ctrl_vectors.csv
                        and compares every output edge, its order and its time
======================= ======================================================
