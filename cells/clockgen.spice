* clockgen: non-overlapping two-phase clock with delayed phases and latch strobe
.subckt clockgen CLK PD P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE P1DL VDD VSS

* input inverters
XMCLKP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small load on the CLK pin
XMCLKN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ small load on the CLK pin
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static

* phase 1 gate: low only when CLK high, P2D low and PD low
XMA1P1 A1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA1P2 A1 P2DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA1P3 A1 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA1N1 A1 CLK A1S1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened
XMA1N2 A1S1 P2DB A1S2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened
XMA1N3 A1S2 PDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened

* phase 2 gate: low only when CLK low, P1DL high and PD low
XMA2P1 A2 CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA2P2 A2 P1DL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA2P3 A2 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NAND3, series NMOS widened
XMA2N1 A2 CLKB A2S1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened
XMA2N2 A2S1 P1DL A2S2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened
XMA2N3 A2S2 PDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ NAND3, series NMOS widened

* phase 1 drivers
XMP1P P1 A1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the booster and P1B
XMP1N P1 A1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the booster and P1B
XMP1BP P1B P1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the booster inputs
XMP1BN P1B P1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the booster inputs

* phase 1 delay
XMD1AP D1A P1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long channel sets most of the P1D delay
XMD1AN D1A P1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel sets most of the P1D delay
XMD1BP D1B D1A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ delay stage
XMD1BN D1B D1A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ delay stage
XMP1DBP P1DB D1B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ 100 fF of gates plus the bootstraps
XMP1DBN P1DB D1B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 100 fF of gates plus the bootstraps
XMP1DP P1D P1DB VDD VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ 100 fF of gates plus the bootstraps
XMP1DN P1D P1DB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 100 fF of gates plus the bootstraps

* P1D fallen, for phase 2 and the bootstraps
* Three stages after P1D, so phase 2 starts only once the bootstraps have let their gates
* go, and the last stage sees a slow input, which keeps its output within the rails.
XMP1LAP L1A P1D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ delay stage
XMP1LAN L1A P1D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ delay stage
XMP1LBP L1B L1A VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long channel slows the edge into the driver
XMP1LBN L1B L1A VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel slows the edge into the driver
XMP1LP P1DL L1B VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ holds P1DL against the bootstrap nodes it gates
XMP1LN P1DL L1B VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ holds P1DL against the bootstrap nodes it gates

* phase 2 drivers
XMP2P P2 A2 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the booster and P2B
XMP2N P2 A2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the booster and P2B
XMP2BP P2B P2 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the booster inputs
XMP2BN P2B P2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the booster inputs

* phase 2 delay
XMD2AP D2A P2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long channel sets most of the P2D delay
XMD2AN D2A P2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel sets most of the P2D delay
XMD2BP D2B D2A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ delay stage
XMD2BN D2B D2A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ delay stage
XMP2DBP P2DB D2B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ 100 fF of gates
XMP2DBN P2DB D2B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 100 fF of gates
XMP2DP P2D P2DB VDD VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ 100 fF of gates
XMP2DN P2D P2DB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 100 fF of gates

* strobe
XMS1P1 S1M CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NOR2 on CLK and PD
XMS1P2 S1 PD S1M VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ NOR2 on CLK and PD
XMS1N1 S1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ NOR2 on CLK and PD
XMS1N2 S1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ NOR2 on CLK and PD
XMS2P S2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ buffer
XMS2N S2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ buffer
XMS3P STROBE S2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 30 fF of StrongARM clock gates
XMS3N STROBE S2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ 30 fF of StrongARM clock gates
.ends
