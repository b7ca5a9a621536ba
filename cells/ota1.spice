* kavnotch_sdm integrator 1 amplifier: folded cascode, NMOS input

.subckt ota1 INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS

* input pair, 80 uA a side
XM1 FOLDN INP TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; long enough for matching, 16 fingers for a common-centroid pair
XM2 FOLDP INN TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; as XM1
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=160u l=1u ng=32 ad=46.4p as=46.4p pd=320.58u ps=320.58u ; 16 x the bias diode, 160 uA: at 80 uA the drawn integrator slewed for 8 ns of its 17 ns settling at ss_cold; 5 um fingers as the diode, since 10 um ones carry a third more

* PMOS sources and cascodes
* Each cascode carries half the tail current so that both outputs slew at the
* same rate. A smaller share buys gain but starves one output while slewing.
XM4 FOLDP VBP VDD VDD sg13_lv_pmos w=160u l=1u ng=16 ad=46.4p as=46.4p pd=320.58u ps=320.58u ; 160 uA, L of the bias reference; 10 um fingers to halve the extracted devices, 3% less current than the 5 um reference, as the replica's XMC1
XM5 FOLDN VBP VDD VDD sg13_lv_pmos w=160u l=1u ng=16 ad=46.4p as=46.4p pd=320.58u ps=320.58u ; as XM4
* The fold pole sets the phase margin, so these cascodes are short. At
* L = 0.7 um their gates held it near 300 MHz, against a UGF of 250 MHz.
XM6 OUTP VBPC FOLDP VDD sg13_lv_pmos w=80u l=0.3u ng=8 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; short for the fold pole, wide for a low saturation voltage at the top of the swing, 10 um fingers
XM7 OUTN VBPC FOLDN VDD sg13_lv_pmos w=80u l=0.3u ng=8 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; as XM6

* NMOS cascodes and sinks
* The kit's NMOS reaches a gm/gds of only 20 to 30 at any length, hence the long,
* wide cascodes and long sinks. With the 160 uA tail the gain is about 54 dB at tt
* and 48 dB at ss_hot.
XM8 OUTP VBNC SINKP VSS sg13_lv_nmos w=80u l=1.5u ng=8 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; gm/gds near 30, wide for the bottom of the swing; its 10 um fingers hold SINKP 15 mV above the replica's RSINK
XM9 OUTN VBNC SINKN VSS sg13_lv_nmos w=80u l=1.5u ng=8 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; as XM8
* CMC drives the whole sink. A partial share needs a larger CMC shift to
* absorb the same current error, and the switched-capacitor feedback turns
* that shift straight into output common-mode error.
XM10 SINKP CMC VSS VSS sg13_lv_nmos w=40u l=2u ng=16 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; 80 uA, long for output resistance, 2.5 um fingers as in the replica
XM11 SINKN CMC VSS VSS sg13_lv_nmos w=40u l=2u ng=16 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; as XM10

.ends ota1
