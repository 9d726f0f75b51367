.SUBCKT case_spaced x1 g_x1 s_x1 x3 g_x3 s_x3
M1 x1 g_x1 s_x1 sg13_lv_nmos w=0.42u l=0.13u
M2 x3 g_x3 s_x3 VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
