* pvr_tdpl_and2_1 with a device model the kit does not have, so ngspice must fail

.subckt pvr_tdpl_and2_1 A A_N B B_N EVAL DISCHARGE Y Y_N VDD VSS
XMON Y EVAL VSS VSS sg13_lv_nmos_missing w=0.40u l=0.13u ng=1
XMON_N Y_N EVAL VSS VSS sg13_lv_nmos_missing w=0.40u l=0.13u ng=1
.ends pvr_tdpl_and2_1
