* extracted_garbled.spice: device lines with no subcircuit
X0 p_pair C y VDD sg13_lv_pmos w=0.7u l=0.13u
X1 VDD B p_pair VDD sg13_lv_pmos w=0.7u l=0.13u
