# Test cases

The own inputs of the tests are listed below.

| File | Contents | Made by |
|---|---|---|
| fuse_values.csv | fuse_unblown rows of build/signoff/otp16/spec/values.csv | `signoff run signoff/otp16.toml` on 2026-12-23, copied unchanged |
| program_values.csv | program_current rows of build/signoff/otp16/spec/values.csv, copied unchanged | `signoff run signoff/otp16.toml` on 2026-12-23 on the working tree before the issue-3 commit |
| otp16_rc.spice | otp16 in the extracted form with parasitics rc (net pieces, wire resistors and capacitors, renumbered devices, floating wells), generated | `python3 tests/cases/make_otp16_rc.py` from cells/*.spice, seed 16 |
| make_otp16_rc.py | generator of otp16_rc.spice, with a parser of its own that does not use wakes | written for tests/test_netlist.py |
| ctrl_vectors.csv | input vectors (time, ACCESS, PE, T1, T2, case) of the comparison of the RTL with its ngspice model | written for tests/test_rtl_model.py |
