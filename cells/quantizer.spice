* quantizer: passive summing network, StrongARM latch and SR latch
.subckt quantizer V1P V1N V2P V2N VINP VINN GATEP GATEN STROBE P1D P1DB P2D P2DB P2DX PD D DB VCM VDD VSS

* summing capacitors, unit 5 fF (Cq1 25, Cq2 26, Cq3 12 a side)
XC1P1 YP B1P cap_cmim w=1.78u l=1.78u
XC1P2 YP B1P cap_cmim w=1.78u l=1.78u
XC1P3 YP B1P cap_cmim w=1.78u l=1.78u
XC1P4 YP B1P cap_cmim w=1.78u l=1.78u
XC1P5 YP B1P cap_cmim w=1.78u l=1.78u
XC1P6 YP B1P cap_cmim w=1.78u l=1.78u
XC1P7 YP B1P cap_cmim w=1.78u l=1.78u
XC1P8 YP B1P cap_cmim w=1.78u l=1.78u
XC1P9 YP B1P cap_cmim w=1.78u l=1.78u
XC1P10 YP B1P cap_cmim w=1.78u l=1.78u
XC1P11 YP B1P cap_cmim w=1.78u l=1.78u
XC1P12 YP B1P cap_cmim w=1.78u l=1.78u
XC1P13 YP B1P cap_cmim w=1.78u l=1.78u
XC1P14 YP B1P cap_cmim w=1.78u l=1.78u
XC1P15 YP B1P cap_cmim w=1.78u l=1.78u
XC1P16 YP B1P cap_cmim w=1.78u l=1.78u
XC1P17 YP B1P cap_cmim w=1.78u l=1.78u
XC1P18 YP B1P cap_cmim w=1.78u l=1.78u
XC1P19 YP B1P cap_cmim w=1.78u l=1.78u
XC1P20 YP B1P cap_cmim w=1.78u l=1.78u
XC1P21 YP B1P cap_cmim w=1.78u l=1.78u
XC1P22 YP B1P cap_cmim w=1.78u l=1.78u
XC1P23 YP B1P cap_cmim w=1.78u l=1.78u
XC1P24 YP B1P cap_cmim w=1.78u l=1.78u
XC1P25 YP B1P cap_cmim w=1.78u l=1.78u
XC2P1 YP B2P cap_cmim w=1.78u l=1.78u
XC2P2 YP B2P cap_cmim w=1.78u l=1.78u
XC2P3 YP B2P cap_cmim w=1.78u l=1.78u
XC2P4 YP B2P cap_cmim w=1.78u l=1.78u
XC2P5 YP B2P cap_cmim w=1.78u l=1.78u
XC2P6 YP B2P cap_cmim w=1.78u l=1.78u
XC2P7 YP B2P cap_cmim w=1.78u l=1.78u
XC2P8 YP B2P cap_cmim w=1.78u l=1.78u
XC2P9 YP B2P cap_cmim w=1.78u l=1.78u
XC2P10 YP B2P cap_cmim w=1.78u l=1.78u
XC2P11 YP B2P cap_cmim w=1.78u l=1.78u
XC2P12 YP B2P cap_cmim w=1.78u l=1.78u
XC2P13 YP B2P cap_cmim w=1.78u l=1.78u
XC2P14 YP B2P cap_cmim w=1.78u l=1.78u
XC2P15 YP B2P cap_cmim w=1.78u l=1.78u
XC2P16 YP B2P cap_cmim w=1.78u l=1.78u
XC2P17 YP B2P cap_cmim w=1.78u l=1.78u
XC2P18 YP B2P cap_cmim w=1.78u l=1.78u
XC2P19 YP B2P cap_cmim w=1.78u l=1.78u
XC2P20 YP B2P cap_cmim w=1.78u l=1.78u
XC2P21 YP B2P cap_cmim w=1.78u l=1.78u
XC2P22 YP B2P cap_cmim w=1.78u l=1.78u
XC2P23 YP B2P cap_cmim w=1.78u l=1.78u
XC2P24 YP B2P cap_cmim w=1.78u l=1.78u
XC2P25 YP B2P cap_cmim w=1.78u l=1.78u
XC2P26 YP B2P cap_cmim w=1.78u l=1.78u
XC3P1 YP B3P cap_cmim w=1.78u l=1.78u
XC3P2 YP B3P cap_cmim w=1.78u l=1.78u
XC3P3 YP B3P cap_cmim w=1.78u l=1.78u
XC3P4 YP B3P cap_cmim w=1.78u l=1.78u
XC3P5 YP B3P cap_cmim w=1.78u l=1.78u
XC3P6 YP B3P cap_cmim w=1.78u l=1.78u
XC3P7 YP B3P cap_cmim w=1.78u l=1.78u
XC3P8 YP B3P cap_cmim w=1.78u l=1.78u
XC3P9 YP B3P cap_cmim w=1.78u l=1.78u
XC3P10 YP B3P cap_cmim w=1.78u l=1.78u
XC3P11 YP B3P cap_cmim w=1.78u l=1.78u
XC3P12 YP B3P cap_cmim w=1.78u l=1.78u
XC1N1 YN B1N cap_cmim w=1.78u l=1.78u
XC1N2 YN B1N cap_cmim w=1.78u l=1.78u
XC1N3 YN B1N cap_cmim w=1.78u l=1.78u
XC1N4 YN B1N cap_cmim w=1.78u l=1.78u
XC1N5 YN B1N cap_cmim w=1.78u l=1.78u
XC1N6 YN B1N cap_cmim w=1.78u l=1.78u
XC1N7 YN B1N cap_cmim w=1.78u l=1.78u
XC1N8 YN B1N cap_cmim w=1.78u l=1.78u
XC1N9 YN B1N cap_cmim w=1.78u l=1.78u
XC1N10 YN B1N cap_cmim w=1.78u l=1.78u
XC1N11 YN B1N cap_cmim w=1.78u l=1.78u
XC1N12 YN B1N cap_cmim w=1.78u l=1.78u
XC1N13 YN B1N cap_cmim w=1.78u l=1.78u
XC1N14 YN B1N cap_cmim w=1.78u l=1.78u
XC1N15 YN B1N cap_cmim w=1.78u l=1.78u
XC1N16 YN B1N cap_cmim w=1.78u l=1.78u
XC1N17 YN B1N cap_cmim w=1.78u l=1.78u
XC1N18 YN B1N cap_cmim w=1.78u l=1.78u
XC1N19 YN B1N cap_cmim w=1.78u l=1.78u
XC1N20 YN B1N cap_cmim w=1.78u l=1.78u
XC1N21 YN B1N cap_cmim w=1.78u l=1.78u
XC1N22 YN B1N cap_cmim w=1.78u l=1.78u
XC1N23 YN B1N cap_cmim w=1.78u l=1.78u
XC1N24 YN B1N cap_cmim w=1.78u l=1.78u
XC1N25 YN B1N cap_cmim w=1.78u l=1.78u
XC2N1 YN B2N cap_cmim w=1.78u l=1.78u
XC2N2 YN B2N cap_cmim w=1.78u l=1.78u
XC2N3 YN B2N cap_cmim w=1.78u l=1.78u
XC2N4 YN B2N cap_cmim w=1.78u l=1.78u
XC2N5 YN B2N cap_cmim w=1.78u l=1.78u
XC2N6 YN B2N cap_cmim w=1.78u l=1.78u
XC2N7 YN B2N cap_cmim w=1.78u l=1.78u
XC2N8 YN B2N cap_cmim w=1.78u l=1.78u
XC2N9 YN B2N cap_cmim w=1.78u l=1.78u
XC2N10 YN B2N cap_cmim w=1.78u l=1.78u
XC2N11 YN B2N cap_cmim w=1.78u l=1.78u
XC2N12 YN B2N cap_cmim w=1.78u l=1.78u
XC2N13 YN B2N cap_cmim w=1.78u l=1.78u
XC2N14 YN B2N cap_cmim w=1.78u l=1.78u
XC2N15 YN B2N cap_cmim w=1.78u l=1.78u
XC2N16 YN B2N cap_cmim w=1.78u l=1.78u
XC2N17 YN B2N cap_cmim w=1.78u l=1.78u
XC2N18 YN B2N cap_cmim w=1.78u l=1.78u
XC2N19 YN B2N cap_cmim w=1.78u l=1.78u
XC2N20 YN B2N cap_cmim w=1.78u l=1.78u
XC2N21 YN B2N cap_cmim w=1.78u l=1.78u
XC2N22 YN B2N cap_cmim w=1.78u l=1.78u
XC2N23 YN B2N cap_cmim w=1.78u l=1.78u
XC2N24 YN B2N cap_cmim w=1.78u l=1.78u
XC2N25 YN B2N cap_cmim w=1.78u l=1.78u
XC2N26 YN B2N cap_cmim w=1.78u l=1.78u
XC3N1 YN B3N cap_cmim w=1.78u l=1.78u
XC3N2 YN B3N cap_cmim w=1.78u l=1.78u
XC3N3 YN B3N cap_cmim w=1.78u l=1.78u
XC3N4 YN B3N cap_cmim w=1.78u l=1.78u
XC3N5 YN B3N cap_cmim w=1.78u l=1.78u
XC3N6 YN B3N cap_cmim w=1.78u l=1.78u
XC3N7 YN B3N cap_cmim w=1.78u l=1.78u
XC3N8 YN B3N cap_cmim w=1.78u l=1.78u
XC3N9 YN B3N cap_cmim w=1.78u l=1.78u
XC3N10 YN B3N cap_cmim w=1.78u l=1.78u
XC3N11 YN B3N cap_cmim w=1.78u l=1.78u
XC3N12 YN B3N cap_cmim w=1.78u l=1.78u

