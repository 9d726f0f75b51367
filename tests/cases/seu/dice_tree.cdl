* Test case: esthold_dicelat_1 with no data net driving another: data_b1 and data_b3 from D, data2 and data4 each through an inverter of its own on D
* The fix of design review finding 28, run on the schematic only. The planner does not route it yet.
.SUBCKT dice_tree Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
Mdrive1_n data_b1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdrive1_p data_b1 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mpre2_n data_b2 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mpre2_p data_b2 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mdrive2_n data2 data_b2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdrive2_p data2 data_b2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mdrive3_n data_b3 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdrive3_p data_b3 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mpre4_n data_b4 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mpre4_p data_b4 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mdrive4_n data4 data_b4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdrive4_p data4 data_b4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mcore_ns1 x1 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns2 x2 x3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns3 x3 x4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns4 x4 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ps1 x1 x4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps2 x2 x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps3 x3 x2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps4 x4 x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na1 x1 GATE data_b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_na2 x2 GATE data2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_na3 x3 GATE data_b3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_na4 x4 GATE data4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mout_n Q x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Mout_p Q x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
