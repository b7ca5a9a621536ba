ota2 loop gain in both phases' networks and DC gain
* Middlebrook double injection, differential, at the amplifier outputs, in the
* network of each phase as the macro wires it. Copy V of a network takes the
* voltage injection and copy I the current injection. A bench-side servo on CMC
* holds each output common mode at VCM. The 10 MOhm resistors close
* the loops at DC against the gate current of the boosted switches.
*
* Each copy has its own bias block and pin sources, because the current
* injection drives its copy about a thousand times harder than the voltage
* injection, and a shared VCM or VREF pin coupled them by enough to corrupt
* the phase-2 reading.
*
* Closed switches are the kit's MOS at the gate levels of their phase, and open
* ones stay in for their junctions. A node that a closed switch holds at VCM, the
* input or the other integrator's output is tied to it where only the junctions
* of an open switch sit behind it, and the input and V1 count as stiff nodes.

Vdd vdd 0 {vdd}

* integrating phase (phase 2)
XnetV2 outpV2 outnV2 netpV2 netnV2 vdd phase2
VzpV2 netpV2 outpV2 dc 0 ac 0.5
VznV2 netnV2 outnV2 dc 0 ac -0.5
XnetI2 outpI2 outnI2 netpI2 netnI2 vdd phase2
VzpI2 netpI2 outpI2 dc 0
VznI2 netnI2 outnI2 dc 0
IzpI2 0 netpI2 dc 0 ac 0.5
IznI2 0 netnI2 dc 0 ac -0.5

* sampling phase (phase 1)
XnetV1 outpV1 outnV1 netpV1 netnV1 vdd phase1
VzpV1 netpV1 outpV1 dc 0 ac 0.5
VznV1 netnV1 outnV1 dc 0 ac -0.5
XnetI1 outpI1 outnI1 netpI1 netnI1 vdd phase1
VzpI1 netpI1 outpI1 dc 0
VznI1 netnI1 outnI1 dc 0
IzpI1 0 netpI1 dc 0 ac 0.5
IznI1 0 netnI1 dc 0 ac -0.5

* DC gain
* A servo through 1 GOhm and 1 F sets the differential output to vtarget at DC
* and is gone at 1 kHz, where the probe sources read the open-loop gain.
Vtarget target 0 0
Eservo drive 0 vol='10*(v(target) - v(goutp) + v(goutn))'
Rservo drive slow 1g
Cservo slow 0 1
Eslowp drivep 0 vol='v(vcm) + v(slow)/2'
Eslown driven 0 vol='v(vcm) - v(slow)/2'
Vprobep ginp drivep dc 0 ac 0.5
Vproben ginn driven dc 0 ac -0.5
Vsupply vdd gvdd 0
Xgbias 0 vbn vbnc vbp vbpc vcm vdd 0 bias
Xgain ginp ginn goutp goutn gcmc vbn vbnc vbp vbpc gvdd 0 ota2
Egcm gcmc 0 vol='max(0, min(v(vdd), v(vbn) + 20*((v(goutp)+v(goutn))/2 - v(vcm))))'

* Phase 2 as wired: C21 and C22 on the summing node through the top-plate
* switches, their bottom plates shorted across and tied to VCM. Cq2 and Cr are
* cut off by their open gates, whose far sides sit at VCM.
.subckt phase2 OUTP OUTN NETP NETN VDD
Vpd pd 0 0
Xbias pd VBN VBNC VBP VBPC VCM VDD 0 bias
Vin VIN 0 {vcm}
Vboost boost VCM {vdd}
XOTA SUMP SUMN OUTP OUTN CMC VBN VBNC VBP VBPC VDD 0 ota2

* Ci2 and its reset switch, open
XCIP SUMN NETP ci2
XCIN SUMP NETN ci2
RDCP NETP SUMN 10meg
RDCN NETN SUMP 10meg
XMZP SUMN 0 NETP 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMZN SUMP 0 NETN 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* C21 and C22 with their top-plate switches
XMTP2 TOPP boost SUMN 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMTN2 TOPN boost SUMP 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMTP1 TOPP VCM VCM 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMTN1 TOPN VCM VCM 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
XC21P TOPP B1P c21
XC21N TOPN B1N c21
XC22P TOPP B2P c22
XC22N TOPN B2N c22

* bottom plates shorted and tied to VCM, sampling gates open
XMAS1 B1P VDD B1N 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMAS2 B1P 0 B1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMBS1 B2P VDD B2N 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBS2 B2P 0 B2N VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMAV1 B1P boost VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMAV2 B1N boost VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBV1 B2P boost VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBV2 B2N boost VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMAP1 B1P 0 VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMAP2 B1P VDD VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMAN1 B1N 0 VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMAN2 B1N VDD VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMBP B2P 0 VIN 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMBN B2N 0 VIN 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* output: power-down clamp, wire, CMFB capacitor
XMQP NETP 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQN NETN 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XWP NETP 0 cparasitic c=15f
XWN NETN 0 cparasitic c=15f
XCCP NETP CMC cap_cmim w=5.72u l=5.72u
XCCN NETN CMC cap_cmim w=5.72u l=5.72u