* bottom plates follow V1 and V2 in phase 1
XMT1PN V1P P1D B1P VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; 66 kOhm um at mid-rail ss_cold, tau about 1.5 ns
XMT1PP V1P P1DB B1P VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; PMOS half of the gate, equal width to even out charge injection
XMT2PN V2P P1D B2P VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PN
XMT2PP V2P P1DB B2P VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PP
XMT1NN V1N P1D B1N VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PN
XMT1NP V1N P1DB B1N VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PP
XMT2NN V2N P1D B2N VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PN
XMT2NP V2N P1DB B2N VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMT1PP

* Cq3 input switches, bootstrapped
XMS3P VINP GATEP B3P VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 1.1 kOhm um at constant Vgs, tau under 0.1 ns
XMS3N VINN GATEN B3N VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMS3P

* bottom plates to VCM in phase 2
* Both sides go to VCM rather than only to each other. A pair that is only shorted across has a floating
* common mode, and kickback walks the latch input common mode up by about 0.3 V over ten cycles.
* A single VCM switch on one side would inject an offset of about 2 mV, so both sides get one.
XMZ1PN B1P P2D VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; 13 kOhm at mid-rail ss_cold, tau 1.7 ns into 125 fF
XMZ1PP B1P P2DB VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; PMOS half of the gate, equal width
XMZ1NN B1N P2D VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PN
XMZ1NP B1N P2DB VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PP
XMZ2PN B2P P2D VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PN
XMZ2PP B2P P2DB VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PP
XMZ2NN B2N P2D VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PN
XMZ2NP B2N P2DB VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMZ1PP
XMZ3PN B3P P2D VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; half the capacitance of Cq1
XMZ3PP B3P P2DB VCM VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; PMOS half of the gate, equal width
XMZ3NN B3N P2D VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; as XMZ3PN
XMZ3NP B3N P2DB VCM VDD sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; as XMZ3PP

