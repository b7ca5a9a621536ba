* bootstrap: constant-Vgs gate driver for the input switches of one pin
.subckt bootstrap VIN P1D P1DB PD GATE VDD VSS

* boot capacitor and its precharge
XCB TOP BOT cap_cmim w=20u l=20u $ 0.6 pF, about eight times the gate load
XMB BOT P1DB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ pulls BOT down with GATE at turn-off
XMT TOP GATE VDD TOP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 16 ns of phase 2 to refill TOP

* capacitor across gate and source in phase 1
XMS GATE N TOP TOP sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ GATE rise well under 1 ns
XMI BOT GATE VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lifts BOT before the charge sharing pulls it negative

* gate of XMS
XMNK N P1D BOT VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ turn-on kick
XMNL N GATE BOT VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ keeps N on BOT at any VIN, loses to XMNU
XMNU N P1D VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ turns XMS off at turn-off

* GATE pull-down, cascoded
XMC GATE VDD X VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ GATE to VIN + 0.3 V in 0.1 ns
XMD X P1DB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ GATE to VIN + 0.3 V in 0.1 ns
XMX X P1DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds X at VDD, which keeps XMC within VDD
.ends
