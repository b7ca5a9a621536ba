* integrator 1 settling: one full-scale packet after 32 cycles of operation, loaded by its next stages
.param tclk = {1/29.53125e6}
.param trelease = {2*tclk}
.param treset = {8*tclk}
.param tstep = {40.5*tclk}

* Separate common modes of the input and the references, both at vcm by default.
* The outside-CI run moves the input alone by 50 mV either way.
.param vinoffset = 0
.param vincm = {vcm+vinoffset}
.param vrefcm = {vcm}

* Blocks around integrator 1. Where they are listed cells, the configuration supplies them
* and drops these copies.
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/booster.spice
.include $ROOT/cells/bootstrap.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/ota2.spice
.include $ROOT/cells/quantizer.spice

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* input at zero until the step cycle, then +0.5 V differential (u = +1)
VINP sinp 0 PWL(0 {vincm} {tstep} {vincm} {tstep+200p} {vincm+0.25})
VINN sinn 0 PWL(0 {vincm} {tstep} {vincm} {tstep+200p} {vincm-0.25})
RINP sinp vinp 1k
RINN sinn vinn 1k

VREFP srefp 0 {vrefcm+vref/2}
VREFN srefn 0 {vrefcm-vref/2}
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

* 41 clock pulses; the last phase 2 then runs four times its length for the final value
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk} 41)
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+200p} 0)
VRST rst 0 PWL(0 {vdd} {treset} {vdd} {treset+200p} 0)

* D comes from a quantizer of its own, so that the DAC sees a real latch driving the
* macro's D load. Its V1 input alternates +-3 mV (about 1 mV at the latch) each phase 1, so
* most decisions come with little overdrive. A 50 mV step forces D high in the cycle before
* the step and low in the step cycle (DAC at -0.5 V), so the step always runs from the same
* state. With the alternation alone the quantizer's memory could lock D to the other phase.
VQD1 qd1s 0 PULSE({vcm-1.5m} {vcm+1.5m} {tclk/4} 200p 200p {tclk-200p} {2*tclk} 20)
VQD2 qd2s 0 PULSE({vcm+1.5m} {vcm-1.5m} {tclk/4} 200p 200p {tclk-200p} {2*tclk} 20)
VQD3 qd1p qd1s PWL(0 0 {tstep-1.25*tclk} 0 {tstep-1.25*tclk+200p} 25m {tstep-tclk/4} 25m {tstep-tclk/4+200p} -25m)
VQD4 qd1n qd2s PWL(0 0 {tstep-1.25*tclk} 0 {tstep-1.25*tclk+200p} -25m {tstep-tclk/4} -25m {tstep-tclk/4+200p} 25m)
VQDCM qdcm 0 {vcm}
XCLKD clk pd qp1 qp1b qp1d qp1db qp2 qp2b qp2d qp2db qstrobe qp1dl vdd vss clockgen
* Its Cq3 switches see a constant input, so their gates sit on VDD rather than a bootstrap.
* It shares the macro's P2DX, which its two top-plate switches load by about 2 fF more than
* the macro does. The loop's own quantizer XQ below is there as integrator 1's load, and its
* outputs drive nothing.
XQD qd1p qd1n qdcm qdcm qdcm qdcm vdd vdd qstrobe qp1d qp1db qp2d qp2db p2dx pd d db qdcm vdd vss
+ quantizer
* the sequencer's D input and the D and DB wires
XSEQD seqd vdd d vdd vss sg13g2_and2_1
XW5 d vss cparasitic c=25f
XW6 db vss cparasitic c=20f

* the analog core of the macro, with the top level's wire loads
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db strobe p1dl vdd vss clockgen
XBOOST p1 p1b p2 p2b p2d p2db vcm pd p1x p2x p2dx rst rstx vdd vss booster
XBOOTP vinp p1d p1db pd gatep p1dl vdd vss bootstrap
XBOOTN vinn p1d p1db pd gaten p1dl vdd vss bootstrap
XBIAS pd vbn vbnc vbp vbpc vcm vdd vss bias
XINT1 vinp vinn gatep gaten vrefp vrefn v1p v1n p1x p2x p1d p1db p2d p2db d db rstx pd
+ vbn vbnc vbp vbpc vcm vdd vss integrator1
XINT2 v1p v1n vinp vinn gatep gaten v2p v2n p1x p2x p2dx p1d p1db p2d p2db rstx pd
+ vbn vbnc vbp vbpc vcm vdd vss integrator2
XQ v1p v1n v2p v2n vinp vinn gatep gaten strobe p1d p1db p2d p2db p2dx pd dq dqb vcm vdd vss
+ quantizer
XW1 v1p vss cparasitic c=20f
XW2 v1n vss cparasitic c=20f
XW3 p2x vss cparasitic c=40f
XW4 p1x vss cparasitic c=40f
XW7 rstx vss cparasitic c=30f
XW8 p1d vss cparasitic c=40f
XW9 p1db vss cparasitic c=40f
XW10 p2d vss cparasitic c=40f
XW11 p2db vss cparasitic c=40f
XW12 p2dx vss cparasitic c=30f
XW13 p1dl vss cparasitic c=20f
XW14 strobe vss cparasitic c=15f
XW15 gatep vss cparasitic c=25f
XW16 gaten vss cparasitic c=25f
XW17 vinp vss cparasitic c=30f
XW18 vinn vss cparasitic c=30f
XW19 v2p vss cparasitic c=15f
XW20 v2n vss cparasitic c=15f
XW21 vcm vss cparasitic c=50f
XW22 vbn vss cparasitic c=30f
XW23 vbnc vss cparasitic c=30f
XW24 vbp vss cparasitic c=30f
XW25 vbpc vss cparasitic c=30f
XW26 vrefp vss cparasitic c=20f
XW27 vrefn vss cparasitic c=20f

.tran 0.5n {43*tclk}

.control
set wr_singlescale
set wr_vecnames
save v(qstrobe) v(strobe) v(clk) v(p2) v(p2d) v(d) v(db) v(v1p) v(v1n) v(xint1.sump) v(xint1.sumn)
run
wrdata settle.dat v(clk) v(p2) v(p2d) v(d) v(db) v(v1p) v(v1n) v(xint1.sump) v(xint1.sumn)
.endc
.end