* open gates of Cr and Cq2
XMRP1 VCM 0 NETP 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRP2 VCM VDD NETP VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRN1 VCM 0 NETN 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRN2 VCM VDD NETN VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMT2PN NETP 0 VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2PP NETP VDD VCM VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2NN NETN 0 VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2NP NETN VDD VCM VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

ECM CMC 0 vol='max(0, min(v(VDD), v(VBN) + 20*((v(NETP)+v(NETN))/2 - v(VCM))))'
.ends phase2

* Phase 1 as wired: C21 and C22 sit behind the open top-plate switches, so Ci2
* closes the loop over the summing-node parasitics alone. The output drives Cq2
* in series with the rest of the floating quantizer sum, and Cr onto CMC.
.subckt phase1 OUTP OUTN NETP NETN VDD
Vpd pd 0 0
Xbias pd VBN VBNC VBP VBPC VCM VDD 0 bias
Vin VIN 0 {vcm}
Vgate gate VIN {vdd}
XOTA SUMP SUMN OUTP OUTN CMC VBN VBNC VBP VBPC VDD 0 ota2

* Ci2 and its reset switch, open
XCIP SUMN NETP ci2
XCIN SUMP NETN ci2
RDCP NETP SUMN 10meg
RDCN NETN SUMP 10meg
XMZP SUMN 0 NETP 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMZN SUMP 0 NETN 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* top-plate switches open, C21 and C22 side at VCM
XMTP2 VCM VCM SUMN 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMTN2 VCM VCM SUMP 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u

* output: power-down clamp, wire, CMFB capacitor
XMQP NETP 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQN NETN 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XWP NETP 0 cparasitic c=15f
XWN NETN 0 cparasitic c=15f
XCCP NETP CMC cap_cmim w=5.72u l=5.72u
XCCN NETN CMC cap_cmim w=5.72u l=5.72u

* Cr between the output and CMC
XMRP1 RTP VDD NETP 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRP2 RTP 0 NETP VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRP3 RBP VDD CMC 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCRP RTP RBP cap_cmim w=8.09u l=8.09u
XMRN1 RTN VDD NETN 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRN2 RTN 0 NETN VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMRN3 RBN VDD CMC 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XCRN RTN RBN cap_cmim w=8.09u l=8.09u

* quantizer sum: Cq2 from the output, Cq1 from V1 and Cq3 from the input, top plates floating
XMT2PN NETP VDD Q2P 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2PP NETP 0 Q2P VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2NN NETN VDD Q2N 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT2NP NETN 0 Q2N VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMZ2PN Q2P 0 VCM 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMZ2PP Q2P VDD VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMZ2NN Q2N 0 VCM 0 sg13_lv_nmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMZ2NP Q2N VDD VCM VDD sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u
XCQ2P YP Q2P cq2
XCQ2N YN Q2N cq2
XMT1PN VCM VDD Q1P 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT1PP VCM 0 Q1P VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT1NN VCM VDD Q1N 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMT1NP VCM 0 Q1N VDD sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XCQ1P YP Q1P cq1
XCQ1N YN Q1N cq1
XMS3P VIN gate Q3P 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS3N VIN gate Q3N 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCQ3P YP Q3P cq3
XCQ3N YN Q3N cq3
XMTOPP YP VCM VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMTOPN YN VCM VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
RYP YP VCM 10meg
RYN YN VCM 10meg

* latch inputs, StrongARM in reset
XMLIP VDD YP TAIL 0 sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMLIN VDD YN TAIL 0 sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMLT TAIL 0 0 0 sg13_lv_nmos w=20u l=0.13u ad=5.8p as=5.8p pd=40.58u ps=40.58u

ECM CMC 0 vol='max(0, min(v(VDD), v(VBN) + 20*((v(NETP)+v(NETN))/2 - v(VCM))))'
.ends phase1