* top plates to VCM on the boosted phase
XMTOPP YP P2DX VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; Vgs = VDD, 0.4 ns into 350 fF
XMTOPN YN P2DX VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMTOPP

* power-down
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; PD inverter, drives only small gates
XMPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; PD inverter, drives only small gates

* StrongARM latch, clocked by STROBE itself, AP falls when YP is above YN
XMIP XP YP TAIL VSS sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 3.2 mV pair offset sigma from 3.9 mV um per device
XMIN XN YN TAIL VSS sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XMIP
XMTAIL TAIL STROBE TAILPD VSS sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u ; 20 um in series with the PD device, fast first integration at ss_cold
XMTAILPD TAILPD PDB VSS VSS sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u ; no evaluation during PD
XMLNP AP AN XP VSS sg13_lv_nmos w=2u l=0.15u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; small, the A nodes set the regeneration time
XMLNN AN AP XN VSS sg13_lv_nmos w=2u l=0.15u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMLNP
XMLPP AP AN VDD VDD sg13_lv_pmos w=1.5u l=0.15u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; latch PMOS, small for a fast regeneration
XMLPN AN AP VDD VDD sg13_lv_pmos w=1.5u l=0.15u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMLPP
XMRAP AP STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; reset of AP within the phase-1 half cycle
XMRAN AN STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMRAP
XMRXP XP STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; resets the inner nodes to avoid memory
XMRXN XN STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMRAP
XMPDAP AP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; holds the reset state during PD
XMPDAN AN PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; as XMPDAP

* output inverters, high threshold to catch AP and AN early
XMSN S AP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u ; weak NMOS sets a high switching point
XMSP S AP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; strong PMOS sets a high switching point, drives the 2.5 um pull-down and SB
XMRN R AN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u ; as XMSN
XMRP R AN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMSP

* pull-up gates, one inverter after S and R
* AP and AN drive only the S and R inverters, whose outputs are low in every reset. With AP and AN
* on the pull-up gates their load followed the level that D held, and the latch leaned toward the
* opposite of its last decision: in the tone bench at tt (diagnostic copy on 9bd13ea) it decided
* against the summing node in 20 of 743 cycles, at up to 3.7 mV, and a tt run of the quantizer
* alone with 60 fF on D and DB put its threshold 1.3 to 1.8 mV toward the opposite side, against
* under 0.3 mV with these inverters.
XMSBN SB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; pulls the 4 um pull-up gate down in one fast stage
XMSBP SB S VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; turns the pull-up off in reset, not timed
XMRBN RB R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMSBN
XMRBP RB R VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMSBP

* output latch
* D and DB are pulled down from R and S and pulled up from SB and RB, and a weak keeper holds
* them while the StrongARM resets. An SR latch of NOR gates took two more stages.
XMDP D SB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; four DAC gates, the sequencer and their wiring, D settled 0.58 ns before P2D at ss_cold in settle
XMDN D R VSS VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=6.58u ps=6.58u ; pulls D low one stage after the decision, into the same load
XMDBP DB RB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMDP
XMDBN DB S VSS VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=6.58u ps=6.58u ; as XMDN
XMKN1 D DB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper, weak against the drivers
XMKP1 D DB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper, long and narrow so the drivers win
XMKN2 DB D VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; as XMKN1
XMKP2 DB D VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; as XMKP1
XMCLR D PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; PD clear, its own device
.ends quantizer
