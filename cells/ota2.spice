* kavnotch_sdm integrator 2 amplifier: folded cascode, NMOS input

.subckt ota2 INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS

* input pair, 20 uA a side
XM1 FOLDN INP TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; half of ota1 at the same densities
XM2 FOLDP INN TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; as XM1
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=40u l=1u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; 4 x the bias diode, 40 uA

* PMOS sources and cascodes
* Each cascode carries half the tail current so that both outputs slew at the
* same rate. A smaller share buys gain but starves one output while slewing.
XM4 FOLDP VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; 40 uA, L of the bias reference
XM5 FOLDN VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; as XM4
XM6 OUTP VBPC FOLDP VDD sg13_lv_pmos w=40u l=0.3u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; short for the fold pole, density of the bias diode
XM7 OUTN VBPC FOLDN VDD sg13_lv_pmos w=40u l=0.3u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; as XM6

* NMOS cascodes and sinks
XM8 OUTP VBNC SINKP VSS sg13_lv_nmos w=40u l=1.5u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; density of the bias diode
XM9 OUTN VBNC SINKN VSS sg13_lv_nmos w=40u l=1.5u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; as XM8
* CMC drives the whole sink. A partial share needs a larger CMC shift to
* absorb the same current error, and the switched-capacitor feedback turns
* that shift straight into output common-mode error.
XM10 SINKP CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 20 uA, half of ota1, 2.5 um fingers as in the replica
XM11 SINKN CMC VSS VSS sg13_lv_nmos w=10u l=2u ng=4 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; as XM10

.ends ota2