* capacitor arrays at the netlist's unit sizes
.subckt ci2 TOP BOT
X1 TOP BOT cap_cmim w=3.11u l=3.11u
X2 TOP BOT cap_cmim w=3.11u l=3.11u
X3 TOP BOT cap_cmim w=3.11u l=3.11u
X4 TOP BOT cap_cmim w=3.11u l=3.11u
X5 TOP BOT cap_cmim w=3.11u l=3.11u
X6 TOP BOT cap_cmim w=3.11u l=3.11u
X7 TOP BOT cap_cmim w=3.11u l=3.11u
X8 TOP BOT cap_cmim w=3.11u l=3.11u
X9 TOP BOT cap_cmim w=3.11u l=3.11u
X10 TOP BOT cap_cmim w=3.11u l=3.11u
X11 TOP BOT cap_cmim w=3.11u l=3.11u
X12 TOP BOT cap_cmim w=3.11u l=3.11u
X13 TOP BOT cap_cmim w=3.11u l=3.11u
X14 TOP BOT cap_cmim w=3.11u l=3.11u
X15 TOP BOT cap_cmim w=3.11u l=3.11u
X16 TOP BOT cap_cmim w=3.11u l=3.11u
X17 TOP BOT cap_cmim w=3.11u l=3.11u
X18 TOP BOT cap_cmim w=3.11u l=3.11u
X19 TOP BOT cap_cmim w=3.11u l=3.11u
X20 TOP BOT cap_cmim w=3.11u l=3.11u
X21 TOP BOT cap_cmim w=3.11u l=3.11u
X22 TOP BOT cap_cmim w=3.11u l=3.11u
X23 TOP BOT cap_cmim w=3.11u l=3.11u
X24 TOP BOT cap_cmim w=3.11u l=3.11u
X25 TOP BOT cap_cmim w=3.11u l=3.11u
X26 TOP BOT cap_cmim w=3.11u l=3.11u
X27 TOP BOT cap_cmim w=3.11u l=3.11u
X28 TOP BOT cap_cmim w=3.11u l=3.11u
.ends ci2

.subckt c21 TOP BOT
X1 TOP BOT cap_cmim w=3.11u l=3.11u
X2 TOP BOT cap_cmim w=3.11u l=3.11u
X3 TOP BOT cap_cmim w=3.11u l=3.11u
X4 TOP BOT cap_cmim w=3.11u l=3.11u
X5 TOP BOT cap_cmim w=3.11u l=3.11u
X6 TOP BOT cap_cmim w=3.11u l=3.11u
X7 TOP BOT cap_cmim w=3.11u l=3.11u
.ends c21

.subckt c22 TOP BOT
X1 TOP BOT cap_cmim w=3.11u l=3.11u
X2 TOP BOT cap_cmim w=3.11u l=3.11u
X3 TOP BOT cap_cmim w=3.11u l=3.11u
X4 TOP BOT cap_cmim w=3.11u l=3.11u
.ends c22

.subckt cq1 TOP BOT
X1 TOP BOT cap_cmim w=1.78u l=1.78u
X2 TOP BOT cap_cmim w=1.78u l=1.78u
X3 TOP BOT cap_cmim w=1.78u l=1.78u
X4 TOP BOT cap_cmim w=1.78u l=1.78u
X5 TOP BOT cap_cmim w=1.78u l=1.78u
X6 TOP BOT cap_cmim w=1.78u l=1.78u
X7 TOP BOT cap_cmim w=1.78u l=1.78u
X8 TOP BOT cap_cmim w=1.78u l=1.78u
X9 TOP BOT cap_cmim w=1.78u l=1.78u
X10 TOP BOT cap_cmim w=1.78u l=1.78u
X11 TOP BOT cap_cmim w=1.78u l=1.78u
X12 TOP BOT cap_cmim w=1.78u l=1.78u
X13 TOP BOT cap_cmim w=1.78u l=1.78u
X14 TOP BOT cap_cmim w=1.78u l=1.78u
X15 TOP BOT cap_cmim w=1.78u l=1.78u
X16 TOP BOT cap_cmim w=1.78u l=1.78u
X17 TOP BOT cap_cmim w=1.78u l=1.78u
X18 TOP BOT cap_cmim w=1.78u l=1.78u
X19 TOP BOT cap_cmim w=1.78u l=1.78u
X20 TOP BOT cap_cmim w=1.78u l=1.78u
X21 TOP BOT cap_cmim w=1.78u l=1.78u
X22 TOP BOT cap_cmim w=1.78u l=1.78u
X23 TOP BOT cap_cmim w=1.78u l=1.78u
X24 TOP BOT cap_cmim w=1.78u l=1.78u
X25 TOP BOT cap_cmim w=1.78u l=1.78u
.ends cq1

