* pvr_cel2_1: two-input Muller C-element with a keeper, schematic written by hand
* Y follows A when A == B and holds otherwise.

.subckt pvr_cel2_1 A B Y VDD VSS

* storage node n: the PMOS stack sets it for A = B = 0, the NMOS stack clears it for A = B = 1
XMP1 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMP2 n B p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN1 n A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* output inverter
XMOP Y n VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON Y n VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* keeper, a weak inverter from Y back to n that both stacks overpower
XMKP1 k1 Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMKP2 n Y k1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMKN1 n Y k2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMKN2 k2 Y k3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMKN3 k3 Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends pvr_cel2_1
