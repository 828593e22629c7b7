Program word line of wl_driver against the WERP level

* ------------------------------------------------------------------
* werp_level.sp
* WERP switching point with PGM_EN at VDD
* ------------------------------------------------------------------

* PGM_EN at VDD as in a program access, WLEN_RD low. WWL drives the
* gate of one bit cell, whose fuse is the kit device as drawn. The
* parameters do not reach the control block, so the sweep and the switching
* level are written for the 5.0 V program supply.
Xrow     werp pgm_en 0 wwl rwl vdd 0 wl_driver
Xbit     sl wwl rwl bl 0 efuse_bit
Vdd      vdd    0 {vdd}
Vpgm     pgm_en 0 {vdd}
Vsl      sl     0 {vdd}
Vbl      bl     0 0
Vwerp    werp   0 0

.control
dc vwerp 0 5.0 0.005
meas dc werp_switch_v when v(wwl)=2.5
meas dc wwl_at_1p62_v find v(wwl) at=1.62
meas dc wwl_at_1p80_v find v(wwl) at=1.80
meas dc wwl_at_1p98_v find v(wwl) at=1.98
meas dc sl_current_a_at_1p98 find i(vsl) at=1.98
let fuse_at_1p98_ma = -sl_current_a_at_1p98 * 1e3
print werp_switch_v wwl_at_1p62_v wwl_at_1p80_v wwl_at_1p98_v fuse_at_1p98_ma

* operating point at the switching level found by the sweep
alter vwerp = $&werp_switch_v
op
let wwl_at_switch_v = v(wwl)
print wwl_at_switch_v
.endc

.end