.subckt cq2 TOP BOT
X1 TOP BOT cap_cmim w=1.78u l=1.78u
X2 TOP BOT cap_cmim w=1.78u l=1.78u
X3 TOP BOT cap_cmim w=1.78u l=1.78u
X4 TOP BOT cap_cmim w=1.78u l=1.78u
X5 TOP BOT cap_cmim w=1.78u l=1.78u
X6 TOP BOT cap_cmim w=1.78u l=1.78u
X7 TOP BOT cap_cmim w=1.78u l=1.78u
X8 TOP BOT cap_cmim w=1.78u l=1.78u
X9 TOP BOT cap_cmim w=1.78u l=1.78u
X10 TOP BOT cap_cmim w=1.78u l=1.78u
X11 TOP BOT cap_cmim w=1.78u l=1.78u
X12 TOP BOT cap_cmim w=1.78u l=1.78u
X13 TOP BOT cap_cmim w=1.78u l=1.78u
X14 TOP BOT cap_cmim w=1.78u l=1.78u
X15 TOP BOT cap_cmim w=1.78u l=1.78u
X16 TOP BOT cap_cmim w=1.78u l=1.78u
X17 TOP BOT cap_cmim w=1.78u l=1.78u
X18 TOP BOT cap_cmim w=1.78u l=1.78u
X19 TOP BOT cap_cmim w=1.78u l=1.78u
X20 TOP BOT cap_cmim w=1.78u l=1.78u
X21 TOP BOT cap_cmim w=1.78u l=1.78u
X22 TOP BOT cap_cmim w=1.78u l=1.78u
X23 TOP BOT cap_cmim w=1.78u l=1.78u
X24 TOP BOT cap_cmim w=1.78u l=1.78u
X25 TOP BOT cap_cmim w=1.78u l=1.78u
X26 TOP BOT cap_cmim w=1.78u l=1.78u
.ends cq2

.subckt cq3 TOP BOT
X1 TOP BOT cap_cmim w=1.78u l=1.78u
X2 TOP BOT cap_cmim w=1.78u l=1.78u
X3 TOP BOT cap_cmim w=1.78u l=1.78u
X4 TOP BOT cap_cmim w=1.78u l=1.78u
X5 TOP BOT cap_cmim w=1.78u l=1.78u
X6 TOP BOT cap_cmim w=1.78u l=1.78u
X7 TOP BOT cap_cmim w=1.78u l=1.78u
X8 TOP BOT cap_cmim w=1.78u l=1.78u
X9 TOP BOT cap_cmim w=1.78u l=1.78u
X10 TOP BOT cap_cmim w=1.78u l=1.78u
X11 TOP BOT cap_cmim w=1.78u l=1.78u
X12 TOP BOT cap_cmim w=1.78u l=1.78u
.ends cq3


.control
set num_threads=1
op
let i_ota_ua = i(Vsupply) * 1e6
print i_ota_ua

* loop gain of both networks, and the gain at zero output
ac dec 40 1k 10g
let gain_db = db((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
meas ac dc_gain_db find gain_db at = 1k

let tv2 = -(v(outpV2) - v(outnV2)) / (v(netpV2) - v(netnV2))
let iout2 = -(i(VzpI2) - i(VznI2))
let ti2 = -iout2 / (1 + iout2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tmag2 = db(t2)
let tph2 = 180 * cph(t2) / pi
meas ac ugf_phase2_hz when tmag2 = 0 fall = 1
meas ac phase_ugf2 find tph2 at = ugf_phase2_hz

let tv1 = -(v(outpV1) - v(outnV1)) / (v(netpV1) - v(netnV1))
let iout1 = -(i(VzpI1) - i(VznI1))
let ti1 = -iout1 / (1 + iout1)
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tmag1 = db(t1)
let tph1 = 180 * cph(t1) / pi
meas ac ugf_phase1_hz when tmag1 = 0 fall = 1
meas ac phase_ugf1 find tph1 at = ugf_phase1_hz

* cph starts from the principal value at 1 kHz, where the loop gain sits near 0 degrees
let pm_phase1_deg = 180 + phase_ugf1 - 360 * floor(tph1[0] / 360 + 0.5)
let pm_phase2_deg = 180 + phase_ugf2 - 360 * floor(tph2[0] / 360 + 0.5)
let pm_deg = min(pm_phase1_deg, pm_phase2_deg)
print pm_deg pm_phase1_deg pm_phase2_deg ugf_phase1_hz ugf_phase2_hz dc_gain_db

* gain over the swing, out to +-0.21 V on each output
alter @Vtarget[dc] = -0.42
op
ac lin 1 1k 1k
let gain_lo_db = db((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
print gain_lo_db

alter @Vtarget[dc] = -0.21
op
ac lin 1 1k 1k
let gain_half_lo_db = db((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
print gain_half_lo_db

alter @Vtarget[dc] = 0.21
op
ac lin 1 1k 1k
let gain_half_hi_db = db((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
print gain_half_hi_db

alter @Vtarget[dc] = 0.42
op
ac lin 1 1k 1k
let gain_hi_db = db((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
print gain_hi_db
.endc
.end
