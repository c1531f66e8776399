* creeptune: CDL of every cell (sg13_lv_nmos/pmos M devices), for LVS
* concatenated from build/cdl by creeptune.views.cdl; do not edit

* ct_c2mos_x1 (c2mos) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_c2mos_x1 A AN CLK CLKB Z ZN VDD VSS
*.PININFO A:I AN:I CLK:I CLKB:I Z:O ZN:O VDD:B VSS:B
MN1 ZN A n1 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNC1 n1 CLK VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MP1 ZN A p1 VDD sg13_lv_pmos W=0.65u L=0.13u ng=1 m=1
MPC1 p1 CLKB VDD VDD sg13_lv_pmos W=0.65u L=0.13u ng=1 m=1
MN2 Z AN n2 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNC2 n2 CLK VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MP2 Z AN p2 VDD sg13_lv_pmos W=0.65u L=0.13u ng=1 m=1
MPC2 p2 CLKB VDD VDD sg13_lv_pmos W=0.65u L=0.13u ng=1 m=1
.ENDS

* ct_c2mos_x2 (c2mos) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_c2mos_x2 A AN CLK CLKB Z ZN VDD VSS
*.PININFO A:I AN:I CLK:I CLKB:I Z:O ZN:O VDD:B VSS:B
MN1 ZN A n1 VSS sg13_lv_nmos W=0.79u L=0.13u ng=1 m=1
MNC1 n1 CLK VSS VSS sg13_lv_nmos W=0.79u L=0.13u ng=1 m=1
MP1 ZN A p1 VDD sg13_lv_pmos W=1.28u L=0.13u ng=1 m=1
MPC1 p1 CLKB VDD VDD sg13_lv_pmos W=1.28u L=0.13u ng=1 m=1
MN2 Z AN n2 VSS sg13_lv_nmos W=0.79u L=0.13u ng=1 m=1
MNC2 n2 CLK VSS VSS sg13_lv_nmos W=0.79u L=0.13u ng=1 m=1
MP2 Z AN p2 VDD sg13_lv_pmos W=1.28u L=0.13u ng=1 m=1
MPC2 p2 CLKB VDD VDD sg13_lv_pmos W=1.28u L=0.13u ng=1 m=1
.ENDS

* ct_csinv_x1 (csinv) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_csinv_x1 A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1 ZN A n1 VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MNS1 n1 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.15u ng=1 m=1
MP1 ZN A p1 VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MPS1 p1 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.15u ng=1 m=1
MN2 Z AN n2 VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MNS2 n2 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.15u ng=1 m=1
MP2 Z AN p2 VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MPS2 p2 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.15u ng=1 m=1
.ENDS

* ct_csinv_x2 (csinv) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_csinv_x2 A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1_0 ZN A h1n0 VSS sg13_lv_nmos W=0.53u L=0.13u ng=1 m=1
MNS1_0 h1n0 VBN VSS VSS sg13_lv_nmos W=0.53u L=0.15u ng=1 m=1
MP1_0 ZN A h1p0 VDD sg13_lv_pmos W=0.74u L=0.13u ng=1 m=1
MPS1_0 h1p0 VBP VDD VDD sg13_lv_pmos W=0.74u L=0.15u ng=1 m=1
MN1_1 ZN A h1n1 VSS sg13_lv_nmos W=0.53u L=0.13u ng=1 m=1
MNS1_1 h1n1 VBN VSS VSS sg13_lv_nmos W=0.53u L=0.15u ng=1 m=1
MP1_1 ZN A h1p1 VDD sg13_lv_pmos W=0.74u L=0.13u ng=1 m=1
MPS1_1 h1p1 VBP VDD VDD sg13_lv_pmos W=0.74u L=0.15u ng=1 m=1
MN2_0 Z AN h2n0 VSS sg13_lv_nmos W=0.53u L=0.13u ng=1 m=1
MNS2_0 h2n0 VBN VSS VSS sg13_lv_nmos W=0.53u L=0.15u ng=1 m=1
MP2_0 Z AN h2p0 VDD sg13_lv_pmos W=0.74u L=0.13u ng=1 m=1
MPS2_0 h2p0 VBP VDD VDD sg13_lv_pmos W=0.74u L=0.15u ng=1 m=1
MN2_1 Z AN h2n1 VSS sg13_lv_nmos W=0.53u L=0.13u ng=1 m=1
MNS2_1 h2n1 VBN VSS VSS sg13_lv_nmos W=0.53u L=0.15u ng=1 m=1
MP2_1 Z AN h2p1 VDD sg13_lv_pmos W=0.74u L=0.13u ng=1 m=1
MPS2_1 h2p1 VBP VDD VDD sg13_lv_pmos W=0.74u L=0.15u ng=1 m=1
.ENDS

