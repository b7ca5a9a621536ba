* bootstrap: constant-Vgs gate driver for the input switches of one pin
.subckt bootstrap VIN P1D P1DB PD GATE P1DL VDD VSS

* boot capacitor and its precharge
XCB TOP BOT cap_cmim w=26u l=26u $ 1 pF, ten times the gate load, keeps the gate at 0.86 VDD above VIN
XMB BOT P1DB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ pulls BOT, TOP and GATE down at turn-off
XMB2 BOT P1DL VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ holds BOT until P1D is high, against the charge that XMB and XMD release
XMT TOP GATE VDD TOP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 16 ns of phase 2 to refill TOP

* capacitor across gate and source in phase 1
XMS GATE N TOP TOP sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ GATE rise well under 1 ns
XMI BOT GATE VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ BOT to VIN above mid-rail
XMV BOT P1D VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ BOT to VIN below mid-rail, on before GATE rises

* gate of XMS
* N starts at BOT and never below it, and the capacitor to BOT keeps the P1D edge from
* lifting N more than VDD above BOT before XMNK pulls it down.
XMNK N P1D BOT VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ turn-on
XMNL N GATE BOT VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ keeps N on BOT at any VIN, loses to XMNU
XMNU N P1D VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ turns XMS off at turn-off
XCN N BOT cap_cmim w=3u l=3u $ 15 fF

* GATE pull-down, cascoded onto BOT
* The stack ends on BOT rather than VSS, so XMC never holds more than TOP - BOT = VDD.
* XMX2 and XMD2 act on P1DL and hold X at VDD through turn-off and at BOT through turn-on.
XMC GATE VDD X VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ GATE below VIN + 0.3 V before P2X rises
XMD X P1DB BOT VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ as XMC
XMD2 X P1DL BOT VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMX X P1DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ X to VDD, which precharges GATE to VDD - Vt
XMX2 X P1DL VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ against the P1DB edge that XMD couples onto X
.ends
