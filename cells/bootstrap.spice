* bootstrap: constant-Vgs gate drive for the input switches of one pin
.subckt bootstrap VIN P1D P1DB PD GATE VDD VSS

* boot capacitor
XCB TOP BOT cap_cmim w=20u l=20u $ 0.6 pF, four times the gate load

* recharge in phase 2
XMTP TOP GATE VDD TOP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ refills the charge lost each cycle
XMB BOT P1DB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ slow enough for GATE to follow the cap down
XMBH BOT Y VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ holds BOT while GATE discharges

* gate switch and its control
XMG GATE N TOP TOP sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ GATE rise well under 1 ns
XMNH N GATE TOP TOP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, loses to XMNL at turn-on
XMNL N GATE BOT VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ turn-on kick from the precharged GATE
* At ss_cold XMNH alone can leave N low with TOP half charged, and XMG then ties TOP to
* the discharged GATE for good. Lifting N from VDD in phase 2 breaks that state.
XMNU N Y VDD VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ only has to start XMNH

* bottom plate follows VIN in phase 1
XMI BOT GATE VIN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ lifts the cap within 0.3 ns

* GATE precharge and discharge through a cascode
* X sits at VDD in phase 1, which keeps the cascode within VDD and precharges GATE to a
* threshold below VDD before the cap is switched on. X falls two stages after P1D, so the
* cap has brought GATE down to about VDD before the cascode starts to pull.
XMC GATE VDD X VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ discharges the gate load in 0.3 ns
XMYP Y P1D VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ stiff against the Miller kick from P1D
XMYN Y P1D VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ stiff against the Miller kick from P1D
XMXP X Y VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ precharges GATE in 0.3 ns
XMXN X Y VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ carries the GATE discharge

* Miller kick damping
* Both delay nodes get a small capacitor, which keeps their overshoot past the rails to a
* few tens of mV. PD needs no device here because the clockgen holds P1D low in PD.
XCX X VSS cap_cmim w=4u l=4u $ 24 fF
XCY Y VSS cap_cmim w=4u l=4u $ 24 fF
.ends
