# Test cases

The own inputs of the tests are listed below. A sign-off figure copied
here names the run that made it.

| File | Contents | Made by |
|---|---|---|
| fuse_values.csv | fuse_unblown rows of build/signoff/otp16/spec/values.csv, copied unchanged | `signoff run signoff/otp16.toml` on the working tree that became commit c5d1efe, which added the file; the same run on 006562d gives each value within a relative 3e-7 of it |
| program_values.csv | program_current rows of build/signoff/otp16/spec/values.csv, copied unchanged, at the 6 and 30 finger sizes of that time | `signoff run signoff/otp16.toml` on the working tree that became commit ef2751f, which added the file |
| trip_values.csv | trip_normal, trip_ratio and read_current rows of build/signoff/otp16/spec/values.csv, copied unchanged, at the sizes of the tool | `signoff run signoff/otp16.toml` in `make check` on a clean clone of commit a3aa88b |
| trip_runs/tt_temp_27_vdd_1.98/command.log | what the trip bench printed in the run of trip_values.csv at tt, 1.98 V, 27 C, copied unchanged | the same run |
| sizing_values.csv | build/signoff/otp16/spec/values.csv, copied unchanged, the input of the tests of the sizing report | the same run |
| crossings/access_ss_res_low.txt | output of the access bench at one corner crossing | `signoff sim studies/crossings.toml access --corner ss_res_low --schematic` on the working tree of commit a9dc59b, whose only other change was to tests/test_lut.py |
| otp16_rc.spice | otp16 in the extracted form with parasitics rc (net pieces, wire resistors and capacitors, renumbered devices, floating wells, a chain of two wire resistors at each fuse terminal for its head), generated | `python3 tests/cases/make_otp16_rc.py` from cells/*.spice, seed 16 |
| make_otp16_rc.py | generator of otp16_rc.spice, with a parser of its own that does not use wakes | written for tests/test_netlist.py |
| ctrl_vectors.csv | input vectors (time, ACCESS, PE, T1, T2, case) of the comparison of the RTL with its ngspice model | written for tests/test_rtl_model.py |
