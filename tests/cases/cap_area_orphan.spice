* capacitor area test, block with no file

.subckt cap_area_orphan in out vss
Xblock in out vss cap_area_absent
.ends cap_area_orphan
