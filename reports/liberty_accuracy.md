# Liberty tables against a fine-step reference

`python -m creeptune.checks.libref`: 24 table points (the first arc of each cell, and arcs planned from it; the point's own window) re-run at a uniform 0.5 ps step, against this characterisation run (raw_lib.json) and the committed views/lib (4 significant digits).

| quantity | worst, this run | where | worst, committed | where |
|---|---:|---|---:|---|
| cell_rise | -0.160 % | ct_diff2se_x1 A->Z typ (0.06 ns, 22 fF) | -0.184 % | ct_diff2se_x1 A->Z typ (0.06 ns, 22 fF) |
| cell_fall | -0.130 % | ct_tgmux2_x1 D0->Z fast (0.02 ns, 1 fF) | -0.151 % | ct_tgmux2_x1 D0->Z fast (0.02 ns, 1 fF) |
| rise_transition | +0.088 % | ct_pdl3_x1 A->Z m7 typ (0.02 ns, 3 fF) | +0.093 % | ct_pdl3_x1 A->Z m5 fast (0.16 ns, 9 fF) |
| fall_transition | +0.123 % | ct_pdl3_x1 A->Z m7 typ (0.02 ns, 3 fF) | +0.144 % | ct_tgmux8_x1 D5->Z typ (0.06 ns, 9 fF) |
| rise_power | +0.807 % | ct_c2mos_x1 AN->Z typ (0.02 ns, 50 fF) | +0.817 % | ct_c2mos_x1 AN->Z typ (0.02 ns, 50 fF) |
| fall_power | +0.377 % | ct_c2mos_x1 AN->Z typ (0.02 ns, 50 fF) | +0.368 % | ct_c2mos_x1 AN->Z typ (0.02 ns, 50 fF) |

Every point:

| cell | corner | slew ns | load fF | step ps | spans | quantity | reference | this run | % | committed | % |
|---|---|---:|---:|---:|---|---|---:|---:|---:|---:|---:|
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | cell_rise | 0.12953 | 0.12965 | +0.092 | 0.1297 | +0.127 |
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | cell_fall | 0.11332 | 0.11331 | -0.004 | 0.1133 | -0.015 |
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | rise_transition | 0.13057 | 0.13059 | +0.019 | 0.1306 | +0.026 |
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | fall_transition | 0.098806 | 0.098851 | +0.045 | 0.09885 | +0.045 |
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | rise_power | 3.2155 | 3.2205 | +0.157 | 3.221 | +0.173 |
| ct_csinv_x1 AN->Z | typ | 0.02 | 1 | 7.06 | yes | fall_power | 3.2281 | 3.2326 | +0.139 | 3.233 | +0.152 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | cell_rise | 2.1063 | 2.1063 | -0.000 | 2.106 | -0.014 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | cell_fall | 1.9252 | 1.9252 | -0.000 | 1.925 | -0.012 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | rise_transition | 2.3621 | 2.3622 | +0.000 | 2.362 | -0.006 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | fall_transition | 2.0639 | 2.0639 | +0.000 | 2.064 | +0.005 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | rise_power | 3.1941 | 3.1942 | +0.005 | 3.194 | -0.003 |
| ct_csinv_x1 AN->Z | slow | 1 | 50 | 10.00 | no | fall_power | 3.2701 | 3.2703 | +0.005 | 3.27 | -0.003 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | cell_rise | 0.15167 | 0.15172 | +0.035 | 0.1517 | +0.020 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | cell_fall | 0.13273 | 0.13276 | +0.017 | 0.1328 | +0.050 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | rise_transition | 0.16496 | 0.16501 | +0.031 | 0.165 | +0.027 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | fall_transition | 0.12993 | 0.12995 | +0.019 | 0.13 | +0.055 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | rise_power | 3.9462 | 3.9615 | +0.389 | 3.962 | +0.400 |
| ct_csinv_x1 AN->Z | fast | 0.02 | 3 | 9.28 | yes | fall_power | 3.996 | 4.0091 | +0.327 | 4.009 | +0.324 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | cell_rise | 0.5248 | 0.52444 | -0.070 | 0.5244 | -0.077 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | cell_fall | 0.42445 | 0.42405 | -0.095 | 0.424 | -0.106 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | rise_transition | 0.69952 | 0.69956 | +0.005 | 0.6996 | +0.011 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | fall_transition | 0.53935 | 0.5394 | +0.008 | 0.5394 | +0.009 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | rise_power | 2.8081 | 2.8307 | +0.807 | 2.831 | +0.817 |
| ct_c2mos_x1 AN->Z | typ | 0.02 | 50 | 10.00 | no | fall_power | 2.8416 | 2.8523 | +0.377 | 2.852 | +0.368 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | cell_rise | 0.12617 | 0.12615 | -0.021 | 0.1261 | -0.057 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | cell_fall | 0.12043 | 0.1204 | -0.028 | 0.1204 | -0.025 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | rise_transition | 0.10434 | 0.10443 | +0.084 | 0.1044 | +0.054 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | fall_transition | 0.089288 | 0.089334 | +0.051 | 0.08933 | +0.047 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | rise_power | 3.4263 | 3.4276 | +0.036 | 3.428 | +0.049 |
| ct_c2mos_x1 AN->Z | fast | 0.16 | 9 | 6.38 | yes | fall_power | 3.5218 | 3.5229 | +0.033 | 3.523 | +0.035 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | cell_rise | 0.049612 | 0.049605 | -0.014 | 0.04961 | -0.004 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | cell_fall | 0.061289 | 0.061285 | -0.007 | 0.06128 | -0.015 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | rise_transition | 0.015444 | 0.015454 | +0.060 | 0.01545 | +0.036 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | fall_transition | 0.017264 | 0.017267 | +0.018 | 0.01727 | +0.038 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | rise_power | 17.177 | 17.178 | +0.008 | 17.18 | +0.017 |
| ct_dly100_x1 A->Z | fast | 0.02 | 1 | 1.11 | yes | fall_power | 16.974 | 16.973 | -0.001 | 16.97 | -0.021 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | cell_rise | 0.11495 | 0.11495 | -0.002 | 0.115 | +0.040 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | cell_fall | 0.13375 | 0.13374 | -0.012 | 0.1337 | -0.041 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | rise_transition | 0.061933 | 0.061961 | +0.045 | 0.06196 | +0.043 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | fall_transition | 0.056995 | 0.057024 | +0.050 | 0.05702 | +0.043 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | rise_power | 13.888 | 13.892 | +0.023 | 13.89 | +0.012 |
| ct_dly100_x1 A->Z | typ | 0.06 | 9 | 4.09 | yes | fall_power | 13.755 | 13.757 | +0.020 | 13.76 | +0.040 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | cell_rise | 1.17 | 1.1702 | +0.011 | 1.17 | -0.004 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | cell_fall | 1.1613 | 1.1614 | +0.012 | 1.161 | -0.023 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | rise_transition | 0.074625 | 0.074679 | +0.072 | 0.07468 | +0.073 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | fall_transition | 0.070127 | 0.070154 | +0.038 | 0.07015 | +0.033 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | rise_power | 23.758 | 23.762 | +0.016 | 23.76 | +0.009 |
| ct_dly800_x1 A->Z | slow | 1 | 1 | 5.02 | yes | fall_power | 23.64 | 23.644 | +0.017 | 23.64 | -0.001 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | cell_rise | 0.77473 | 0.77477 | +0.006 | 0.7748 | +0.009 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | cell_fall | 0.77978 | 0.77986 | +0.010 | 0.7799 | +0.016 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | rise_transition | 0.072288 | 0.072343 | +0.075 | 0.07234 | +0.071 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | fall_transition | 0.065661 | 0.065708 | +0.072 | 0.06571 | +0.075 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | rise_power | 29.917 | 29.926 | +0.030 | 29.93 | +0.043 |
| ct_dly800_x1 A->Z | typ | 0.02 | 3 | 4.48 | yes | fall_power | 29.709 | 29.716 | +0.022 | 29.72 | +0.036 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | cell_rise | 0.064573 | 0.06457 | -0.004 | 0.06457 | -0.004 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | cell_fall | 0.09566 | 0.095652 | -0.009 | 0.09565 | -0.010 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | rise_transition | 0.019156 | 0.019162 | +0.030 | 0.01916 | +0.019 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | fall_transition | 0.027135 | 0.027147 | +0.044 | 0.02715 | +0.055 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | rise_power | 12.167 | 12.171 | +0.035 | 12.17 | +0.029 |
| ct_se2diff_x4 A->Z | slow | 0.02 | 1 | 1.37 | yes | fall_power | 11.773 | 11.771 | -0.016 | 11.77 | -0.025 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | cell_rise | 0.18544 | 0.18514 | -0.160 | 0.1851 | -0.184 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | cell_fall | 0.18932 | 0.1892 | -0.061 | 0.1892 | -0.062 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | rise_transition | 0.1862 | 0.18632 | +0.064 | 0.1863 | +0.052 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | fall_transition | 0.1761 | 0.17615 | +0.027 | 0.1761 | +0.001 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | rise_power | 5.4632 | 5.4791 | +0.292 | 5.479 | +0.290 |
| ct_diff2se_x1 A->Z | typ | 0.06 | 22 | 10.00 | no | fall_power | 5.3785 | 5.3945 | +0.298 | 5.395 | +0.307 |
| ct_tgmux2_x1 D0->Z | fast | 0.02 | 1 | 1.36 | yes | cell_rise | 0.010959 | 0.010952 | -0.066 | 0.01095 | -0.084 |
| ct_tgmux2_x1 D0->Z | fast | 0.02 | 1 | 1.36 | yes | cell_fall | 0.011077 | 0.011062 | -0.130 | 0.01106 | -0.151 |
| ct_tgmux2_x1 D0->Z | fast | 0.02 | 1 | 1.36 | yes | rise_transition | 0.025733 | 0.025729 | -0.017 | 0.02573 | -0.013 |
| ct_tgmux2_x1 D0->Z | fast | 0.02 | 1 | 1.36 | yes | fall_transition | 0.020161 | 0.020152 | -0.041 | 0.02015 | -0.053 |
| ct_tgmux2_x1 D0->Z | typ | 0.16 | 3 | 2.83 | yes | cell_rise | 0.041299 | 0.041284 | -0.037 | 0.04128 | -0.046 |
| ct_tgmux2_x1 D0->Z | typ | 0.16 | 3 | 2.83 | yes | cell_fall | 0.042327 | 0.042312 | -0.035 | 0.04231 | -0.041 |
| ct_tgmux2_x1 D0->Z | typ | 0.16 | 3 | 2.83 | yes | rise_transition | 0.17496 | 0.17496 | +0.002 | 0.175 | +0.022 |
| ct_tgmux2_x1 D0->Z | typ | 0.16 | 3 | 2.83 | yes | fall_transition | 0.15447 | 0.15447 | +0.001 | 0.1545 | +0.022 |
| ct_tgmux8_x1 D0->Z | slow | 1 | 50 | 20.00 | no | cell_rise | 0.98941 | 0.98939 | -0.002 | 0.9894 | -0.001 |
| ct_tgmux8_x1 D0->Z | slow | 1 | 50 | 20.00 | no | cell_fall | 0.89406 | 0.89404 | -0.003 | 0.894 | -0.007 |
| ct_tgmux8_x1 D0->Z | slow | 1 | 50 | 20.00 | no | rise_transition | 1.7377 | 1.7376 | -0.006 | 1.738 | +0.015 |
| ct_tgmux8_x1 D0->Z | slow | 1 | 50 | 20.00 | no | fall_transition | 1.0669 | 1.0671 | +0.011 | 1.067 | +0.005 |
| ct_tgmux8_x1 D0->Z | typ | 0.02 | 3 | 7.94 | yes | cell_rise | 0.14168 | 0.14163 | -0.031 | 0.1416 | -0.055 |
| ct_tgmux8_x1 D0->Z | typ | 0.02 | 3 | 7.94 | yes | cell_fall | 0.10833 | 0.10824 | -0.086 | 0.1082 | -0.122 |
| ct_tgmux8_x1 D0->Z | typ | 0.02 | 3 | 7.94 | yes | rise_transition | 0.21222 | 0.21219 | -0.011 | 0.2122 | -0.007 |
| ct_tgmux8_x1 D0->Z | typ | 0.02 | 3 | 7.94 | yes | fall_transition | 0.10976 | 0.10982 | +0.051 | 0.1098 | +0.037 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | cell_rise | 0.78137 | 0.78132 | -0.006 | 0.7813 | -0.009 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | cell_fall | 0.66503 | 0.66503 | +0.000 | 0.665 | -0.005 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | rise_transition | 0.032756 | 0.032785 | +0.087 | 0.03278 | +0.072 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | fall_transition | 0.028247 | 0.02827 | +0.082 | 0.02827 | +0.082 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | rise_power | 63.267 | 63.28 | +0.020 | 63.28 | +0.021 |
| ct_pdl2_x1 A->Z | fast | 0.02 | 1 | 2.07 | yes | fall_power | 61.396 | 61.414 | +0.030 | 61.41 | +0.023 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | cell_rise | 1.4926 | 1.4925 | -0.005 | 1.493 | +0.029 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | cell_fall | 1.2186 | 1.2185 | -0.005 | 1.219 | +0.035 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | rise_transition | 0.082201 | 0.082262 | +0.074 | 0.08226 | +0.072 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | fall_transition | 0.066747 | 0.066815 | +0.102 | 0.06681 | +0.095 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | rise_power | 37.065 | 37.066 | +0.004 | 37.07 | +0.014 |
| ct_pdl2_x1 A->Z | slow | 0.06 | 3 | 4.97 | yes | fall_power | 37 | 37 | +0.000 | 37 | -0.000 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | cell_rise | 1.8854 | 1.8855 | +0.004 | 1.886 | +0.030 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | cell_fall | 1.5827 | 1.5828 | +0.006 | 1.583 | +0.017 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | rise_transition | 0.047797 | 0.047831 | +0.070 | 0.04783 | +0.068 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | fall_transition | 0.039233 | 0.039266 | +0.086 | 0.03927 | +0.095 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | rise_power | 94.283 | 94.301 | +0.019 | 94.3 | +0.018 |
| ct_pdl3_x1 A->Z | typ | 0.02 | 3 | 2.90 | yes | fall_power | 92.882 | 92.901 | +0.020 | 92.9 | +0.019 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | cell_rise | 3.0278 | 3.0279 | +0.005 | 3.028 | +0.008 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | cell_fall | 2.6098 | 2.61 | +0.007 | 2.61 | +0.007 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | rise_transition | 0.44805 | 0.44808 | +0.008 | 0.4481 | +0.012 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | fall_transition | 0.39889 | 0.39893 | +0.010 | 0.3989 | +0.004 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | rise_power | 74.245 | 74.251 | +0.009 | 74.25 | +0.007 |
| ct_pdl3_x1 A->Z | slow | 1 | 50 | 10.00 | no | fall_power | 74.202 | 74.208 | +0.008 | 74.21 | +0.011 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | cell_rise | 1.3201 | 1.3202 | +0.009 | 1.32 | -0.004 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | cell_fall | 1.1596 | 1.1598 | +0.015 | 1.16 | +0.036 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | rise_transition | 0.027451 | 0.027467 | +0.057 | 0.02747 | +0.068 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | fall_transition | 0.023465 | 0.023483 | +0.077 | 0.02348 | +0.063 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | rise_power | 123.04 | 123.1 | +0.048 | 123.1 | +0.047 |
| ct_pdl3_x1 A->Z | fast | 0.06 | 1 | 1.68 | yes | fall_power | 120.44 | 120.5 | +0.053 | 120.5 | +0.049 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | cell_rise | 3.6169 | 3.6179 | +0.029 | 3.618 | +0.030 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | cell_fall | 3.2867 | 3.2878 | +0.035 | 3.288 | +0.041 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | rise_transition | 0.044644 | 0.044683 | +0.088 | 0.04468 | +0.080 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | fall_transition | 0.037472 | 0.037518 | +0.123 | 0.03752 | +0.128 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | rise_power | 93.608 | 93.633 | +0.027 | 93.63 | +0.024 |
| ct_pdl3_x1 A->Z m7 | typ | 0.02 | 3 | 2.78 | yes | fall_power | 92.668 | 92.693 | +0.027 | 92.69 | +0.024 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | cell_rise | 2.2921 | 2.2934 | +0.058 | 2.293 | +0.041 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | cell_fall | 2.1224 | 2.1237 | +0.064 | 2.124 | +0.076 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | rise_transition | 0.047016 | 0.047057 | +0.086 | 0.04706 | +0.093 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | fall_transition | 0.041699 | 0.041744 | +0.107 | 0.04174 | +0.098 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | rise_power | 121.88 | 121.96 | +0.060 | 122 | +0.097 |
| ct_pdl3_x1 A->Z m5 | fast | 0.16 | 9 | 3.21 | yes | fall_power | 119.77 | 119.84 | +0.062 | 119.8 | +0.025 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | cell_rise | 2.6398 | 2.6399 | +0.006 | 2.64 | +0.009 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | cell_fall | 2.322 | 2.3221 | +0.006 | 2.322 | -0.000 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | rise_transition | 0.081323 | 0.08134 | +0.022 | 0.08134 | +0.021 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | fall_transition | 0.06594 | 0.066006 | +0.100 | 0.06601 | +0.106 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | rise_power | 37.151 | 37.153 | +0.004 | 37.15 | -0.003 |
| ct_pdl2_x1 A->Z m3 | slow | 0.4 | 3 | 4.91 | yes | fall_power | 37.211 | 37.213 | +0.004 | 37.21 | -0.003 |
| ct_tgmux8_x1 D5->Z | typ | 0.06 | 9 | 12.97 | yes | cell_rise | 0.19112 | 0.19105 | -0.038 | 0.1911 | -0.012 |
| ct_tgmux8_x1 D5->Z | typ | 0.06 | 9 | 12.97 | yes | cell_fall | 0.14905 | 0.14891 | -0.092 | 0.1489 | -0.100 |
| ct_tgmux8_x1 D5->Z | typ | 0.06 | 9 | 12.97 | yes | rise_transition | 0.28298 | 0.28306 | +0.030 | 0.2831 | +0.044 |
| ct_tgmux8_x1 D5->Z | typ | 0.06 | 9 | 12.97 | yes | fall_transition | 0.14679 | 0.14696 | +0.119 | 0.147 | +0.144 |
