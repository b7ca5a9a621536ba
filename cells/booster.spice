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
* XMK4N3 empties K4M whenever RSTB is high, so RSTB cannot kick it above VDD.
XMRBP RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static
XMRBN RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static
XMK4P1 K4M RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ NOR2, boosted edge under 0.3 ns
XMK4P2 K4 P2B K4M VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ NOR2, boosted edge under 0.3 ns
XMK4N1 K4 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ NOR2
XMK4N2 K4 RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ NOR2
XMK4N3 K4M RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ only empties the NOR mid node

* boost capacitors, top plate on the boosted node
* By arithmetic each is about 1.6 times its load, which puts the high level near VCM + 0.6
* VDD; no bench prints the level itself. A full VDD above VCM would put more than VDD across
* a switch whose far side is still at VIN or at an integrator output when its gate rises.
* The P1X and P2X loads include integrator 1's wiring as drawn (about 85 fF on P2X and
* 43 fF on P1X), and RSTX keeps the plate sized for the schematic.
XC1 P1X K1 cap_cmim w=11u l=11u $ 0.19 pF
XC2 P2X K2 cap_cmim w=18.7u l=18.7u $ 0.55 pF, for the top-plate switch in integrator 1's settling loop at ss_cold
XC3 P2DX K3 cap_cmim w=8.7u l=8.7u $ 0.11 pF
XC4 RSTX K4 cap_cmim w=8.5u l=8.5u $ 0.11 pF

* clamps to VCM, each gated by a boosted node of the other phase
XMC1 P1X P2X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ only corrects the error left after each cycle
XMC2 P2X P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMC1
XMC3 P2DX P1X VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as XMC1
XMC4 RSTX RST RZ VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as XMC1, only while RST is high
XMC5 RZ P1X VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as XMC4

* power-down clamps to VCM, which the bias pulls to VSS, cascoded against the boosted level
XMD1 P1X VDD Y1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMP1 Y1 PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMD2 P2X VDD Y2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMP2 Y2 PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMD3 P2DX VDD Y3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMP3 Y3 PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMD4 RSTX VDD Y4 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only
XMP4 Y4 PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ DC path only

* RSTX to VSS once reset ends, so the reset switches stay off below VCM
XMR4 Y4 RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ through XMD4, 16 ns to pull RSTX down
.ends