* ct_csinv_x4 (csinv) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_csinv_x4 A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1_0 ZN A h1n0 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS1_0 h1n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP1_0 ZN A h1p0 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS1_0 h1p0 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN1_1 ZN A h1n1 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS1_1 h1n1 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP1_1 ZN A h1p1 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS1_1 h1p1 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN1_2 ZN A h1n2 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS1_2 h1n2 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP1_2 ZN A h1p2 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS1_2 h1p2 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN1_3 ZN A h1n3 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS1_3 h1n3 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP1_3 ZN A h1p3 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS1_3 h1p3 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN2_0 Z AN h2n0 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS2_0 h2n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP2_0 Z AN h2p0 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS2_0 h2p0 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN2_1 Z AN h2n1 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS2_1 h2n1 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP2_1 Z AN h2p1 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS2_1 h2p1 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN2_2 Z AN h2n2 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS2_2 h2n2 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP2_2 Z AN h2p2 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS2_2 h2p2 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
MN2_3 Z AN h2n3 VSS sg13_lv_nmos W=0.52u L=0.16u ng=1 m=1
MNS2_3 h2n3 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MP2_3 Z AN h2p3 VDD sg13_lv_pmos W=0.85u L=0.16u ng=1 m=1
MPS2_3 h2p3 VBP VDD VDD sg13_lv_pmos W=0.85u L=0.13u ng=1 m=1
.ENDS

* ct_diff2se_x1 (diff2se) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_diff2se_x1 A AN Z VDD VSS
*.PININFO A:I AN:I Z:O VDD:B VSS:B
MNA_0 XN A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPA_0 XN A VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNAN_0 X AN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPAN_0 X AN VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNZ_0 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_diff2se_x2 (diff2se) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_diff2se_x2 A AN Z VDD VSS
*.PININFO A:I AN:I Z:O VDD:B VSS:B
MNA_0 XN A VSS VSS sg13_lv_nmos W=0.9u L=0.13u ng=1 m=1
MPA_0 XN A VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNAN_0 X AN VSS VSS sg13_lv_nmos W=0.9u L=0.13u ng=1 m=1
MPAN_0 X AN VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNZ_0 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_1 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_1 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_diff2se_x4 (diff2se) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_diff2se_x4 A AN Z VDD VSS
*.PININFO A:I AN:I Z:O VDD:B VSS:B
MNA_0 XN A VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPA_0 XN A VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNAN_0 X AN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPAN_0 X AN VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNZ_0 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_1 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_1 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_2 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_2 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_3 Z XN VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_3 Z XN VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_dly100_x1 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly100_x1 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNP1_1 p1 A p1n1 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_1 p1n1 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPP1_1 p1 A p1p1 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP1_1 p1p1 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNP1_2 p1 A p1n2 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_2 p1n2 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPP1_2 p1 A p1p2 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP1_2 p1p2 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNQ1_1 q1 AN q1n1 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_1 q1n1 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPQ1_1 q1 AN q1p1 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ1_1 q1p1 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNQ1_2 q1 AN q1n2 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_2 q1n2 VBN VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPQ1_2 q1 AN q1p2 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ1_2 q1p2 VBP VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNO_0 Z p1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z p1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_dly100_x2 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly100_x2 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNP1_1 p1 A p1n1 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_1 p1n1 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_1 p1 A p1p1 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_1 p1p1 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNP1_2 p1 A p1n2 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_2 p1n2 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_2 p1 A p1p2 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_2 p1p2 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNP1_3 p1 A p1n3 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_3 p1n3 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_3 p1 A p1p3 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_3 p1p3 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNP1_4 p1 A p1n4 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_4 p1n4 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_4 p1 A p1p4 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_4 p1p4 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNP1_5 p1 A p1n5 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_5 p1n5 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPP1_5 p1 A p1p5 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSP1_5 p1p5 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_1 q1 AN q1n1 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_1 q1n1 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_1 q1 AN q1p1 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_1 q1p1 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_2 q1 AN q1n2 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_2 q1n2 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_2 q1 AN q1p2 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_2 q1p2 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_3 q1 AN q1n3 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_3 q1n3 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_3 q1 AN q1p3 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_3 q1p3 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_4 q1 AN q1n4 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_4 q1n4 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_4 q1 AN q1p4 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_4 q1p4 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_5 q1 AN q1n5 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_5 q1n5 VBN VSS VSS sg13_lv_nmos W=1.26u L=0.13u ng=1 m=1
MPQ1_5 q1 AN q1p5 VDD sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MPSQ1_5 q1p5 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNO_0 Z p1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z p1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO_1 Z p1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_1 Z p1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_dly200_x1 (quietdly) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly200_x1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MNI_0 N1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPI_0 N1 A VDD VDD sg13_lv_pmos W=0.25u L=0.13u ng=1 m=1
MNO_0 Z N1 VSS VSS sg13_lv_nmos W=0.17u L=0.37u ng=1 m=1
MPO_0 Z N1 VDD VDD sg13_lv_pmos W=0.2u L=0.13u ng=1 m=1
.ENDS

