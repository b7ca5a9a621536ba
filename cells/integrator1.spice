* kavnotch_sdm integrator 1

.subckt integrator1 VINP VINN GATEP GATEN VREFP VREFN OUTP OUTN P1X P2X P1D P1DB P2D P2DB D DB RSTX PD VBN VBNC VBP VBPC VCM VDD VSS

* Cs1, shared by input and DAC, 4 units of 50 fF a side
XCSP1 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP2 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP3 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP4 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSN1 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN2 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN3 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN4 TOPN BOTN cap_cmim w=5.72u l=5.72u

* Ci1, 20 units of 50 fF a side
XCIP1 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP2 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP3 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP4 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP5 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP6 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP7 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP8 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP9 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP10 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP11 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP12 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP13 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP14 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP15 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP16 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP17 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP18 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP19 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIP20 SUMN OUTP cap_cmim w=5.72u l=5.72u
XCIN1 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN2 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN3 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN4 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN5 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN6 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN7 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN8 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN9 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN10 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN11 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN12 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN13 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN14 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN15 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN16 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN17 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN18 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN19 SUMP OUTN cap_cmim w=5.72u l=5.72u
XCIN20 SUMP OUTN cap_cmim w=5.72u l=5.72u

* input sampling on the bootstrapped gates
XMIP BOTP GATEP VINP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; constant Vgs, about 0.1 kOhm
XMIN BOTN GATEN VINN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XMIP

* top plates, VCM in phase 1 and summing node in phase 2
XMTP1 TOPP P1X VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; boosted, about 0.3 kOhm
XMTN1 TOPN P1X VCM VSS sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; as XMTP1
XMTP2 TOPP P2X SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; boosted, in the settling loop
XMTN2 TOPN P2X SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XMTP2

* DAC, phase switch next to Cs1 and decision switch next to the reference
* With D high the positive plate goes to VREFP and the negative one to VREFN.
XMDP1 BOTP P2D XNP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; two in series, about 0.5 kOhm at VREFN
XMDP2 XNP DB VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; decision switch, same 0.25 kOhm share as XMDP1
XMDP3 BOTP P2DB XPP VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; twice the NMOS width for the same resistance
XMDP4 XPP DB VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; decision switch, same share as XMDP3
XMDN1 BOTN P2D XNN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XMDP1
XMDN2 XNN D VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XMDP2
XMDN3 BOTN P2DB XPN VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; as XMDP3
XMDN4 XPN D VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; as XMDP4

* reset and power-down
* RSTX is the booster's phase 2 while RST is high, so Ci is shorted in every integrating
* phase of the count and the DAC packet leaves no charge on it. The PD devices give the
* summing nodes a DC path in power-down.
XMZP SUMN RSTX OUTP VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; boosted, shorts the 1 pF Ci1 in each phase 2 of the count; with RSTX drawn low at the slow corners it holds v1 only to 50 to 110 mV
XMZN SUMP RSTX OUTN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMZP
XMZQP SUMN PD OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; DC path only
XMZQN SUMP PD OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; as XMZQP
XMQP OUTP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; hold outputs and CMC low in power-down
XMQN OUTN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMQP
XMQC CMC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; holds CMC low in power-down, leakage only

* switched-capacitor common-mode feedback
XCC1 OUTP CMC cap_cmim w=5.72u l=5.72u ; 50 fF, kept small because it loads the output differentially
XCC2 OUTN CMC cap_cmim w=5.72u l=5.72u
* Cr is 100 fF, two units of the array, to halve the offset from switch charge; it loads the output in phase 1 only
XCR1A RTP RBP cap_cmim w=5.72u l=5.72u
XCR1B RTP RBP cap_cmim w=5.72u l=5.72u
XCR2A RTN RBN cap_cmim w=5.72u l=5.72u
XCR2B RTN RBN cap_cmim w=5.72u l=5.72u
XMRP1 RTP P1D OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; both halves of a mid-rail gate are weak at ss_cold, so the gate is wide enough for Cr to reach the output within phase 1
XMRP2 RTP P1DB OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; PMOS half of the CMFB gate, swing of +-0.21 V on OUTP
XMRP3 RBP P1D CMC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; passes CMC near 0.4 V on a 1.08 V gate at ss_cold; at 0.3 um the common mode crept for a microsecond, at 1.5 um it settled in 14 cycles (trial on the extracted netlist)
XMRP4 RTP P2X VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; P2X is only some 0.65 V above VCM, and at 0.3 um Cr stopped 70 mV short of VCM at ss_cold
XMRP5 RBP P2D CMREF VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP3
XMRN1 RTN P1D OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMRP1
XMRN2 RTN P1DB OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMRP2
XMRN3 RBN P1D CMC VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP3
XMRN4 RTN P2X VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as XMRP4
XMRN5 RBN P2D CMREF VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u ; as XMRP5

* CMFB reference from a half-amplifier replica
* The feedback holds VCM - CMREF across Cc, so the output common mode lands on
* VCM only when CMREF is the sink gate voltage that balances the fold. The
* replica is one unit of the amplifier half at its own current densities, with
* its cascoded sink closed as a diode, so CMREF tracks the mirror errors of
* every corner. The kit's current per micron depends on the finger width, so the
* source and the sink, whose gates set the currents, also have the amplifier's
* finger widths.
XMC1 RFOLD VBP VDD VDD sg13_lv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 10 uA source, one finger of XM4
XMC2 CMREF VBPC RFOLD VDD sg13_lv_pmos w=5u l=0.3u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; cascode, 5 uA, half a finger of the amplifier's
XMC3 RFOLD VCM RTAIL VSS sg13_lv_nmos w=5u l=0.5u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; input at VCM, 5 uA, one finger of the pair
XMC4 RTAIL VBN VSS VSS sg13_lv_nmos w=5u l=1u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; its share of the tail
XMC6 CMREF VBNC RSINK VSS sg13_lv_nmos w=5u l=1.5u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; NMOS cascode, half a finger of the amplifier's, holds the sink near its drain level (15 mV lower)
XMC5 RSINK CMREF VSS VSS sg13_lv_nmos w=2.5u l=2u ad=0.725p as=0.725p pd=5.58u ps=5.58u ; sink, one finger of the amplifier sink, its gate on the cascode drain

* amplifier
XOTA SUMP SUMN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS ota1

.ends integrator1
