* booster: phase copies boosted above VCM for the switches that sit at VCM
.subckt booster P1 P1B P2 P2B P2D P2DB VCM PD P1X P2X P2DX RST RSTX VDD VSS

* plate drivers
* The clock generator holds every phase low with PD, so the plates are low too.
XMK1P K1 P1B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ boosted edge under 0.3 ns
XMK1N K1 P1B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ as XMK1P
XMK2P K2 P2B VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 1.4 times the plate of K1
XMK2N K2 P2B VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMK2P
XMK3P K3 P2DB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 0.6 times the plate of K1
XMK3N K3 P2DB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMK3P

* reset plate driver, phase 2 while RST is high
* RSTX rests near VSS in power-down and just after it, with RST at VDD on XMC4 and XMD4, so
* it must not be kicked below VSS there. The P2B device of the NOR sits at the VDD end, so
* that its edge kicks the middle node rather than K4, whose kicks reach RSTX almost whole.
XMRBP RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static
XMRBN RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static
XMK4P1 K4M P2B VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ NOR2, RSTX up within 0.5 ns through the 0.38 pF plate
XMK4P2 K4 RSTB K4M VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as XMK4P1
XMK4N1 K4 P2B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ plate down within 0.4 ns at ss_cold, before P1X rises for the restore
XMK4N2 K4 RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds the plate once reset ends

* boost capacitors, top plate on the boosted node
* By arithmetic XC1 and XC3 are about 1.6 times their loads, which puts the high level
* near VCM + 0.6 VDD. A full VDD above VCM would put more than VDD across a switch whose far
* side is still at VIN or at an integrator output when its gate rises. The P1X and P2X loads
* include integrator 1's wiring as drawn (the extraction gives about 97 fF on P2X and 43 fF on P1X). The reset
* switches only ever see VCM, so RSTX goes higher.
XC1 P1X K1 cap_cmim w=11u l=11u $ 0.19 pF
XC2 P2X K2 cap_cmim w=18.7u l=18.7u $ 0.55 pF, for the top-plate switch in integrator 1's settling loop at ss_cold
XC3 P2DX K3 cap_cmim w=8.7u l=8.7u $ 0.11 pF
XC4 RSTX K4 cap_cmim w=16u l=16u $ 0.38 pF, 3.7 times its 0.1 pF load, for VCM + 0.78 VDD

* clamps to VCM, each gated by a boosted node of the other phase
XMC1 P1X P2X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ only corrects the error left after each cycle
XMC2 P2X P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMC1
XMC3 P2DX P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMC1

* power-down clamps to VCM, which the bias pulls to VSS
* Their gate G is VDD less a threshold in power-down and VCM otherwise. A gate on VDD would
* see more than VDD whenever a plate edge kicks a boosted node below VSS, which happens in the
* first cycles after power-down while VCM is still near VSS. With G on VCM in operation a
* clamp stays off while its node is at or above VCM.
XMGN VDD PD G VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static
XMGP G PD VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static
XMD1 P1X G VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMD2 P2X G VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMD3 P2DX G VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only

* RSTX restore and power-down clamp
* RSTX returns to VCM in each phase 1 of reset through XMC4 and XMC5, and in power-down
* through XMC4 and XMP4, because RST is high there too.
XMC4 RSTX RST RZ VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ passes VCM with its gate only at VDD, keeps RSTX within 0.1 V of the rising VCM at ss_cold
XMC5 RZ P1X VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ boosted, half of XMC4
XMP4 RZ PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only

* RSTX to VSS once reset ends
* The pull-down returns to RST itself, which is at VDD during reset and in power-down. Its
* gate sits on VCM rather than VDD because edges coupled in through the wiring kick RSTX
* below VSS.
XMD4 RSTX VCM RST VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ barely above threshold at ss_cold, RSTX under 0.1 V within a cycle
.ends