* ct_dly200_x2 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly200_x2 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=1.1u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=1.1u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=1.34u L=0.13u ng=1 m=1
MNO_0 Z p1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z p1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO_1 Z p1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_1 Z p1 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_dly400_x1 (quietdly) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly400_x1 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 N1 A in0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNSI_0 in0 VBN VSS VSS sg13_lv_nmos W=0.63u L=0.74u ng=1 m=1
MPI_0 N1 A ip0 VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPSI_0 ip0 VBP VDD VDD sg13_lv_pmos W=0.7u L=0.74u ng=1 m=1
MNO_0 Z N1 VSS VSS sg13_lv_nmos W=0.16u L=0.38u ng=1 m=1
MPO_0 Z N1 VDD VDD sg13_lv_pmos W=0.18u L=0.17u ng=1 m=1
.ENDS

* ct_dly400_x2 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly400_x2 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=0.7u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNP2_0 p2 p1 p2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSP2_0 p2n0 VBN VSS VSS sg13_lv_nmos W=0.7u L=0.13u ng=1 m=1
MPP2_0 p2 p1 p2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSP2_0 p2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=0.7u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQ2_0 q2 q1 q2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQ2_0 q2n0 VBN VSS VSS sg13_lv_nmos W=0.7u L=0.13u ng=1 m=1
MPQ2_0 q2 q1 q2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQ2_0 q2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNO_0 Z q2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z q2 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO_1 Z q2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_1 Z q2 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_dly800_x1 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly800_x1 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNP2_0 p2 p1 p2n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSP2_0 p2n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPP2_0 p2 p1 p2p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSP2_0 p2p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNP3_0 p3 p2 p3n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSP3_0 p3n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPP3_0 p3 p2 p3p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSP3_0 p3p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNP4_0 p4 p3 p4n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSP4_0 p4n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPP4_0 p4 p3 p4p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSP4_0 p4p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQ2_0 q2 q1 q2n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSQ2_0 q2n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQ2_0 q2 q1 q2p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSQ2_0 q2p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQ3_0 q3 q2 q3n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSQ3_0 q3n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQ3_0 q3 q2 q3p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSQ3_0 q3p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQ4_0 q4 q3 q4n0 VSS sg13_lv_nmos W=0.45u L=0.13u ng=1 m=1
MNSQ4_0 q4n0 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQ4_0 q4 q3 q4p0 VDD sg13_lv_pmos W=0.7u L=0.13u ng=1 m=1
MPSQ4_0 q4p0 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO_0 Z q4 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z q4 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_dly800_x2 (holdfix) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_dly800_x2 A Z VBN VBP VDD VSS
*.PININFO A:I Z:O VBN:I VBP:I VDD:B VSS:B
MNI_0 AN A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MPI_0 AN A VDD VDD sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
MNP1_0 p1 A p1n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSP1_0 p1n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPP1_0 p1 A p1p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSP1_0 p1p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNP2_0 p2 p1 p2n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSP2_0 p2n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPP2_0 p2 p1 p2p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSP2_0 p2p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNP3_0 p3 p2 p3n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSP3_0 p3n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPP3_0 p3 p2 p3p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSP3_0 p3p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNP4_0 p4 p3 p4n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSP4_0 p4n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPP4_0 p4 p3 p4p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSP4_0 p4p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNQ1_0 q1 AN q1n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSQ1_0 q1n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPQ1_0 q1 AN q1p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSQ1_0 q1p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNQ2_0 q2 q1 q2n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSQ2_0 q2n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPQ2_0 q2 q1 q2p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSQ2_0 q2p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNQ3_0 q3 q2 q3n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSQ3_0 q3n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPQ3_0 q3 q2 q3p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSQ3_0 q3p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNQ4_0 q4 q3 q4n0 VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1
MNSQ4_0 q4n0 VBN VSS VSS sg13_lv_nmos W=0.52u L=0.13u ng=1 m=1
MPQ4_0 q4 q3 q4p0 VDD sg13_lv_pmos W=0.59u L=0.13u ng=1 m=1
MPSQ4_0 q4p0 VBP VDD VDD sg13_lv_pmos W=0.82u L=0.13u ng=1 m=1
MNO_0 Z q4 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_0 Z q4 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO_1 Z q4 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO_1 Z q4 VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_fill2_1 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill2_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_fill2_2 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill2_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_fill2_4 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill2_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_fill_1 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_fill_2 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_fill_4 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_pdl2_x1 (pdl) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_pdl2_x1 A S0 S0B S1 S1B Z VBN VBP VDD VSS
*.PININFO A:I S0:I S0B:I S1:I S1B:I Z:O VBN:I VBP:I VDD:B VSS:B
MNC0_1_0 c0_1 A c0_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC0_1_0 c0_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC0_1_0 c0_1 A c0_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC0_1_0 c0_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC0_2_0 c0_2 c0_1 c0_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC0_2_0 c0_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC0_2_0 c0_2 c0_1 c0_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC0_2_0 c0_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK0b1 K0n1 S1B c0_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK0b1 K0p1 S1 c0_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK0b0 Y S0B K0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK0b0 Y S0 K0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC1_1_0 c1_1 c0_2 c1_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC1_1_0 c1_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC1_1_0 c1_1 c0_2 c1_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC1_1_0 c1_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC1_2_0 c1_2 c1_1 c1_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC1_2_0 c1_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC1_2_0 c1_2 c1_1 c1_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC1_2_0 c1_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK1b1 K1n1 S1B c1_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK1b1 K1p1 S1 c1_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK1b0 Y S0 K1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK1b0 Y S0B K1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC2_1_0 c2_1 c1_2 c2_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC2_1_0 c2_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC2_1_0 c2_1 c1_2 c2_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC2_1_0 c2_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC2_2_0 c2_2 c2_1 c2_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC2_2_0 c2_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC2_2_0 c2_2 c2_1 c2_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC2_2_0 c2_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK2b1 K2n1 S1 c2_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK2b1 K2p1 S1B c2_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK2b0 Y S0B K2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK2b0 Y S0 K2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC3_1_0 c3_1 c2_2 c3_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC3_1_0 c3_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC3_1_0 c3_1 c2_2 c3_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC3_1_0 c3_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNC3_2_0 c3_2 c3_1 c3_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSC3_2_0 c3_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC3_2_0 c3_2 c3_1 c3_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSC3_2_0 c3_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK3b1 K3n1 S1 c3_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK3b1 K3p1 S1B c3_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNK3b0 Y S0 K3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPK3b0 Y S0B K3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNO1_0 yb Y VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO1_0 yb Y VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNO2_0 Z yb VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPO2_0 Z yb VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_pdl3_x1 (pdl) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_pdl3_x1 A S0 S0B S1 S1B S2 S2B Z VBN VBP VDD VSS
*.PININFO A:I S0:I S0B:I S1:I S1B:I S2:I S2B:I Z:O VBN:I VBP:I VDD:B VSS:B
MNFC0_1_0 fc0_1 A fc0_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC0_1_0 fc0_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC0_1_0 fc0_1 A fc0_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC0_1_0 fc0_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC0_2_0 fc0_2 fc0_1 fc0_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC0_2_0 fc0_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC0_2_0 fc0_2 fc0_1 fc0_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC0_2_0 fc0_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK0b1 FK0n1 S1B fc0_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK0b1 FK0p1 S1 fc0_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK0b0 fY S0B FK0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK0b0 fY S0 FK0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC1_1_0 fc1_1 fc0_2 fc1_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC1_1_0 fc1_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC1_1_0 fc1_1 fc0_2 fc1_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC1_1_0 fc1_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC1_2_0 fc1_2 fc1_1 fc1_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC1_2_0 fc1_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC1_2_0 fc1_2 fc1_1 fc1_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC1_2_0 fc1_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK1b1 FK1n1 S1B fc1_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK1b1 FK1p1 S1 fc1_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK1b0 fY S0 FK1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK1b0 fY S0B FK1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC2_1_0 fc2_1 fc1_2 fc2_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC2_1_0 fc2_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC2_1_0 fc2_1 fc1_2 fc2_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC2_1_0 fc2_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC2_2_0 fc2_2 fc2_1 fc2_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC2_2_0 fc2_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC2_2_0 fc2_2 fc2_1 fc2_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC2_2_0 fc2_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK2b1 FK2n1 S1 fc2_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK2b1 FK2p1 S1B fc2_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK2b0 fY S0B FK2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK2b0 fY S0 FK2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC3_1_0 fc3_1 fc2_2 fc3_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC3_1_0 fc3_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC3_1_0 fc3_1 fc2_2 fc3_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC3_1_0 fc3_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFC3_2_0 fc3_2 fc3_1 fc3_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSFC3_2_0 fc3_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFC3_2_0 fc3_2 fc3_1 fc3_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSFC3_2_0 fc3_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK3b1 FK3n1 S1 fc3_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK3b1 FK3p1 S1B fc3_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFK3b0 fY S0 FK3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPFK3b0 fY S0B FK3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNFO1_0 fyb fY VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPFO1_0 fyb fY VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNFO2_0 F fyb VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPFO2_0 F fyb VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQC0_1_0 qc0_1 F qc0_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC0_1_0 qc0_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC0_1_0 qc0_1 F qc0_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC0_1_0 qc0_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC0_2_0 qc0_2 qc0_1 qc0_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC0_2_0 qc0_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC0_2_0 qc0_2 qc0_1 qc0_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC0_2_0 qc0_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQK0b0 qY S2B qc0_2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQK0b0 qY S2 qc0_2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_1_0 qc1_1 qc0_2 qc1_1n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_1_0 qc1_1n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_1_0 qc1_1 qc0_2 qc1_1p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_1_0 qc1_1p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_2_0 qc1_2 qc1_1 qc1_2n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_2_0 qc1_2n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_2_0 qc1_2 qc1_1 qc1_2p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_2_0 qc1_2p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_3_0 qc1_3 qc1_2 qc1_3n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_3_0 qc1_3n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_3_0 qc1_3 qc1_2 qc1_3p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_3_0 qc1_3p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_4_0 qc1_4 qc1_3 qc1_4n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_4_0 qc1_4n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_4_0 qc1_4 qc1_3 qc1_4p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_4_0 qc1_4p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_5_0 qc1_5 qc1_4 qc1_5n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_5_0 qc1_5n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_5_0 qc1_5 qc1_4 qc1_5p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_5_0 qc1_5p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_6_0 qc1_6 qc1_5 qc1_6n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_6_0 qc1_6n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_6_0 qc1_6 qc1_5 qc1_6p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_6_0 qc1_6p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_7_0 qc1_7 qc1_6 qc1_7n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_7_0 qc1_7n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_7_0 qc1_7 qc1_6 qc1_7p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_7_0 qc1_7p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_8_0 qc1_8 qc1_7 qc1_8n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_8_0 qc1_8n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_8_0 qc1_8 qc1_7 qc1_8p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_8_0 qc1_8p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_9_0 qc1_9 qc1_8 qc1_9n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_9_0 qc1_9n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_9_0 qc1_9 qc1_8 qc1_9p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_9_0 qc1_9p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQC1_10_0 qc1_10 qc1_9 qc1_10n0 VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MNSQC1_10_0 qc1_10n0 VBN VSS VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQC1_10_0 qc1_10 qc1_9 qc1_10p0 VDD sg13_lv_pmos W=0.45u L=0.13u ng=1 m=1
MPSQC1_10_0 qc1_10p0 VBP VDD VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQK1b0 qY S2 qc1_10 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPQK1b0 qY S2B qc1_10 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNQO1_0 qyb qY VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQO1_0 qyb qY VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNQO2_0 Z qyb VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPQO2_0 Z qyb VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_se2diff_x1 (se2diff) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_se2diff_x1 A Z ZN VDD VSS
*.PININFO A:I Z:O ZN:O VDD:B VSS:B
MNI_0 X A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MPI_0 X A VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNZ_0 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_0 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_0 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_se2diff_x2 (se2diff) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_se2diff_x2 A Z ZN VDD VSS
*.PININFO A:I Z:O ZN:O VDD:B VSS:B
MNI_0 X A VSS VSS sg13_lv_nmos W=0.9u L=0.13u ng=1 m=1
MPI_0 X A VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNZ_0 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_1 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_1 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_0 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_0 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_1 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_1 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_se2diff_x4 (se2diff) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_se2diff_x4 A Z ZN VDD VSS
*.PININFO A:I Z:O ZN:O VDD:B VSS:B
MNI_0 X A VSS VSS sg13_lv_nmos W=1.2u L=0.13u ng=1 m=1
MPI_0 X A VDD VDD sg13_lv_pmos W=1.3u L=0.13u ng=1 m=1
MNZ_0 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_0 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_1 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_1 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_2 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_2 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZ_3 Z X VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZ_3 Z X VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_0 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_0 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_1 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_1 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_2 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_2 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
MNZN_3 ZN A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MPZN_3 ZN A VDD VDD sg13_lv_pmos W=0.55u L=0.13u ng=1 m=1
.ENDS

