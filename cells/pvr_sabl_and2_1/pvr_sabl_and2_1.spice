* pvr_sabl_and2_1: SABL reference AND/NAND gate, schematic written by hand
* Y = CLK & A & B, Y_N = CLK & (B_N | (A_N & B)), which is A_N | B_N for valid inputs

.subckt pvr_sabl_and2_1 A A_N B B_N CLK Y Y_N VDD VSS

* precharge
XMPC dyn CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N dyn_n CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* sense amplifier
XMSP dyn dyn_n VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N dyn_n dyn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN dyn dyn_n top VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N dyn_n dyn top_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* always-on device between the DPDN tops
XMAO top VDD top_n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* DPDN: top falls for A & B, top_n for B_N | (A_N & B)
XMA top A mid VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB mid B foot VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N top_n A_N mid VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N top_n B_N foot VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* footer
XMF foot CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* output inverters
XMOP Y dyn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON Y dyn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N Y_N dyn_n VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N Y_N dyn_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

.ends pvr_sabl_and2_1
