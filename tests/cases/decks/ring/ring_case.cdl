.SUBCKT esthold_ring_case VDD VSS
Mna na_d na_g na_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Mpa pa_d pa_g pa_s VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
Mnb nb_d nb_g nb_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
Mpb pb_d pb_g pb_s VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ENDS