* ct_tap (tap) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* ct_tgmux2_x1 (tgmux) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tgmux2_x1 D0 D0N D1 D1N S0 S0B Z ZN VDD VSS
*.PININFO D0:I D0N:I D1:I D1N:I S0:I S0B:I Z:O ZN:O VDD:B VSS:B
MNZ0b0 Z S0B D0 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ0b0 Z S0 D0 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ1b0 Z S0 D1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ1b0 Z S0B D1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN0b0 ZN S0B D0N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN0b0 ZN S0 D0N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN1b0 ZN S0 D1N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN1b0 ZN S0B D1N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
.ENDS

* ct_tgmux4_x1 (tgmux) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tgmux4_x1 D0 D0N D1 D1N D2 D2N D3 D3N S0 S0B S1 S1B Z ZN VDD VSS
*.PININFO D0:I D0N:I D1:I D1N:I D2:I D2N:I D3:I D3N:I S0:I S0B:I S1:I S1B:I Z:O ZN:O VDD:B VSS:B
MNZ0b1 Z0n1 S1B D0 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ0b1 Z0p1 S1 D0 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ0b0 Z S0B Z0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ0b0 Z S0 Z0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ1b1 Z1n1 S1B D1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ1b1 Z1p1 S1 D1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ1b0 Z S0 Z1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ1b0 Z S0B Z1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ2b1 Z2n1 S1 D2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ2b1 Z2p1 S1B D2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ2b0 Z S0B Z2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ2b0 Z S0 Z2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ3b1 Z3n1 S1 D3 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ3b1 Z3p1 S1B D3 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ3b0 Z S0 Z3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ3b0 Z S0B Z3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN0b1 ZN0n1 S1B D0N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN0b1 ZN0p1 S1 D0N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN0b0 ZN S0B ZN0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN0b0 ZN S0 ZN0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN1b1 ZN1n1 S1B D1N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN1b1 ZN1p1 S1 D1N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN1b0 ZN S0 ZN1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN1b0 ZN S0B ZN1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN2b1 ZN2n1 S1 D2N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN2b1 ZN2p1 S1B D2N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN2b0 ZN S0B ZN2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN2b0 ZN S0 ZN2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN3b1 ZN3n1 S1 D3N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN3b1 ZN3p1 S1B D3N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN3b0 ZN S0 ZN3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN3b0 ZN S0B ZN3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
.ENDS

