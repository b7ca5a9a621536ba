* made-up cell library with the kit's pin orders, for the converter tests

.subckt sg13g2_inv_1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A mid VSS sg13_lv_nmos w=1u l=0.13u
XN2 mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2 Q_N D VSS VSS sg13_lv_nmos w=1u l=0.13u
XN3 Q RESET_B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
XP L_HI VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
