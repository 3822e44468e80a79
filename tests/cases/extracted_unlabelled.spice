* extracted_unlabelled.spice: maj3_1 devices as if n_pair had no label
.subckt tumble_maj3_1 X A B C VDD VSS
X0 p_pair C y VDD sg13_lv_pmos w=0.7u l=0.13u
X1 VDD B p_pair VDD sg13_lv_pmos w=0.7u l=0.13u
X2 n_stack B VSS VSS sg13_lv_nmos w=0.48u l=0.13u
X3 p_pair A VDD VDD sg13_lv_pmos w=0.7u l=0.13u
X4 VSS y X VSS sg13_lv_nmos w=0.74u l=0.13u
X5 y A n_stack VSS sg13_lv_nmos w=0.48u l=0.13u
X6 a_576_156# C y VSS sg13_lv_nmos w=0.48u l=0.13u
X7 VSS B a_576_156# VSS sg13_lv_nmos w=0.48u l=0.13u
X8 a_576_156# A VSS VSS sg13_lv_nmos w=0.48u l=0.13u
X9 VDD y X VDD sg13_lv_pmos w=1.12u l=0.13u
X10 p_stack B VDD VDD sg13_lv_pmos w=0.7u l=0.13u
X11 y A p_stack VDD sg13_lv_pmos w=0.7u l=0.13u
.ends tumble_maj3_1
