Program current against the source-line PMOS width

* ------------------------------------------------------------------
* program.sp
* Program path with stand-in PMOS widths and MN1 halved
* ------------------------------------------------------------------

* The path of one programmed bit at 5.0 V: 10 ohm routing, a PMOS of
* 30 fingers of width wf, the fuse as 200 ohm and MN1 as six fingers of
* width wn. Every gate is driven to a rail as in a program access.
.param wf=10 wn=10
Vsupply vpp 0 5.0
Rroute  vpp vdd 10
XMP1  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP2  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP3  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP4  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP5  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP6  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP7  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP8  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP9  sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP10 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP11 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP12 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP13 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP14 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP15 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP16 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP17 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP18 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP19 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP20 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP21 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP22 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP23 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP24 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP25 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP26 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP27 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP28 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP29 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
XMP30 sl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wf} l=0.5
Rfuse sl fn 200
XMN1a fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMN1b fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMN1c fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMN1d fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMN1e fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMN1f fn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5

* the drawn source-line driver on its own copy of the path, which the
* stand-in with 10 um fingers must match
Vsupplyd vppd 0 5.0
Rrouted  vppd vddd 10
Xsl      vddd sld vddd 0 sl_driver
Rfused   sld fnd 200
XMN1ad fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN1bd fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN1cd fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN1dd fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN1ed fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMN1fd fnd vddd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

.control
set num_threads=1
op
let drawn = (v(sld) - v(fnd)) / 200 * 1000
echo "i_fuse_ma_drawn = $&drawn"
foreach finger 4 5 7 10 14
  alterparam wf=$finger
  alterparam wn=10
  reset
  op
  let current = (v(sl) - v(fn)) / 200 * 1000
  let source_drop = v(vdd) - v(sl)
  let program_drop = v(fn)
  echo "i_fuse_ma_finger_$finger = $&current"
  echo "v_source_v_finger_$finger = $&source_drop"
  echo "v_program_v_finger_$finger = $&program_drop"
  alterparam wn=5
  reset
  op
  let current = (v(sl) - v(fn)) / 200 * 1000
  echo "i_halved_ma_finger_$finger = $&current"
end
.endc

.end
