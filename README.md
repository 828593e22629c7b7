# WAKES

WAKES sizes the program and read paths of eFuse one-time-programmable
memories. Its first macro is otp16, a 16-word by 1-bit trim memory for a
power-management chip on SKY130A, built from nfet_g5v0d10v5 and
pfet_g5v0d10v5 devices with the fuse link in res_generic_po over a
floating n-well. The circuit follows Design of a 32-Bit eFuse OTP Memory
for PMICs (section II).

## Set-up

Two commands build and check everything from a fresh clone:

```
make          # the Python environment, every layout from its Magic
              # script, and the control model
make check    # unit and RTL tests, the fuse-well check, the sizing
              # checks, the sign-off and the hand calculations
```

Both need `PDK_ROOT` pointing at a folder that holds sky130A, and
Python 3.11 as `python3`, Magic, ngspice (with its vlnggen script),
Verilator, Icarus Verilog and KLayout on the path. `make` creates a
virtual environment in .venv from pyproject.toml (numpy, scipy, jinja2,
pytest, pytest-xdist and the klayout module, fetched from PyPI), and
every Python step, the sign-off benches among them, runs from it. It installs the
`wakes` command there. `make` then builds:

- the lookup tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at the five
  corners, four temperatures and three finger widths in build/lut
  (`wakes lut` took 169 s pinned to two cores with
  `taskset -c 0,1` in the CI run of commit a3aa88b, and 92 s on eight
  on the working tree that became commit f265f93),
- the schematics of efuse_bit, wl_driver, sl_driver and bl_sense in
  build/cells, generated from design/otp16_sizes.toml and the templates
  in cells/templates with a copy of cells/otp16.spice (`wakes cells`),
  and the layout sizes that the Magic scripts read,
- every layout from its Magic script, and
- the control model build/rtl/otp_ctrl.so, compiled from rtl/otp_ctrl.v
  with Verilator, which the benches load into ngspice through d_cosim.

The sizes file is written by `wakes size` (`make sizes`) from
design/otp16_inputs.toml and the tables, and is committed. `make check`
fails if it differs from what the sizing gives, and the sign-off fails
if the committed cells/*.spice differ from the generated ones. A device
of several fingers gets one instance per finger (XMN1_1 to XMN1_10).
The tool is described in doc/sizing.rst. `make check` also compares it
with the trip and program benches at every corner
(`make check-agreement`), with the figures of the sign-off run
(`make check-agreement-signoff`), with a hand calculation of one trip
point (`make check-trip-hand`) and with a Monte Carlo of its mismatch
spread (`make check-trip-mismatch`). `make sizing-report RUN="..."`
writes the generated sizing report, doc/otp16_sizing.rst, from the
values of the last sign-off run, which RUN names. `make bench-lut` prints the
build time of a reduced table both with one model load and with one
ngspice run per point.

`make check` also meshes the fuse heads of the built bit cell against
the figures of the sizing inputs (`make check-heads`) and checks every
wire and cut of the program path in efuse_bit and sl_driver against the
current-density figures of the technology LEF (`make check-density`).

`make study-devices`, `make study-program`, `make study-program-heads`,
`make study-program-options`, `make study-crossings`, `make
study-heads`, `make study-mismatch`, `make study-sense-standby` and
`make study-werp-level` run the studies quoted in doc/ and are not part
of CI. `make study-density` runs the same check as `make check-density`.

## Sign-off

The project is signed off by `signoff`, a command installed on the
design machines and not part of this repository (`signoff help`).
`make check` runs `signoff run signoff/otp16.toml`, and only SIGNOFF PASS,
its last line, is signed off. The specification is the locked file
signoff/otp16.limits.toml. Everything not met or not built yet is listed
with its reason in signoff/pending, which CI prints. Rows keyed
`otp16:` are items that fail in a sign-off run. A row that is met on
the schematic but has no layout yet is keyed without `*`, so it covers
only the missing layout, and the same row missed on the schematic fails
CI. Rows keyed `wakes:` list
the cells, benches, faults and tool parts that do not exist yet, because
the sign-off accepts an `otp16:` row only for an item that it runs.

CI must end within 60 minutes on two cores, and a quiet run should take
at most about 30, because a loaded host can halve the speed of a core.
`taskset -c 0,1 bash .ci/run` on a clean clone of commit a01faa7, with
an empty HOME and nothing else running, took 32.8 minutes: the unit
tests 189 s, the sign-off benches 670 s and the faults 630 s. That is
above the quiet 30 minutes. On commit af7fcf8, with the same design and
short tool runs beside it on the other cores, it took 35.1 minutes
(195 s, 799 s and 628 s). The same run took 28.3 minutes on commit
8158cb4 (142 s, 598 s and 533 s),
before the far-bit sizing grew MN1 to fifteen fingers in each of the
17 cells and the SL PMOS to 105 fingers, so the flat macro holds 659
devices against 560 and every bench solves a larger matrix. It took
44.4 minutes on commit dbe0a18 (264 s, 1234 s and 706 s), and 34.7
minutes on commit b9a2702, before the program and access decks solved
with KLU (138 s, 736 s and 749 s).

The trip bench holds one copy of the macro and starts each search from a
bracket around the searches already run. The 110 trip runs of `signoff
sim signoff/otp16.toml trip --schematic -j 3` took 9.5 CPU-minutes on
commit 8b17459 against 39.1 on commit dbe0a18, both on a shared host.
The unit tests run on two pytest workers. What is left is mostly the
access bench, whose 20 transients of about 30 CPU-seconds run in the
sign-off and again in the fault pgm_en_unregistered, and the lookup
tables, which took about 3 minutes in that run. All rows are still
measured on the schematic, so the extraction of otp16 and the access
bench that reads data must take their time out of the benches.

## Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| wakes/ | Python package: lookup tables, sizing, sizes file and cell generator, agreement check, bench driver, netlist reader, fuse-well check, fuse-head mesh, current-density and far-bit program studies, hand calculations and the second simulation of the trip |
| rtl/ | control logic of the macro |
| cells/ | SPICE schematics, generated from the templates in cells/templates except otp16.spice |
| design/ | sizing inputs (otp16_inputs.toml) and the generated device sizes (otp16_sizes.toml) |
| layout/ | Magic Tcl scripts that draw each cell into build/layout |
| benches/ | ngspice decks and deck templates |
| signoff/ | sign-off configuration, locked limits, pending list |
| studies/ | study configurations run outside CI |
| doc/ | macro and cell descriptions, design review table |
| tests/ | unit and RTL tests, own inputs (tests/cases) and planted faults (tests/faults) |
