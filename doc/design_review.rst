.. ------------------------------------------------------------------
.. design_review.rst
.. Findings of the design reviews and what covers them
.. ------------------------------------------------------------------

====================
otp16 design reviews
====================

1 Findings
==========

Each finding below came from a review that worked concrete cases against
the locked specification. DR-1 to DR-16 are from the reviews of the
first architecture in Design review of the otp16 plan, which worked
their cases with analytic estimates and small ngspice decks on the kit
models. DR-17 to DR-19 are cases filed after a second reading of the
architecture, each entered because it held. DR-20 to DR-29 are from the
review of the pin timing of doc/otp16.rst (section 2), which answers
DR-17 to DR-19. That review simulated small ngspice decks of stand-in
drivers, a stand-in output buffer and a stand-in sense path, and
reasoned from their figures where no circuit exists yet. DR-30 is the
later finding on the first sense-path sizes in Design review of the
otp16 plan (Later findings). DR-31 was found by the project's own Monte
Carlo of the drawn sense path, DR-32 to DR-40 by the review of the
sense path as drawn, DR-41 to DR-45 by the review of the program
path as sized by the tool (8 and 48 fingers, before the fix of DR-41),
DR-51 to DR-57 by the review of the read-path sizing of the tool
(commit f265f93), DR-58, DR-59 and DR-61 by the review of the program
path as drawn (commit dbe0a18) in Design review of the otp16 plan
(Later findings), and DR-62 to DR-68 by the review of the far-bit
sizing (commit b077d87), which ran the project's sizing in a copy, its
own solves of the extracted cells and hand counts. These reviews ran small ngspice decks of their own,
the second also an rc extraction of efuse_bit and a 2-D mesh of one
fuse head, and the third the project's own read equations and Monte
Carlo code in a folder of its own. DR-46 to DR-50 are from the review
of the layout step in Design review of the otp16 plan (Later findings),
which ran short decks of its own and an extraction of efuse_bit as the
sign-off does it, and are entered with the layout of the program path.
The figures of the findings and of their fixes come from these reviews and
readings, not from a project command, unless a command and the commit it
ran on are named beside them. "Planned with" names the part of the work
that will build the test, and every such item stands in
signoff/pending until it is built.

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 22 8 30 33

   * - ID
     - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The read trip is extreme at sf (12.45 kohm at 1.62 V, -40 C) and fs (2.96 kohm at 1.98 V, -40 C), which the tool did not model.
     - high
     - Tables, equations, refinement and agreement at all five corners and three temperatures. fs runs at 1.98 V, -40 C.
     - Rows trip_normal and read_current at every corner, both supplies and three temperatures, met on the schematic in `make check` on commit 4e660fd, with sf at 4.72 to 9.18 kohm and at most 95.6 uA and fs at 4.43 to 6.88 kohm and at most 139.3 uA (doc/bl_sense.rst, 4.1). The tool against the trip bench at five corners (`make check-agreement` on commit a3aa88b, largest trip error -1.23 % at ss, 1.8 V, 0 C).
   * - DR-2
     - A 1 to 4 um read NMOS is a source follower at the trip. At 2 um the trip falls to 1.72 kohm, and a fixed series resistor predicts 40 % high.
     - high
     - MN2 is 15 um (two 7.5 um fingers) and is evaluated at its own operating point.
     - MN2 at 15 um in cells/efuse_bit.spice and in lvs of efuse_bit. `make study-devices` at commit c5d0c81 gives 768 ohm at ss, 1.62 V, 125 C. The trip equation of wakes/read.py solves MN2 at its own operating point, and `make check-trip-hand` compares a square-law hand calculation and the tool with the trip bench at tt, 1.8 V, 27 C (on commit a3aa88b the hand normal trip reads -7.88 % and the tool -0.68 %).
   * - DR-3
     - An rc extraction splits nets into NET__* pieces and renumbers devices, so the fuse of a bit cannot be found by name.
     - high
     - The bench driver merges net pieces and finds each fuse by connectivity to SL and to the MN1 drains gated by WWL[k].
     - tests/test_netlist.py: the schematic netlist and a generated rc-form netlist (tests/cases/otp16_rc.spice) give 16 fuses in bit order, also with the instance lines shuffled, and a fuse missing or doubled, a missing word line and a garbled netlist fail. The program and access benches find their fuses this way on the schematic.
   * - DR-4
     - Enables switching on one edge latch a fuse at 1.1 times the trip as '0', and a precharged bit line glitches a '1' word.
     - high
     - Registered mode, loads after RWL, SAENB t_sense later, and the reverse order at the end.
     - RTL tests of the output order at the start and the end of a read (tests/rtl/tb_otp_ctrl.v). Access-bench cases at 1.1 times the trip and with each end order, and row pattern: planned with the benches at the pin-timing limits.
   * - DR-5
     - A combinational PGM_EN pulses when ACCESS leads PE at read supply (5.6 mA at ff, 1.98 V, -40 C).
     - high
     - The mode is registered and held for the access. DR-17 and DR-20 refine when it is sampled.
     - RTL tests of every wrong order (tests/rtl/tb_otp_ctrl.v). The access bench reads with PE 5 ns after ACCESS at every corner, both read supplies and -40 and 125 C, and row peak_current holds it below 1 mA on the schematic. Fault pgm_en_unregistered (PGM_EN decoded from ACCESS and PE) is caught there.
   * - DR-6
     - A fuse that passes a test read at ff can read '0' in a normal read at sf, 1.62 V.
     - medium
     - The screen claim is dropped. The screen margin is computed from sign-off values, and the datasheet states when the screen holds.
     - Screen-margin report from the sign-off values with a hand-checked case: not built yet.
   * - DR-7
     - Halving an 80 um MN1 beside a 125 um SL PMOS lowers the program current by only 13 %, and by less with a larger PMOS.
     - medium
     - `wakes size` chooses the least gate area of 16 MN1 and one SL PMOS, which gives MN1 the larger share of the drop (0.69 V against 0.28 V at ss, 125 C in the review of DR-41, at the 8/48 finger sizes). The sizing report prints the program current with MN1 halved, on the schematic and with the fuse heads. At the sizes of commit 4ec74c6 (MN1 100 um, SL PMOS 590 um) the halved design gives 17.40 mA at ss, 125 C on the schematic (tool and program bench agree), because the schematic has no fuse heads, and the tool predicts 14.25 mA with the heads. The fault is therefore a listed miss on the schematic, and the margin is kept. At the sizes of commit 4081ae4 (MN1 110 um, SL PMOS 740 um) the fault keeps six of eleven fingers, the tool predicts 18.45 mA on the schematic, and `make study-program-heads` gives 14.27 mA at the far bit with the heads and the column wiring. At the sizes of commit 8c75c66 (MN1 150 um, SL PMOS 1050 um) the fault keeps eight of fifteen fingers, the tool predicts 19.78 mA on the schematic, and `make study-program-heads` gives 14.960 mA at the far bit with the heads at their corner, the met4 rails and the cut arrays.
     - Fault program_nmos_halved in `signoff run` (not caught on the schematic, pending row otp16:faults:program_nmos_halved) and the sizing report of `make check-sizes`, both on commit 4ec74c6. Caught only after extraction: planned with the otp16 layout.
   * - DR-8
     - The first bench plan costs about 85 minutes on 2 cores against 25.
     - high
     - Trip by bisection in one ngspice process, Monte Carlo at each corner's supply, 20 ps step only inside the access, 100 ns program pulses.
     - CI time of each landing (9.5 s for the bit-cell landing, `.ci/run` on a clean clone of commit 33814e5 on an 8-core machine) and bench times measured on the extracted otp16, which does not exist yet.
   * - DR-9
     - A plain PMOS load spans 3.50 to 11.99 kohm nominal and leaves no room for mismatch.
     - high
     - The latch senses BL through a threshold stage that follows the load overdrive.
     - The threshold stage of cells/bl_sense.spice puts the nominal trip at 4.43 to 9.26 kohm, and rows trip_normal_mismatch, trip_ratio_mismatch and read_current are met on the schematic (`make check` on commit 4e660fd). The margin at both edges of the window in the sizing report (doc/otp16_sizing.rst, section 4).
   * - DR-10
     - One transient cannot hold a fuse at 200 ohm for programming and at 100 kohm for reading.
     - high
     - A program transient with every fuse unblown, then a read transient with the blown fuses at 100 kohm.
     - Row pattern at every corner: planned with the benches at the pin-timing limits.
   * - DR-11
     - Mixed passive corners at sf and fs might be refused by the sign-off.
     - no fault
     - None needed. The sign-off accepts them.
     - This landing's sign-off runs the fuse bench at sf (res low, cap high) and fs (res high, cap low).
   * - DR-12
     - The highest trip moved to 125 C, where no Monte Carlo sample ran (3-sigma point 12.4 kohm at sf, 1.62 V).
     - high
     - Monte Carlo at -40 and 125 C at every corner, and a nominal trip of about 10.5 kohm at the high edge.
     - Rows trip_normal_mismatch and trip_ratio_mismatch, 8 samples at -40 and 125 C at every corner, met on the schematic from 4.12 to 9.96 kohm (`make check` on commit 4e660fd). `make study-mismatch` on the same commit puts three sigma at no more than 10.55 kohm (sf, 125 C) with 40 samples (doc/bl_sense.rst, 4.2). The mismatch margin in the sizing report (doc/otp16_sizing.rst, section 4).
   * - DR-13
     - The replica runs in triode at 0.22 to 0.43 V and carries 58 to 92 % of a scaled MP0 current, so an exact copy predicts 14.8 % low.
     - medium
     - V_M is solved with every device at its own operating point on a fine V_DS grid.
     - The trip bench prints v_m_v, 0.23 to 0.95 V over the corners (doc/bl_sense.rst, 4.1), and `make check-trip-sweep` finds it within 0.5 % of a DC sweep at tt, 1.98 V, 27 C (commit 4e660fd). The tool solves V_M with every device at its own operating point (wakes/read.py), and `make check-agreement` compares it with the bench at five corners within 5 mV.
   * - DR-14
     - Sizing the latch-side noise source from the stage output counts BL noise twice (17 % wider spread).
     - low
     - The latch-side source is sized from the stage alone and injected at the input PMOS gate.
     - Noise study and its check against .noise: planned with the noise study.
   * - DR-15
     - A well with no tap fails nwell.4 of Magic's full rules.
     - high
     - One N+ tap tied to a li and met1 island that reaches no other net, at least 0.48 um from the link.
     - drc of efuse_bit (pass), the fuse-well check with its floating-tap and tied-well cases (tests/test_fuse_well.py), and the extracted netlist, which keeps the well as its own net.
   * - DR-16
     - The generator's minimum length of 1.65 um is 241 ohm at minimum width.
     - medium
     - The link is 0.8 um wide at 1.65 um.
     - Row fuse_unblown, 85.6 to 139.2 ohm after extraction, and the hand calculation of wakes.fuse (0.00 % at every corner), both from `make check` at commit c5d0c81.
   * - DR-17
     - Sampling PE, T1 and T2 on the ACCESS edge turns a PE that is 5 ns late into a whole program access at read supply, with 2 to 7 mA through an unblown fuse.
     - high
     - The mode is sampled at the end of a mode window during which every output stays at standby (doc/otp16.rst, 2).
     - RTL tests of PE across the sample and of a PE 5 ns late (tests/rtl/tb_otp_ctrl.v), and the access-bench case with ACCESS 5 ns ahead of PE (see DR-5).
   * - DR-18
     - WERP has no setup or hold, so a change as ACCESS falls can latch a wrong '1' or give another word program current.
     - high
     - WERP setup and hold in the pin timing, with the benches run at those limits and real control delays.
     - Access and pattern benches at the WERP limits: planned with the benches at the pin-timing limits.
   * - DR-19
     - OUTPUT has no stated load, so a weak latch output passes the access-time row unloaded and a strong one hides its peak current.
     - medium
     - A stated OUTPUT load in the access and pattern benches and an output stage sized for it.
     - Access and pattern benches with the load: planned with the benches at the pin-timing limits.
   * - DR-20
     - A mode window set to 10 ns at tt is 6.7 ns at ff, 1.98 V, -40 C, so a PE 5 ns late still starts a program access there (6.05 mA), and at 5.0 V the window is only 2.75 to 3.75 ns.
     - high
     - The window has a minimum of 10 ns at read supply, lag is derived from the minimum, program accesses set PE up before ACCESS, and the control model takes per-corner delays.
     - RTL tests across the window end (tests/rtl/tb_otp_ctrl.v). Access-bench cases at ff with the window at its minimum and at ss with it at its maximum, and a 5.0 V pattern case with the latest PE: planned with the benches at the pin-timing limits.
   * - DR-21
     - t_sense and t_hold are missing from the pin timing, and one t_sense for both modes forces about 39 ns (test read at 1.1 times the trip, ss, 1.62 V, 125 C) into the normal read.
     - medium
     - Both intervals get a minimum and a maximum, the test read gets its own t_sense, and t_werp_hold is budgeted at ss, 1.62 V, -40 C.
     - Access bench with the control delays at their maxima and WERP changing at t_werp_hold, and the 1.1 times trip case in both modes: planned with the benches at the pin-timing limits.
   * - DR-22
     - A timer that outlasts ACCESS by its delay lets SAENB fall at the next window end, before the loads, when ACCESS is low for only 20 ns.
     - medium
     - Every timer but t_hold resets when ACCESS falls, and t_access_low is at least the longest recovery.
     - RTL test with two reads 20 ns apart (tests/rtl/tb_otp_ctrl.v). Access-bench case with t_sense at its maximum: planned with the benches at the pin-timing limits.
   * - DR-23
     - WERP hold, WERP setup and a 20 ns ACCESS low time leave WERP no time to change.
     - medium
     - WERP may settle inside the mode window, like PE.
     - Access and pattern benches with WERP moving at its limit at ff and ss: planned with the benches at the pin-timing limits.
   * - DR-24
     - PGM_EN coded as window and not PE pulses at the window end from a stale or power-up mode register (6.92 mA at ff, 1.98 V, -40 C).
     - medium
     - Each output comes from a register set at the window edge, the mode register is cleared between accesses, and nothing depends on power-up state.
     - RTL test from every initial register state (tests/rtl/tb_otp_ctrl.v). A bench read that starts from a program register state: planned with the benches at the pin-timing limits.
   * - DR-25
     - 0.3 pF on the latch itself takes 50 ns to move with the 5 uA sink, and a 1 um latch inverter rises in 16.8 ns and can be restored by the loop.
     - medium
     - A buffer outside the latch loop drives OUTPUT. A 4/2 um buffer rises in 4.9 ns at worst and peaks at 217 uA.
     - The 4/2 um output stage is drawn after a 1/0.5 um stage from the latch node, outside the loop, in cells/bl_sense.spice. Access bench at sf, 1.62 V, -40 C and fs, 1.98 V, -40 C, and a case that ends the access as soon as the latch switches: planned with the benches at the pin-timing limits.
   * - DR-26
     - No minimum ACCESS high time and no ACCESS-to-OUTPUT figure, so a short pulse can sample after ACCESS has fallen.
     - low
     - t_access_high is stated, ACCESS to OUTPUT goes in the datasheet, and a pulse that ends before the sample is ignored.
     - RTL tests with ACCESS pulses 1 ns either side of t_mode (tests/rtl/tb_otp_ctrl.v). A pattern read at the minimum width: planned with the benches at the pin-timing limits.
   * - DR-27
     - 0.3 pF filters a 3 ns latch glitch to 43 % of VDD, so the pattern bench would not count it.
     - low
     - The load is a range (20 fF to 0.3 pF), and changes are counted at the latch node as well as at OUTPUT.
     - Row pattern counting at the latch node, with one run at the smallest load: planned with the benches at the pin-timing limits.
   * - DR-28
     - PE high with T1 and T2 both low is a read with no load, so every fuse reads '0'.
     - low
     - The combination is illegal, the outputs stay at standby and OUTPUT holds.
     - RTL test of that combination (tests/rtl/tb_otp_ctrl.v). An access-bench check that no load turns on: planned with the benches at the pin-timing limits.
   * - DR-29
     - The mode sample has a setup but no hold, and the pin timing names no reference point.
     - low
     - t_mode_hold is added, and times are referred to the 50 % points and include the input buffers.
     - RTL test moving PE across the sample by the setup and the hold (tests/rtl/tb_otp_ctrl.v).
   * - DR-30
     - The first sense-path sizes put the nominal trip at 5.1 to 11.0 kohm, and a 40-sample Monte Carlo at sf, 1.62 V, 125 C reaches 12.04 kohm.
     - high
     - Replica 0.6/0.5 um and input PMOS 1.2/0.5 um, 4.2 to 9.0 kohm nominal.
     - At these sizes the nominal trip is 4.24 to 9.26 kohm on the schematic (`make check` on commit e4de0e6), but the spread at -40 C leaves too little room (DR-31). The mismatch margin of the sizing report (doc/otp16_sizing.rst, section 4). Rows trip_normal_mismatch and trip_ratio_mismatch after extraction: planned with the otp16 layout.
   * - DR-31
     - The mismatch of V_M is nearly constant in millivolts, so the trip spreads most where V_M is lowest. At the DR-30 sizes 40 samples give a sigma of 14.6 % at sf, 1.62 V, -40 C and 11.3 % at ss, 1.62 V, -40 C (`make study-mismatch` on commit bb9be7d, seeds 1 to 40, which overstate it as DR-32 shows), against the 4.4 % taken from 125 C, and the nominal less three sigma reaches 3.5 kohm.
     - high
     - Replica 1.2/0.5 um and input PMOS 2.4/0.5 um, with MP0 2.6/0.5 um and MP1 1.3/0.5 um to keep the trip centred. The sizing tool must take the sigma at each temperature, not one figure.
     - `make study-mismatch` on commit 4e660fd gives 9.8 % at sf, 1.62 V, -40 C, and three sigma stays within 3.90 to 10.55 kohm at every corner (doc/bl_sense.rst, 2.2 and 4.2). Rows trip_normal_mismatch and trip_ratio_mismatch met on the schematic. Sigma at every condition in the sizing report (doc/otp16_sizing.rst, section 3).
   * - DR-32
     - The fixed seeds 1 to N draw the input PMOS far from its own sigma (1.92 of it over seeds 1 to 8, 1.49 over 1 to 40, 0.97 over 40 spaced seeds), so the sign-off samples and `make study-mismatch` overstate the trip spread. At sf, 1.62 V, -40 C, seeds 1 to 40 give 9.9 % where spaced seeds give 6.65 % and a linear sensitivity estimate 6.84 % (15.0 %, 9.7 % and 10.0 % at the DR-30 sizes).
     - high
     - The DR-31 sizes are kept, because the sign-off rows judge exactly these draws and an extracted netlist draws again. The sizing margin is taken from the spread of each device sensitivity times the kit coefficient, at each condition, and a Monte Carlo study with seeds of its own is added.
     - Rows trip_normal_mismatch and trip_ratio_mismatch met on the schematic (`make check` on commit 4e660fd, and on commit a3aa88b with the sizes of the tool). The sizing takes the analytic spread at every condition (doc/otp16_sizing.rst), and `make check-trip-mismatch` compares it with 40 seeds of its own (1001 to 1040) at ss, 1.62 V, 125 C (MC over tool 0.98 on the normal trip, 1.01 on the test trip and 0.83 on the ratio on commit a3aa88b). Own seeds at the other conditions are listed in signoff/pending.
   * - DR-33
     - The spread of V_M is about 11 to 12 mV at every condition, so the trip spread runs from 2.3 % (fs, -40 C) to 6.8 % (sf, 1.62 V, -40 C), led by the input PMOS and MP0. One figure of 4.4 % does not describe it.
     - medium
     - The tool keeps the spread as a table by corner, supply and temperature.
     - Sigma by condition in the sizing report (doc/otp16_sizing.rst, section 3), from 1.17 % (fs, 1.98 V, 125 C) to 6.89 % (sf, 1.62 V, -40 C) at the sizes of the tool.
   * - DR-34
     - The ratio spread is set by MP0 against MP1 and is 6.6 % at sf, 1.62 V, -40 C, where the mean ratio is 1.89, so three sigma below it is 1.55 against the 1.5 limit.
     - medium
     - The tool holds a three-sigma margin on the ratio as well, which sets the area of MP0 and MP1.
     - Row trip_ratio_mismatch met on the schematic, at least 1.68 (`make check` on commit 4e660fd) and at least 1.827 with the sizes of the tool (commit a3aa88b). The sizing holds the ratio at minus three sigma above 1.5 with its 10 % margin, which the loads of L = 1 um clear by 3.2 % at sf, 1.62 V, -40 C (doc/otp16_sizing.rst, section 4).
   * - DR-35
     - An unblown normal read draws up to 183.8 uA from VDD (ff, 1.98 V, -40 C), of which 51.5 uA is the replica, the stage and the gates, against 160.8 and 37.9 uA at the DR-30 sizes. No row bounds it and no bench prints it.
     - medium
     - The trip bench prints the VDD current of a read, and the tool trades the spread against it.
     - The sizing chooses the sense path for the least VDD current of a read, 145.4 uA predicted at ff, 1.98 V, -40 C against 184 uA at the hand sizes (`wakes size` on commit a3aa88b). No bench prints it yet (signoff/pending).
   * - DR-36
     - A test read of 24 kohm after 200 ohm takes 49.9 ns at sf, 1.62 V, -40 C with 0.3 pF and the nominal control delays, and 52.9 ns at 1.1 times the test trip. Normal reads take 25 to 30 ns.
     - medium
     - Whether access_time holds for test reads is settled with the client. t_sense_test is set from the measured settling, or the first output stage is made stronger, and the access bench runs at the longest delays.
     - Access bench in both read modes at the pin-timing limits: planned with the benches at the pin-timing limits.
   * - DR-37
     - SAENB rises as soon as ACCESS falls, and t_access_high is only t_mode + 2 ns, so a short read can end before the latch opens. The latch needs SAENB low for at least 4 ns at 1.1 times the trip (sf, 1.62 V, -40 C).
     - medium
     - A minimum read width of t_mode + t_load + t_sense plus the capture time in the pin timing, or a minimum SAENB low time in the control.
     - Access-bench case with the shortest read ACCESS: planned with the benches at the pin-timing limits (with DR-26).
   * - DR-38
     - The latch keeps a 1.1 times trip bit with t_hold = 0 and loses it only when the loads fall 1 to 2 ns before SAENB rises.
     - low
     - t_hold gets a positive minimum in the pin timing. The control gives 5 ns.
     - Access-bench cases with each end order: planned with the benches at the pin-timing limits (with DR-4).
   * - DR-39
     - When the latch opens at 1.1 times the trip (sf, 1.62 V, -40 C), D dips from 1.62 to 0.61 V, and with SAENB low for 10 ns the transient trip lies 4.1 % above the static one (1.9 % with 40 ns, 0.3 % at ss, 125 C).
     - low
     - A stronger PMOS in the restoring inverter, and the 1.1 times trip read at the shortest sense interval.
     - Access-bench case at 1.1 times the trip: planned with the benches at the pin-timing limits.
   * - DR-40
     - RWL_REP of the replica row drives nothing in bl_sense, so the loads are timed by T_LOAD of the control alone.
     - low
     - Gate the load enables with RWL_REP in bl_sense, or remove the replica row.
     - Planned with the sense-path layout, which gates the loads with RWL_REP (with DR-20 and DR-21).
   * - DR-41
     - The fuse heads were counted from their contact counts and the poly gap alone, 27.8 to 43.6 ohm for both heads. An rc extraction of efuse_bit gives 27.5 and 27.3 ohm (54.8 ohm), and a 2-D poly mesh of one head 34.2 ohm at the nominal sheet. With the extracted heads the 8/48 finger sizes gave 15.72 mA at ss, 125 C, not the 16.51 mA predicted.
     - high
     - The tool takes the larger of the contact estimate and the extracted figure (`make study-heads`), scaled to the poly sheet of the resistor corner and to the poly temperature coefficient of the kit, 46.7 to 69.2 ohm. With a 5 % margin it sizes MN1 at 100 um and the SL PMOS at 590 um, beyond the 60 to 80 um of WAKES architecture (section 2.1). The mesh figure is 13 ohm above the extraction, which the margin covers with the column wiring. Shorter or wider heads are left to the redrawn fuse heads. Since commit 4081ae4 the tool takes the larger of the extraction and the mesh of the redrawn heads (DR-46).
     - Unit tests of the head figures in tests/test_size.py and of the extraction reader in tests/test_heads.py. Program current on the rc extraction of otp16: planned with the otp16 layout.
   * - DR-42
     - program_nmos_halved is not caught on the schematic, because the sizing holds fuse heads that the schematic lacks.
     - medium
     - Listed as a miss in signoff/pending with the simulated and predicted currents, and DR-7 corrected. The margin is not reduced.
     - Faults check of `signoff run` on commit 4ec74c6. Faults on the extracted otp16: planned with the otp16 layout.
   * - DR-43
     - The agreement check predicts the schematic without heads, so figures from an extracted otp16 would be compared against the wrong prediction (about 20 % apart).
     - medium
     - `wakes agree` refuses program_current figures that were not measured on the schematic. Predictions with the extracted heads: planned with the otp16 layout.
     - Test test_extracted_figures_are_refused in tests/test_agree.py.
   * - DR-44
     - At the start of a program pulse the VDD current peaks at 33.3 mA (ss, 125 C) to 44.3 mA (ff, -40 C) for about 1 ns, against 19 to 21 mA DC, from the SL charge and the SL PMOS conducting against the hold NMOS.
     - low
     - The tester supply requirement is stated in the datasheet.
     - Pattern bench printing the peak: planned with the benches at the pin-timing limits. Datasheet: planned with the hand-over views.
   * - DR-45
     - An operating point of otp16 in standby can put the latch at its metastable point (LN and LNB near 0.9 V), drawing 20 to 45 uA at 1.98 V and 125 C.
     - low
     - The standby bench starts from a latch state set by a read or by a node set, as `make study-sense-standby` does.
     - The operating point of the program bench starts the latch from a set state (test_static_deck in tests/test_bench.py). Standby bench at both latch states: planned with the benches at the pin-timing limits.
   * - DR-46
     - Magic writes the extracted head and wire resistors at the nominal sheet, and only the device models follow the corner. At ss, 125 C and the far bit the first extraction gave 54.8 ohm of heads and about 4.1 ohm of wiring, so the program bench would read 16.27 mA where the heads and wiring scaled to the corner give 14.67 mA, and program_nmos_halved could not be caught.
     - high
     - The heads are redrawn (DR-50) and stated by extraction and by a mesh that is rerun from the layout (`make study-heads`). The extraction misses the crowding of the current where the link meets the head, so it reads 45.55 ohm for both heads against 58.81 ohm by the mesh, and the sizing takes the mesh, scaled to the corner's poly sheet and temperature. The program bench is still to scale the extracted resistors of the program path to the corner and print the factors, and the tool is to predict with the same values.
     - `make study-heads` and `make study-program-heads` on commit 4081ae4 (doc/program_path.rst, section 5). Unit tests of the head figure in tests/test_size.py and of the mesh in tests/test_mesh.py. Program current after extraction, the agreement check on the extracted netlist and program_nmos_halved: open until the otp16 layout exists (signoff/pending).
   * - DR-47
     - efuse_bit runs SL, BL and VSS on met3 over its full height, so stacked cells join by abutment. The dummy cell of the replica row has both fuse ends on VSS, so abutted into the column it would tie BL and SL to VSS, and RWL_REP would drive nothing (DR-40).
     - high
     - The replica row is placed beside bl_sense as a dummy-cell variant without the column straps, and bl_sense gates its load enables with RWL_REP.
     - Open until the sense-path and otp16 layouts exist: lvs of otp16 and the access bench with the replica in the path (signoff/pending, wakes:case:replica_rwl).
   * - DR-48
     - On the schematic the benches already cost about 42 core-minutes and the three spec faults about 19.5, each with its own re-extraction, before any extraction cost is added. A raw extraction of the bit cell alone holds 2051 resistors and 430 capacitors for 13 devices.
     - high
     - One trip run and one access run are to be timed on an rc netlist before the column is assembled, the trip search starts from a bracket around the tool's prediction, and CI is timed on two cores at every step that adds layout or extraction.
     - `taskset -c 0,1 bash .ci/run` on a clean clone at each such landing (README). Bench times on an rc netlist: open until the sense-path layout exists.
   * - DR-49
     - The fault loads_swapped edits only the schematic template. Once the rows run on the extraction of an unchanged bl_sense layout, trip_ratio passes and only LVS fails, which is not the check that the fault names.
     - medium
     - The patch is to swap the two load gates in the layout script of bl_sense as well, built with `make netlists layout`.
     - Open until the bl_sense layout exists (faults check of `signoff run`).
   * - DR-50
     - In the bit cell as first drawn each inner MN1 drain strip carried 4.2 mA at 21 mA with its vias to FN only in the upper 3.5 um of the finger, so about 2.5 mA ran in 0.23 um of met1 (10.8 mA/um against 2.8). The FN vias carried 0.38 mA each (0.29 allowed), each head's mcon, via and via2 0.53, 0.53 and 0.88 mA, and the SL column was 2.4 um wide.
     - medium
     - MN1 strips widened to 0.58 um with two via columns, crossed by four met2 bands, FN and VSS in turn, with VSS rising into the VSS column over the left part of MN1 and FN into a met3 plate over the right part. Heads with contact rows from 0.48 um of the link, 108 licon, 88 mcon and 96 via cuts each, and 54 via2 on the anode. SL column 3.3 um wide.
     - Current-density tables of doc/program_path.rst (sections 1.4 and 4), from `make study-density` and the layout log of sl_driver on commit 4081ae4, with no shortfall in efuse_bit or sl_driver at 22 mA. Tests in tests/test_density.py and tests/test_sl_driver_layout.py. The met3 columns of otp16: open until the otp16 layout exists.
   * - DR-51
     - The checks that guard the tool allowed more error than the 10 % margin of the read sizing covers (15 % in the agreement check, 10 % in the hand check, a Monte Carlo sigma down to 0.71 of the tool's). A tool reading 13 % low at ss, 1.62 V, 125 C, as the tool did before the width axis of the tables, would put the real trip at three sigma at 12.3 kohm.
     - high
     - The tool is held to 5 % on both trips and the ratio and to 5 mV on V_M, against the benches at five corners, against every sign-off value and in the hand check. Together with a sigma 29 % low at three sigma (about 2 % at the upper edge) this stays inside the 10 % margin.
     - Tests test_limit_in_both_senses and test_simulated_limits in tests/test_agree.py and test_tool_limit in tests/test_trip_hand.py, at the new limits. `make check-agreement`, `make check-agreement-signoff` and `make check-trip-hand` in `make check` on commit a3aa88b.
   * - DR-52
     - The width axis of the tables, the second simulation with the two reruns of its fault, the Monte Carlo and hand checks and the read sizing add about 10 minutes to CI on two cores, and four of the five trip runs of the second simulation repeated sign-off runs.
     - high
     - The second simulation reads at 1.8 V and 0 C and programs at 27 C, which the sign-off does not run, reads bit 0 alone, and stops at the first corner past a limit, so a planted fault runs one or two corners. Its threads follow the CPU affinity.
     - `taskset -c 0,1 bash .ci/run` on a clean clone of commit a3aa88b took 47.6 minutes, against 40.9 minutes on commit 8f23a08 (README). Tests test_second_simulation_repeats_no_signoff_condition and test_first_failing_corner_ends_the_simulation in tests/test_agree.py.
   * - DR-53
     - The fault trip_sign_inverted only shows that an error of 200 % is caught. A tool that takes MN2 as a closed switch reads up to 9.7 % high against the sign-off values and passed the 15 % limit, and the expected text of the fault also matched a failed bench.
     - medium
     - Fault mn2_drop_ignored, MN2 as a closed switch in the tool (5 to 11 % high at 1.8 V and 0 C), with the same command. Both faults expect "AGREE FAIL trip, largest error".
     - Faults check of `signoff run` on commit a3aa88b, both caught (trip_sign_inverted at -200.17 % and mn2_drop_ignored at +5.81 %, both at tt, 1.8 V, 0 C). Test test_mn2_drop_ignored_patch_moves_the_trip_past_the_limit in tests/test_agree.py.
   * - DR-54
     - `make check-agreement-signoff` refuses values measured on an extracted netlist, so once the rows move to the extracted otp16 it fails for a reason other than agreement.
     - medium
     - The read path of the tool takes the extracted resistance of BL, SL and the fuse heads, as the program path takes the heads, before the rows move to the extraction.
     - Planned with the otp16 layout. Test test_extracted_figures_are_refused in tests/test_agree.py. Listed in signoff/pending.
   * - DR-55
     - The tables blend between finger widths of 1, 2.5 and 10 um, which cannot follow the kit's bin edge at 3 um. A pfet at L = 0.5 um, sf, -40 C reads +3.2 % at 3.00 um and -9.1 % at 3.05 um. At L = 1 um, where the chosen loads, replica and input PMOS sit, the blend holds within 0.81 %.
     - low
     - None yet. The sizes chosen do not sit near a bin edge, and the agreement checks compare them with the benches.
     - `make check-agreement` at five corners and `make check-agreement-signoff` at every sign-off condition. Listed in signoff/pending (wakes:case:width_bins).
   * - DR-56
     - The least read current favours the lowest V_M, 0.131 V at sf, 1.62 V, -40 C, where 1 mV of offset moves the trip by 0.8 %. At the binding upper edge (ss, 1.62 V, 125 C) the slope is 2.48 /V.
     - low
     - The sizing report prints the slope of ln R_trip against V_M and the shift of V_M that takes each trip edge at three sigma onto its limit (+45.4 mV at the upper edge, -78.3 mV at the lower). No floor is set, because the kit models threshold mismatch only, and other offsets on BL are the subject of the noise study.
     - doc/otp16_sizing.rst, section 4. Test test_level_slope_by_hand in tests/test_read.py (slope within 15 % of 1 / (V_FN - V_SL)). Noise study: planned.
   * - DR-57
     - As DR-45 at the sizes of the tool. A plain operating point in standby at fs, 1.98 V, 125 C settles the latch at 1.03 V and draws 30.6 uA, against 9.2 and 9.3 nA with the latch set either way.
     - low
     - As DR-45. The standby bench starts from each latch state.
     - Standby bench at both latch states: planned with the benches at the pin-timing limits (signoff/pending).
   * - DR-58
     - wakes.size scaled both fuse heads to the corner by the poly sheet alone (58.81 x 1.1535 x 1.0955 = 74.32 ohm at ss, 125 C). At the kit's high corner licon rises 58 %, mcon 100 %, via 163 % and via2 94 %, against 15 % for poly, and each element has its own temperature coefficient. With each element at its own figure and the link end counted the far bit carried about 15.1 mA at ss, 125 C with MN1 of eleven fingers, before the via stacks to the rails.
     - high
     - The head mesh splits each head over poly, li1, licon, mcon, via and via2 by the power each takes, with the terminal held 0.4 um inside the link and the plain link taken off, and the sizing scales every share by its own kit corner figure and temperature coefficient (80.3 ohm for both heads at res high, 125 C). The path is sized at the far bit with both rails and the cut arrays, and MN1 goes to fifteen fingers and the SL PMOS to 105, over met4 rails.
     - `make study-heads` (weighted shares against a mesh solve at the corner figures, 0.42 % over at res high, 125 C and 2.18 % at res low, 0 C, limit 3 %), tests/test_size.py and tests/test_mesh.py with hand figures, `make study-program-heads` on commit 8c75c66 (far bit 15.764 mA at ss and 15.788 mA at fs, 125 C, second simulation equal to the printed digit) and the sizing report (doc/program_path.rst, sections 2.1, 2.3 and 2.4).
   * - DR-59
     - Magic's rc extraction reads both heads at 45.55 ohm against 58.81 by the mesh at the nominal sheet, because it takes the current across each head rectangle at full width and misses the crowding at the 0.8 um link. A program bench that trusts the extraction reads the program current high.
     - high
     - On an extracted netlist the program bench scales every wire of each head chain so that the chain equals the larger of the chain scaled by the mesh mix and the mesh figure, at the resistor corner and temperature of the run. Replacing the chain avoids a negative series resistor and a second scaling once the rest of the wiring is scaled (DR-46).
     - tests/test_bench.py on the rc case of tests/cases (hand figure of the bit 0 cathode at res high, 125 C, both orders of chain and mesh, broken chains), doc/program_path.rst (section 3.1). Program current after extraction: open until the otp16 layout exists (signoff/pending).
   * - DR-61
     - Two layout defects of the program path passed CI: half of the cathode licon cuts left out, and the anode via2 left out but one. drc, lvs, pex and fuse_unblown passed both. The density study saw the second and the mesh would see the first, but neither ran in CI.
     - medium
     - `make check-heads` meshes the built efuse_bit at 0.02 um, corrects the known step offset and fails when a head differs from the sizing inputs by more than 2 %. `make check-density` checks every wire and cut of efuse_bit and sl_driver against the LEF figures at the largest predicted schematic current, rounded up. Both run in `make check`.
     - tests/test_density.py (the anode via2 left out but one fails on a copy of the built cell) and tests/test_mesh.py (alternate rows, a checkerboard and the half nearest the link of the cathode licon left out fail). Half of the cathode licon farthest from the link raises the head by only 0.4 % and passes check-heads: a listed miss, held as a strict expected failure in tests/test_mesh.py.
   * - DR-62
     - The sizing leaves out the strap and contact resistance inside efuse_bit and sl_driver between the cut arrays it counts and the transistors. An rc extraction of the cells at eleven and 74 fingers holds about 1.5 ohm on each side of MN1 and about 1.8 ohm in the driver at the nominal sheet. Scaled in proportion to sixteen MN1 and 95 SL PMOS fingers, about 3.8 ohm nominal and 5.8 ohm at ss, 125 C, which would put the far bit at about 15.47 mA, 3.1 % above the limit instead of 5 %. Part of it may be diffusion contacts that the device model already carries.
     - high
     - Not mended here. The figures are from the review's own solve of the extracted networks, not from a project command. The extracted cell and driver resistance is to be counted in the sizing, after deciding whether the diffusion contacts are counted twice, and the driver straps are the cheapest place to win it back.
     - Open until the otp16 layout exists: program_current after extraction and a far-bit deck on the extracted cells (signoff/pending, wakes:study:program_extraction).
   * - DR-63
     - The wiring between sl_driver and the column is not defined. The column's VSS return lies on the other side of SL from the driver's VSS strap, so it must cross SL below met3 and met4, and through the driver's VSS strap alone it adds about 1.6 ohm at ss, 125 C, which nothing counts. The otp16 VSS pin position is not stated.
     - medium
     - Not mended here. The otp16 floorplan is to place the VSS pin and the crossing, and the sizing and density check are to count them.
     - Open until the otp16 layout exists: lvs of otp16, the program bench at bits 0 and 15, and check-density on otp16 (signoff/pending).
   * - DR-64
     - The density check rounds the largest schematic current up to a whole mA, 23 mA at 22.14 mA, and the SL column of efuse_bit on met3 alone allows 22.4 mA, so the resized cell fails it without met4. layout/sl_driver.tcl still draws its straps for a fixed 22 mA.
     - medium
     - met4 over both columns and straps is drawn with the sizes, and the check passes every segment at 23 mA. The VDD strap of the driver, on met3 alone, is then the tightest, at 24.5 mA.
     - `make check-density` on commit 8c75c66 (711 segments, doc/program_path.rst section 4.3). The fixed 22 mA of the driver script is not mended, and check-density is what catches a strap short of the current.
   * - DR-65
     - The wiring inputs of the sizing were hand figures not tied to the drawn cell: VSS 5.42 um and via3 40 in the inputs against 7.00 um and 527 via3 drawn at fifteen fingers, and a head split that no code produced.
     - medium
     - The inputs now hold the drawn widths and via3 counts, and the head split comes from `make study-heads`, which check-heads compares with the built cell. The far-bit study fails when the pitch of the inputs differs from the drawn cell. The rail widths and via3 counts are not compared with the GDS by any check.
     - `make check-heads`, the pitch check of `make study-program-heads` (tests/test_program_heads.py). Rail widths and via3 counts against the GDS: a listed miss.
   * - DR-66
     - The sizes file committed with the new sizing was stale, so check-sizes failed.
     - medium
     - The sizes, cells, layouts and the fault patch were generated again together (MN1 fifteen fingers, SL PMOS 105).
     - `make check-sizes` and drc, lvs and pex of both cells in `.ci/run` on commit af7fcf8.
   * - DR-67
     - The halved MN1 falls below the limit by a narrow band at the far bit (14.97 mA predicted, 14.960 mA by the study at ss, 125 C, 0.27 %). A bench that reads about 1.9 ohm less than the tool at the far bit would let the fault pass.
     - low
     - Not mended here. The preference takes a count whose halved design falls below the limit, with no band. DR-62 acts in the other direction and is larger.
     - program_nmos_halved after extraction: open until the otp16 layout exists (signoff/pending).
   * - DR-68
     - met4 over both rails blocks met4 routing over otp16, which the options of the margin did not weigh.
     - low
     - The obstruction is to be stated in the hand-over LEF.
     - Open until the hand-over views exist (signoff/pending, wakes:views).

2 Checked and sound
===================

The review of the pin timing also checked the following on its
stand-in decks and found it sound. Changes of PE, T1 and T2 before the
setup point move no output. The mode window enters neither the
access-time row, which starts at RWL, nor the peak-current row, because
every output is at standby while it runs. At 5.0 V the program enables
fall within a few nanoseconds, so 20 ns of WERP hold is ample there. A
24 kohm normal read settles at the latch input within 10.9 ns at ss,
1.62 V, 125 C with 0.5 pF on BL. With a 4/2 um output buffer, the
buffer, MP0 and the sink together stay near 0.36 mA against the 1 mA
limit, and the buffer leaks at most 2.5 nA at 1.98 V and 125 C.

The review of the sense path as drawn (commit 4e660fd) also checked the
following on its own decks and found it sound. At the start of a read
the diode node settles in 1.2 to 1.9 ns, BL in 3.7 to 8.6 ns and the
latch input at 1.1 times the trip in 6.0 to 7.2 ns (normal) and 9.2 to
10.2 ns (test), well inside 20 and 40 ns, with no glitch before SAENB
falls and one change of LN and OUTPUT in each access. The peak VDD
current of a read is at most 279 uA (ff, 1.98 V, -40 C, 0.3 pF). At
the standby and program levels no device of the sense path sees more
than 5.0 V, and the current is at most 26.1 nA.

The review of the program path as sized by the tool (MN1 80 um, SL PMOS
480 um) also checked the following on its own decks and found it sound.
GATE falls below 10 % about 0.5 ns after PGM_EN, and the fuse current
settles to 0.2 % within 1 ns of that at ss, 125 C, so the 130 ns pulse
of the program bench and the 100 ns pulse of the pattern bench are
ample. At the end of an access the fuse current falls below 1 % within
1.6 ns. The SL PMOS leaks at most 4.7 nA in standby at 1.98 V and
125 C. MN1 leaks at most 22.7 nA onto FN in a read, 0.06 % of the least
read current. WWL, GATE and SL do not switch in a read, so the late-PE
peak current stays at 0.254 mA. The tool matched the program bench to
0.01 % at all ten program conditions.

The review of the read-path sizing (commit f265f93) also checked the
following on its own decks and found it sound. With 40 seeds of its
own at sf, 1.62 V, -40 C, where V_M is lowest, the Monte Carlo sigma
over the tool's is 0.93 on the normal trip, 0.96 on the test trip and
0.82 on the ratio, so the linear estimate is conservative there, and
the samples span 4.61 to 6.31 kohm with a least ratio of 1.83. Two-read
transients on the schematic at sf, 1.62 V, -40 C gave 25.6 ns for a
24 kohm read after a 200 ohm read, the right OUTPUT at 0.9 and 1.1
times the trip in both modes, and a peak VDD current of 0.095 to
0.117 mA. When the latch opens against its held state, BL moves by
0.4 mV. The schematic has about 0.1 pF on BL, so these times must be
repeated after extraction.

The review of the far-bit sizing (commit b077d87) also checked the
following and found it sound. Scaling each element's share of the
nominal mesh never reads a head low, which a mesh solve at the corner
figures confirmed at res high, 125 C and res low, 0 C, and the
extracted figure times the mesh mix never wins. A ladder of the met4
rail with via3 in every cell gives 2.267 ohm against the tool's
2.283 ohm for SL and 1.387 against 1.408 ohm for VSS. The rail
resistance is linear or convex in the bit index, so bits 0 and 15,
which the bench programs, bound every bit. The VSS rail lifts the MN1
source by 24 mV at ss, 125 C, about 0.05 ohm of MN1. Fifteen or
sixteen MN1 fingers add about 17 fF to FN and at most 29 nA of MN1 off
current in a read, under 0.13 % of the least read current, and an
unselected cell holds FN at SL, so MN1 adds nothing to BL.
