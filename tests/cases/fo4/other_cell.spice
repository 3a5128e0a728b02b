* holds a cell whose name begins with inv_x1 but no inv_x1
.subckt inv_x1_slow A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.26u
XP Y A VDD VDD sg13_lv_pmos w=1.06u l=0.26u
.ends inv_x1_slow
