* ------------------------------------------------------------------
* otp16.spice
* 16-word by 1-bit eFuse trim macro
* ------------------------------------------------------------------

.subckt otp16 VDD VSS
+ WERP0 WERP1 WERP2 WERP3 WERP4 WERP5 WERP6 WERP7
+ WERP8 WERP9 WERP10 WERP11 WERP12 WERP13 WERP14 WERP15
+ PGM_EN WLEN_RD LOAD_N LOAD_T BL_PCG SAENB OUTPUT

* word-line drivers
Xrow0   WERP0   PGM_EN WLEN_RD WWL0   RWL0   VDD VSS wl_driver
Xrow1   WERP1   PGM_EN WLEN_RD WWL1   RWL1   VDD VSS wl_driver
Xrow2   WERP2   PGM_EN WLEN_RD WWL2   RWL2   VDD VSS wl_driver
Xrow3   WERP3   PGM_EN WLEN_RD WWL3   RWL3   VDD VSS wl_driver
Xrow4   WERP4   PGM_EN WLEN_RD WWL4   RWL4   VDD VSS wl_driver
Xrow5   WERP5   PGM_EN WLEN_RD WWL5   RWL5   VDD VSS wl_driver
Xrow6   WERP6   PGM_EN WLEN_RD WWL6   RWL6   VDD VSS wl_driver
Xrow7   WERP7   PGM_EN WLEN_RD WWL7   RWL7   VDD VSS wl_driver
Xrow8   WERP8   PGM_EN WLEN_RD WWL8   RWL8   VDD VSS wl_driver
Xrow9   WERP9   PGM_EN WLEN_RD WWL9   RWL9   VDD VSS wl_driver
Xrow10  WERP10  PGM_EN WLEN_RD WWL10  RWL10  VDD VSS wl_driver
Xrow11  WERP11  PGM_EN WLEN_RD WWL11  RWL11  VDD VSS wl_driver
Xrow12  WERP12  PGM_EN WLEN_RD WWL12  RWL12  VDD VSS wl_driver
Xrow13  WERP13  PGM_EN WLEN_RD WWL13  RWL13  VDD VSS wl_driver
Xrow14  WERP14  PGM_EN WLEN_RD WWL14  RWL14  VDD VSS wl_driver
Xrow15  WERP15  PGM_EN WLEN_RD WWL15  RWL15  VDD VSS wl_driver

* fuse column
Xbit0   SL WWL0   RWL0   BL VSS efuse_bit
Xbit1   SL WWL1   RWL1   BL VSS efuse_bit
Xbit2   SL WWL2   RWL2   BL VSS efuse_bit
Xbit3   SL WWL3   RWL3   BL VSS efuse_bit
Xbit4   SL WWL4   RWL4   BL VSS efuse_bit
Xbit5   SL WWL5   RWL5   BL VSS efuse_bit
Xbit6   SL WWL6   RWL6   BL VSS efuse_bit
Xbit7   SL WWL7   RWL7   BL VSS efuse_bit
Xbit8   SL WWL8   RWL8   BL VSS efuse_bit
Xbit9   SL WWL9   RWL9   BL VSS efuse_bit
Xbit10  SL WWL10  RWL10  BL VSS efuse_bit
Xbit11  SL WWL11  RWL11  BL VSS efuse_bit
Xbit12  SL WWL12  RWL12  BL VSS efuse_bit
Xbit13  SL WWL13  RWL13  BL VSS efuse_bit
Xbit14  SL WWL14  RWL14  BL VSS efuse_bit
Xbit15  SL WWL15  RWL15  BL VSS efuse_bit

* replica read word line with the load of one row
Xrowrep VDD     VSS    WLEN_RD WWL_REP RWL_REP VDD VSS wl_driver
Xbitrep VSS WWL_REP RWL_REP VSS VSS efuse_bit

* source-line driver
Xsl PGM_EN SL VDD VSS sl_driver

* sense path at the end of the column
Xsense BL BL_PCG LOAD_N LOAD_T SAENB OUTPUT VDD VSS bl_sense

.ends otp16
