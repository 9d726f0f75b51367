* DICE latch as esthold_dicelat_1 with one clock pair per half: gn_a and gp_a open x1 and x2, gn_b and gp_b open x3 and x4
.SUBCKT dice_half_clock Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
Mdata_b_n db D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdata_b_p db D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mdata_n dbuf db VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mdata_p dbuf db VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Mclkap_n gp_a GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclkap_p gp_a GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mclkan_n gn_a gp_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclkan_p gn_a gp_a VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mclkbp_n gp_b GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclkbp_p gp_b GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mclkbn_n gn_b gp_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mclkbn_p gn_b gp_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mcore_ns1 x1 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns2 x2 x3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns3 x3 x4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ns4 x4 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Mcore_ps1 x1 x4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps2 x2 x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps3 x3 x2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_ps4 x4 x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Mcore_na1 x1 gn_a dbuf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mcore_pa1 x1 gp_a dbuf VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mcore_na2 x2 gn_a db VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mcore_pa2 x2 gp_a db VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mcore_na3 x3 gn_b dbuf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mcore_pa3 x3 gp_b dbuf VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mcore_na4 x4 gn_b db VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mcore_pa4 x4 gp_b db VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mout_n Q x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Mout_p Q x2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