* ct_tgmux8_x1 (tgmux) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tgmux8_x1 D0 D0N D1 D1N D2 D2N D3 D3N D4 D4N D5 D5N D6 D6N D7 D7N S0 S0B S1 S1B S2 S2B Z ZN VDD VSS
*.PININFO D0:I D0N:I D1:I D1N:I D2:I D2N:I D3:I D3N:I D4:I D4N:I D5:I D5N:I D6:I D6N:I D7:I D7N:I S0:I S0B:I S1:I S1B:I S2:I S2B:I Z:O ZN:O VDD:B VSS:B
MNZ0b1 Z0n1 S1B D0 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ0b1 Z0p1 S1 D0 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ0b0 YA S0B Z0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ0b0 YA S0 Z0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ1b1 Z1n1 S1B D1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ1b1 Z1p1 S1 D1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ1b0 YA S0 Z1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ1b0 YA S0B Z1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ2b1 Z2n1 S1 D2 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ2b1 Z2p1 S1B D2 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ2b0 YA S0B Z2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ2b0 YA S0 Z2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ3b1 Z3n1 S1 D3 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ3b1 Z3p1 S1B D3 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ3b0 YA S0 Z3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ3b0 YA S0B Z3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZF0b0 Z S2B YA VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZF0b0 Z S2 YA VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ4b1 Z4n1 S1B D4 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ4b1 Z4p1 S1 D4 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ4b0 YB S0B Z4n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ4b0 YB S0 Z4p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ5b1 Z5n1 S1B D5 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ5b1 Z5p1 S1 D5 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ5b0 YB S0 Z5n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ5b0 YB S0B Z5p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ6b1 Z6n1 S1 D6 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ6b1 Z6p1 S1B D6 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ6b0 YB S0B Z6n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ6b0 YB S0 Z6p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ7b1 Z7n1 S1 D7 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ7b1 Z7p1 S1B D7 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZ7b0 YB S0 Z7n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZ7b0 YB S0B Z7p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZF1b0 Z S2 YB VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZF1b0 Z S2B YB VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN0b1 ZN0n1 S1B D0N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN0b1 ZN0p1 S1 D0N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN0b0 YAN S0B ZN0n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN0b0 YAN S0 ZN0p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN1b1 ZN1n1 S1B D1N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN1b1 ZN1p1 S1 D1N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN1b0 YAN S0 ZN1n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN1b0 YAN S0B ZN1p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN2b1 ZN2n1 S1 D2N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN2b1 ZN2p1 S1B D2N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN2b0 YAN S0B ZN2n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN2b0 YAN S0 ZN2p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN3b1 ZN3n1 S1 D3N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN3b1 ZN3p1 S1B D3N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN3b0 YAN S0 ZN3n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN3b0 YAN S0B ZN3p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZNF0b0 ZN S2B YAN VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZNF0b0 ZN S2 YAN VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN4b1 ZN4n1 S1B D4N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN4b1 ZN4p1 S1 D4N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN4b0 YBN S0B ZN4n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN4b0 YBN S0 ZN4p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN5b1 ZN5n1 S1B D5N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN5b1 ZN5p1 S1 D5N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN5b0 YBN S0 ZN5n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN5b0 YBN S0B ZN5p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN6b1 ZN6n1 S1 D6N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN6b1 ZN6p1 S1B D6N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN6b0 YBN S0B ZN6n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN6b0 YBN S0 ZN6p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN7b1 ZN7n1 S1 D7N VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN7b1 ZN7p1 S1B D7N VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZN7b0 YBN S0 ZN7n1 VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZN7b0 YBN S0B ZN7p1 VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
MNZNF1b0 ZN S2 YBN VSS sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPZNF1b0 ZN S2B YBN VDD sg13_lv_pmos W=1u L=0.13u ng=1 m=1
.ENDS

* ct_tieh (tie) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tieh Z VDD VSS
*.PININFO Z:O VDD:B VSS:B
MN x x VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP Z x VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_tiel (tie) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tiel Z VDD VSS
*.PININFO Z:O VDD:B VSS:B
MP y y VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MN Z y VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
.ENDS
