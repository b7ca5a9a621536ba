* booster: phase copies boosted to VCM + VDD for the switches that sit at VCM
.subckt booster P1 P1B P2 P2B P2D P2DB VCM PD P1X P2X P2DX VDD VSS

* plate drivers, low with PD
XMK1P1 K1M P1B VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ NOR2, drives 1 pF in series with 150 fF
XMK1P2 K1 PD K1M VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ NOR2, drives 1 pF in series with 150 fF
XMK1N1 K1 P1B VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ NOR2, drives 1 pF in series with 150 fF
XMK1N2 K1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ NOR2, drives 1 pF in series with 150 fF
XMK2P1 K2M P2B VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ NOR2, drives 1 pF in series with 150 fF
XMK2P2 K2 PD K2M VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ NOR2, drives 1 pF in series with 150 fF
XMK2N1 K2 P2B VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ NOR2, drives 1 pF in series with 150 fF
XMK2N2 K2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ NOR2, drives 1 pF in series with 150 fF
XMK3P1 K3M P2DB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ NOR2, drives 0.4 pF in series with 60 fF
XMK3P2 K3 PD K3M VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ NOR2, drives 0.4 pF in series with 60 fF
XMK3N1 K3 P2DB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NOR2, drives 0.4 pF in series with 60 fF
XMK3N2 K3 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ NOR2, drives 0.4 pF in series with 60 fF

* boost capacitors, top plate on the boosted node
XC1 P1X K1 cap_cmim w=26u l=26u $ 1 pF, 87% of VDD into 150 fF
XC2 P2X K2 cap_cmim w=26u l=26u $ 1 pF, 87% of VDD into 150 fF
XC3 P2DX K3 cap_cmim w=16u l=16u $ 0.38 pF, 86% of VDD into 60 fF

* clamps to VCM, each gated by a boosted node of the other phase
* The boosted nodes have no DC path, so an operating point leaves them near VSS and they
* reach VCM in the first cycle. With PD or in the non-overlap they float at VCM.
XMC1 P1X P2X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ only corrects the error left after each cycle
XMC2 P2X P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ only corrects the error left after each cycle
XMC3 P2DX P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ only corrects the error left after each cycle
.ends
