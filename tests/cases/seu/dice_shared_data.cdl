* Test case: esthold_dicelat_1 with one data net for x1 and x3 and one for x2 and x4, as first drawn
* Its data_b inverter cannot pull x2 and x4 over while GATE is high, so a falling D does not pass.
.SUBCKT dice_shared_data Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
Minvert2_n data_b D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Minvert2_p data_b D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mrestore1_n data data_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mrestore1_p data data_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mclk1_n gp1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclk1_p gp1 GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mclk2_n gp2 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclk2_p gp2 GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mclk3_n gp3 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclk3_p gp3 GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mclk4_n gp4 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclk4_p gp4 GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ns1 x1 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns2 x2 x3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns3 x3 x4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns4 x4 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ps1 x1 x4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps2 x2 x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps3 x3 x2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps4 x4 x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na1 x1 GATE data VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_pa1 x1 gp1 data VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na2 x2 GATE data_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_pa2 x2 gp2 data_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na3 x3 GATE data VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_pa3 x3 gp3 data VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na4 x4 GATE data_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_pa4 x4 gp4 data_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mout_n Q x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Mout_p Q x2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
