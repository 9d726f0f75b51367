* Unhardened latch, transparent while GATE is high, built like the kit's sg13g2_dlhq_1 with sizes of our own
.SUBCKT latch_plain Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
Mdata_n db D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
Mdata_p db D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Mclkb_n gb GATE VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
Mclkb_p gb GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Mclk_n g gb VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
Mclk_p g gb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Mwrite_ns wn db VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Mwrite_ng m g wn VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Mwrite_ps wp db VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
Mwrite_pg m gb wp VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
Mstore_n mb m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Mstore_p mb m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Mhold_ns hn mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mhold_ng m gb hn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Mhold_ps hp mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mhold_pg m g hp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Mout_n Q mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Mout_p Q mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
