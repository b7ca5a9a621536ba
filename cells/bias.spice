* kavnotch_sdm bias generator

.subckt bias PD VBN VBNC VBP VBPC VCM VDD VSS

* power-down inverter
XM1 PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic only
XM2 PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; logic only

* beta multiplier, 10 uA a branch at tt
* Long NMOS leak about 16 nA/um at ff_hot with VDD across them, because their
* threshold drops with L. XM20 and XM21 open the sources of the two NMOS whose
* drains sit at VDD in power-down, so those sources float up and cut them off.
XM3 VBN VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; reference for every NMOS source, 5 um fingers as in the OTAs
XM4 VBP VBN NSW VSS sg13_lv_nmos w=40u l=1u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; ratio 4 sets the drop on XR1
XM20 NSW PDB NSRC VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; about 50 Ohm in series with XR1
XR1 NSRC VSS VSS rppd w=1u l=26.5u ; 6.9 kOhm gives 10 uA at tt
XM5 VBN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; same as XM6
XM6 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; reference for every PMOS source

* start-up
XM7 START PD VDD VDD sg13_lv_pmos w=0.5u l=20u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weak pull-up, well under 1 uA once running
XM8 START VBN VSS VSS sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; lets START fall only near the final VBN, still 10 x XM7 there
XM9 START PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; holds START low in power-down
XM10 VBP START VBN VSS sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; kick current from XM6 into XM3, sized for the heavy gate load

* NMOS cascode gate, one IR drop above the sinks
XM11 VBNC VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 10 uA copy
XM12 VBNC VBNC NCAS VSS sg13_lv_nmos w=20u l=1.5u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; same L and density as the OTA cascodes
XR2 NCAS VSS VSS rppd w=1u l=77u ; 20 kOhm, 0.2 V at tt

* PMOS cascode gate, one IR drop below the sources
XR3 VDD PCAS VSS rppd w=1u l=65.5u ; 17 kOhm, 0.17 V leaves the PMOS cascodes room at the top of the swing
XM13 VBPC VBPC PCAS VDD sg13_lv_pmos w=20u l=0.3u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; same L and density as the OTA cascodes
XM14 VBPC VBN NCOPY VSS sg13_lv_nmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 10 uA copy
XM21 NCOPY PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; opens in power-down, see below

* power-down clamps
XM15 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; only has to beat the start-up kick
XM16 VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; small, node carries no current in power-down
XM17 VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XM15
XM18 VBPC PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XM16

* VCM divider
XM19 VTOP PD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; about 0.25 kOhm, small against XR4
* The summing nodes sit some 20 to 30 mV above VCM once reset ends, and the
* top-plate switches return that charge into VCM every cycle. 7.5 kOhm of
* source resistance keeps the resulting VCM step under about 7 mV at ff_hot.
XR4 VTOP VCM VSS rppd w=0.5u l=29u ; 15 kOhm a half, 40 uA at tt
XR5 VCM VSS VSS rppd w=0.5u l=29u ; pulls VCM to VSS in power-down
XC1 VCM VSS cap_cmim w=50u l=50u ; 3.8 pF against the booster kicks

.ends bias
