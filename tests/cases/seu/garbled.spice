* =============================================================================
* garbled.spice          rh_dlhq_1 with a transistor short of nodes
* =============================================================================
* rh_dlhq_1, extracted by Magic
.subckt rh_dlhq_1 D GATE Q VDD VSS
X0 clk_p clk_n VDD VDD sg13_lv_pmos ad=0.4746p pd=2.81u as=0.26145p ps=1.67u w=0.84u l=0.13u pre_layout=0
X1 Q lb VSS VSS sg13_lv_nmos ad=0.4181p pd=2.61u as=0.24955p ps=1.795u w=0.74u l=0.13u pre_layout=0
X2 ld clk_p d_n VSS sg13_lv_nmos ad=57f pd=0.68u as=0.237p ps=2.18u w=0.3u l=0.13u pre_layout=0
X3 VSS ld lc VSS sg13_lv_nmos ad=0.24955p pd=1.795u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 VSS la ld VSS sg13_lv_nmos ad=0.237p pd=2.18u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 VDD lb lc VDD sg13_lv_pmos ad=0.3284p pd=2.175u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 VDD lc ld VDD sg13_lv_pmos ad=0.237p pd=2.18u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 d_n D VDD VDD sg13_lv_pmos ad=0.6328p pd=3.37u as=0.3284p ps=2.175u w=1.12u l=0.13u pre_layout=0
X8 lb clk_p d_n VSS sg13_lv_nmos ad=57f pd=0.68u as=0.2288p ps=1.695u w=0.3u l=0.13u pre_layout=0
X9 lc clk_p d_p VSS sg13_lv_nmos ad=57f pd=0.68u as=0.2703p ps=1.895u w=0.3u l=0.13u pre_layout=0
X10 VSS GATE clk_n VSS sg13_lv_nmos ad=0.17637p pd=1.38u as=0.1695p ps=1.73u w=0.3u l=0.13u pre_layout=0
X11 clk_p clk_n VSS VSS sg13_lv_nmos ad=0.31075p pd=2.23u as=0.17637p ps=1.38u w=0.55u l=0.13u pre_layout=0
X12 VSS lc lb VSS sg13_lv_nmos ad=0.2703p pd=1.895u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X13 VDD la lb VDD sg13_lv_pmos ad=0.2205p pd=1.655u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 la clk_p sg13_lv_nmos ad=57f pd=0.68u as=0.237p ps=2.18u w=0.3u l=0.13u pre_layout=0
X15 d_n D VSS VSS sg13_lv_nmos ad=0.2288p pd=1.695u as=0.2288p ps=1.695u w=0.64u l=0.13u pre_layout=0
X16 d_p d_n VSS VSS sg13_lv_nmos ad=0.2703p pd=1.895u as=0.2703p ps=1.895u w=0.84u l=0.13u pre_layout=0
X17 VSS lb la VSS sg13_lv_nmos ad=0.2288p pd=1.695u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X18 VDD ld la VDD sg13_lv_pmos ad=0.3284p pd=2.175u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X19 VDD GATE clk_n VDD sg13_lv_pmos ad=0.26145p pd=1.67u as=0.2373p ps=1.97u w=0.42u l=0.13u pre_layout=0
X20 d_p d_n VDD VDD sg13_lv_pmos ad=0.339p pd=2.33u as=0.2205p ps=1.655u w=0.6u l=0.13u pre_layout=0
X21 Q lb VDD VDD sg13_lv_pmos ad=0.6328p pd=3.37u as=0.3284p ps=2.175u w=1.12u l=0.13u pre_layout=0
Cw0 D VDD 1.8085e-16
Cw1 D VSS 1.7124e-16
Cw2 D clk_n 2.86e-18
Cw3 D clk_p 8.13e-18
Cw4 D d_n 3.8909e-16
Cw5 D d_p 4.86e-18
Cw6 D la 4.621e-17
Cw7 D lb 3.673e-17
Cw8 D ld 5.099e-17
Cw9 GATE VDD 2.2069e-16
Cw10 GATE VSS 2.1151e-16
Cw11 GATE clk_n 4.4585e-16
Cw12 GATE clk_p 4.756e-17
Cw13 Q VDD 9.435e-17
Cw14 Q VSS 6.934e-17
Cw15 Q clk_p 1.313e-17
Cw16 Q d_n 2.444e-17
Cw17 Q la 6.83e-18
Cw18 Q lb 9.116e-17
Cw19 Q lc 3.313e-17
Cw20 Q ld 6.52e-17
Cw21 VDD VSS 6.9379e-16
Cw22 VDD clk_n 2.2099e-16
Cw23 VDD clk_p 1.8873e-16
Cw24 VDD d_n 2.1573e-16
Cw25 VDD d_p 1.1422e-16
Cw26 VDD la 3.4478e-16
Cw27 VDD lb 4.5103e-16
Cw28 VDD lc 3.7508e-16
Cw29 VDD ld 5.8037e-16
Cw30 VSS clk_n 4.5048e-16
Cw31 VSS clk_p 1.13156e-15
Cw32 VSS d_n 3.1006e-16
Cw33 VSS d_p 2.3084e-16
Cw34 VSS la 3.5769e-16
Cw35 VSS lb 3.8473e-16
Cw36 VSS lc 3.6257e-16
Cw37 VSS ld 6.4664e-16
Cw38 clk_n clk_p 1.1899e-16
Cw39 clk_n d_p 1.565e-17
Cw40 clk_n la 8.98e-18
Cw41 clk_n lb 4.79e-18
Cw42 clk_n ld 1.87e-18
Cw43 clk_p d_n 4.729e-16
Cw44 clk_p d_p 1.36529e-15
Cw45 clk_p la 1.6899e-16
Cw46 clk_p lb 1.1981e-16
Cw47 clk_p lc 1.0927e-16
Cw48 clk_p ld 1.1172e-16
Cw49 d_n d_p 6.0169e-16
Cw50 d_n la 1.1464e-15
Cw51 d_n lb 1.862e-16
Cw52 d_n lc 2.0083e-16
Cw53 d_n ld 8.966e-17
Cw54 d_p la 1.4353e-16
Cw55 d_p lb 4.501e-17
Cw56 d_p lc 1.7043e-16
Cw57 d_p ld 5.66e-18
Cw58 la lb 1.53974e-15
Cw59 la lc 3.9959e-16
Cw60 la ld 1.6467e-16
Cw61 lb lc 8.1881e-16
Cw62 lb ld 5.0985e-16
Cw63 lc ld 1.17953e-15
.ends rh_dlhq_1
