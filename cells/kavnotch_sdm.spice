* kavnotch_sdm top level with estimated wire loads

.subckt kavnotch_sdm VINP VINN VREFP VREFN CLK PD DOUT VALID VDD VSS

* clocks
XCLK CLK PD P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE P1DL VDD VSS clockgen
XBOOST P1 P1B P2 P2B P2D P2DB VCM PD P1X P2X P2DX RST RSTX VDD VSS booster
XBOOTP VINP P1D P1DB PD GATEP P1DL VDD VSS bootstrap
XBOOTN VINN P1D P1DB PD GATEN P1DL VDD VSS bootstrap

* bias and VCM
XBIAS PD VBN VBNC VBP VBPC VCM VDD VSS bias

* loop
XINT1 VINP VINN GATEP GATEN VREFP VREFN V1P V1N P1X P2X P1D P1DB P2D P2DB D DB RSTX PD
+ VBN VBNC VBP VBPC VCM VDD VSS integrator1
XINT2 V1P V1N VINP VINN GATEP GATEN V2P V2N P1X P2X P2DX P1D P1DB P2D P2DB RSTX PD
+ VBN VBNC VBP VBPC VCM VDD VSS integrator2
XQ V1P V1N V2P V2N VINP VINN GATEP GATEN STROBE P1D P1DB P2D P2DB P2DX PD D DB VCM VDD VSS
+ quantizer

* wake-up and output
XSEQ CLK PD D RST DOUT VALID VDD VSS sequencer

* Wire loads, from routes of 100 to 300 um at about 0.15 fF/um between the blocks of a
* macro some 300 um on a side. The phases and GATEP/GATEN reach all three loop blocks.
XW01 P1X VSS cparasitic c=40f
XW02 P2X VSS cparasitic c=40f
XW03 P2DX VSS cparasitic c=30f
XW04 P1D VSS cparasitic c=40f
XW05 P1DB VSS cparasitic c=40f
XW06 P2D VSS cparasitic c=40f
XW07 P2DB VSS cparasitic c=40f
XW08 STROBE VSS cparasitic c=15f
XW09 GATEP VSS cparasitic c=25f
XW10 GATEN VSS cparasitic c=25f
XW11 VINP VSS cparasitic c=30f
XW12 VINN VSS cparasitic c=30f
XW13 V1P VSS cparasitic c=20f
XW14 V1N VSS cparasitic c=20f
XW15 V2P VSS cparasitic c=15f
XW16 V2N VSS cparasitic c=15f
XW17 D VSS cparasitic c=25f
XW18 DB VSS cparasitic c=20f
XW19 RST VSS cparasitic c=30f
XW20 VCM VSS cparasitic c=50f
XW21 VBN VSS cparasitic c=30f
XW22 VBNC VSS cparasitic c=30f
XW23 VBP VSS cparasitic c=30f
XW24 VBPC VSS cparasitic c=30f
XW25 CLK VSS cparasitic c=20f
XW26 PD VSS cparasitic c=30f
XW27 VREFP VSS cparasitic c=20f
XW28 VREFN VSS cparasitic c=20f
XW29 RSTX VSS cparasitic c=30f
XW30 P1DL VSS cparasitic c=20f

.ends kavnotch_sdm
