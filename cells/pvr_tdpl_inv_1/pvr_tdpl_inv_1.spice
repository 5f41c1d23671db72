* pvr_tdpl_inv_1: TDPL dual-rail inverter, schematic written by hand
* Y = DISCHARGE | (EVAL & A_N), Y_N = DISCHARGE | (EVAL & A)

.subckt pvr_tdpl_inv_1 A A_N EVAL DISCHARGE Y Y_N VDD VSS

* header, two fingers
XMHA vhead DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB vhead DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* precharge
XMPC dyn EVAL vhead VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N dyn_n EVAL vhead VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* sense amplifier
XMSP dyn dyn_n vhead VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N dyn_n dyn vhead VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN dyn dyn_n top VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N dyn_n dyn top_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* always-on device between the DPDN tops
XMAO top VDD top_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* DPDN of one pair: top falls for A_N, top_n for A
XMA_N top A_N foot VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA top_n A foot VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* footer
XMF foot EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* discharge
XMD dyn DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N dyn_n DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* output inverters
XMOP Y dyn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON Y dyn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N Y_N dyn_n VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N Y_N dyn_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

.ends pvr_tdpl_inv_1
