* kavnotch_sdm integrator 2

.subckt integrator2 V1P V1N VINP VINN GATEP GATEN OUTP OUTN P1X P2X P2DX P1D P1DB P2D P2DB RSTX PD VBN VBNC VBP VBPC VCM VDD VSS

* C21, 7 units of 15 fF a side
XCAP1 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP2 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP3 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP4 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP5 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP6 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAP7 TOPP B1P cap_cmim w=3.11u l=3.11u
XCAN1 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN2 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN3 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN4 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN5 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN6 TOPN B1N cap_cmim w=3.11u l=3.11u
XCAN7 TOPN B1N cap_cmim w=3.11u l=3.11u

* C22, 4 units of 15 fF a side, input crossed
XCBP1 TOPP B2P cap_cmim w=3.11u l=3.11u
XCBP2 TOPP B2P cap_cmim w=3.11u l=3.11u
XCBP3 TOPP B2P cap_cmim w=3.11u l=3.11u
XCBP4 TOPP B2P cap_cmim w=3.11u l=3.11u
XCBN1 TOPN B2N cap_cmim w=3.11u l=3.11u
XCBN2 TOPN B2N cap_cmim w=3.11u l=3.11u
XCBN3 TOPN B2N cap_cmim w=3.11u l=3.11u
XCBN4 TOPN B2N cap_cmim w=3.11u l=3.11u

* Ci2, 28 units of 15 fF a side
XCIP1 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP2 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP3 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP4 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP5 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP6 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP7 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP8 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP9 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP10 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP11 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP12 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP13 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP14 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP15 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP16 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP17 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP18 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP19 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP20 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP21 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP22 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP23 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP24 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP25 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP26 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP27 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIP28 SUMN OUTP cap_cmim w=3.11u l=3.11u
XCIN1 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN2 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN3 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN4 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN5 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN6 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN7 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN8 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN9 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN10 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN11 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN12 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN13 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN14 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN15 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN16 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN17 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN18 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN19 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN20 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN21 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN22 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN23 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN24 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN25 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN26 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN27 SUMP OUTN cap_cmim w=3.11u l=3.11u
XCIN28 SUMP OUTN cap_cmim w=3.11u l=3.11u

* v1 sampling, transmission gates
XMAP1 B1P P1D V1P VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 105 fF, tau well under 0.5 ns at ss_cold
XMAP2 B1P P1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; PMOS half of the C21 gate, twice the NMOS for the same resistance
XMAN1 B1N P1D V1N VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMAP1
XMAN2 B1N P1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMAP2

* input sampling, VINN onto the positive side
XMBP B2P GATEN VINN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 60 fF on a constant-Vgs gate
XMBN B2N GATEP VINP VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMBP

* bottom plates in phase 2, shorted across and tied to VCM
* The VCM ties hold the input common mode of the amplifier. Shorting alone
* lets injected charge build up on Ci2 once reset ends.
XMAS1 B1P P2D B1N VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; bottom-plate short, NMOS half
XMAS2 B1P P2DB B1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; bottom-plate short, PMOS half at twice the width
XMBS1 B2P P2D B2N VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMAS1
XMBS2 B2P P2DB B2N VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMAS2
XMAV1 B1P P2DX VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; boosted
XMAV2 B1N P2DX VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMAV1
XMBV1 B2P P2DX VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMAV1
XMBV2 B2N P2DX VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMAV1

* top plates, VCM in phase 1 and summing node in phase 2
XMTP1 TOPP P1X VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; boosted
XMTN1 TOPN P1X VCM VSS sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; as XMTP1
XMTP2 TOPP P2X SUMN VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; boosted
XMTN2 TOPN P2X SUMP VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMTP2

* reset and power-down
* RSTX is the booster's phase 2 while RST is high, so Ci is shorted in every integrating
* phase of the count and the DAC packet leaves no charge on it. The PD devices give the
* summing nodes a DC path in power-down.
XMZP SUMN RSTX OUTP VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; boosted, half the width of the integrator 1 switch for 0.42 pF
XMZN SUMP RSTX OUTN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMZP
XMZQP SUMN PD OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; DC path only
XMZQN SUMP PD OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; as XMZQP
XMQP OUTP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; hold outputs and CMC low in power-down
XMQN OUTN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMQP
XMQC CMC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; holds CMC low in power-down, leakage only

* switched-capacitor common-mode feedback
XCC1 OUTP CMC cap_cmim w=5.72u l=5.72u ; 50 fF, kept small because it loads the output differentially
XCC2 OUTN CMC cap_cmim w=5.72u l=5.72u
XCR1 RTP RBP cap_cmim w=8.09u l=8.09u ; 100 fF, halves the offset from switch charge and loads the output in phase 1 only
XCR2 RTN RBN cap_cmim w=8.09u l=8.09u
XMRP1 RTP P1D OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as in integrator 1, a narrow gate leaves Cr short of the output at ss_cold
XMRP2 RTP P1DB OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; PMOS half of the CMFB gate, swing of +-0.21 V on OUTP
XMRP3 RBP P1D CMC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; passes CMC near 0.4 V on a 1.08 V gate at ss_cold; its channel charge lands on Cr and CMC and offsets the output
XMRP4 RTP P2X VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; P2X is only some 0.65 V above VCM
XMRP5 RBP P2D CMREF VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP3
XMRN1 RTN P1D OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMRP1
XMRN2 RTN P1DB OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMRP2
XMRN3 RBN P1D CMC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP3
XMRN4 RTN P2X VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMRP4
XMRN5 RBN P2D CMREF VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP5

* CMFB reference from a half-amplifier replica
* The feedback holds VCM - CMREF across Cc, so the output common mode lands on
* VCM only when CMREF is the sink gate voltage that balances the fold. The
* replica is one unit of the amplifier half at its own finger densities, with
* its cascoded sink closed as a diode, so CMREF tracks the mirror errors of
* every corner.
XMC1 RFOLD VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 10 uA source
XMC2 CMREF VBPC RFOLD VDD sg13_lv_pmos w=10u l=0.3u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; cascode, 5 uA
XMC3 RFOLD VCM RTAIL VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; input at VCM, 5 uA
XMC4 RTAIL VBN VSS VSS sg13_lv_nmos w=5u l=1u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; its share of the tail
XMC6 CMREF VBNC RSINK VSS sg13_lv_nmos w=10u l=1.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; NMOS cascode, holds the sink at the amplifier's drain level
XMC5 RSINK CMREF VSS VSS sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u ; sink, one finger of the amplifier sink, its gate on the cascode drain

* amplifier
XOTA SUMP SUMN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS ota2

.ends integrator2
