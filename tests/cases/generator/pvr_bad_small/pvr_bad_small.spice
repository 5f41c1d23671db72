* deliberately wrong width for a generator test
.subckt pvr_bad_small A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.14u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends pvr_bad_small
