* creeptune: CDL of every cell (sg13_lv_nmos/pmos M devices), for LVS
* concatenated from build/cdl by creeptune.views.cdl; do not edit

* ct_csinv_x1 (csinv) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_csinv_x1 A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1 ZN A n1 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MNS1 n1 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP1 ZN A p1 VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MPS1 p1 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MN2 Z AN n2 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MNS2 n2 VBN VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP2 Z AN p2 VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MPS2 p2 VBP VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_fill_1 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_1 VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ENDS

* ct_fill_2 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_2 VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ENDS

* ct_fill_4 (fill) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_fill_4 VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ENDS

* ct_tap (tap) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tap VBN VBP VDD VSS
*.PININFO VBN:I VBP:I VDD:B VSS:B
.ENDS

* ct_tieh (tie) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tieh Z VBN VBP VDD VSS
*.PININFO Z:O VBN:I VBP:I VDD:B VSS:B
MN x x VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
MP Z x VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
.ENDS

* ct_tiel (tie) -- CDL for LVS, M devices sg13_lv_nmos/pmos d g s b
* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)

.SUBCKT ct_tiel Z VBN VBP VDD VSS
*.PININFO Z:O VBN:I VBP:I VDD:B VSS:B
MP y y VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MN Z y VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
.ENDS
