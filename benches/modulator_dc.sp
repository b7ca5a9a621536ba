* kavnotch_sdm modulator DC windows: 128 cycles at +0.25 FS and 128 at -0.25 FS, sequencer netlist
* VALID rises 54.5 cycles in and the first window ends at the CLK fall of cycle 182. The input
* steps at cycle 190, and the second window starts 8 cycles later and ends at the fall of 325.
* With the RTL co-simulated (xtrtol=7 and KLU) or the step at cycle 184, dc_transfer and the
* model's agreement at tt moved by two to four sinc2 steps of 0.049 %FS, more than a tenth of
* their margins, so this deck keeps the netlist, the default trtol and the 330 cycles.
.include cells/kavnotch_sdm.spice
.include build/sequencer/sequencer.spice

.param tclk = {1/29.53125e6}
.param trelease = {5*tclk}
.param tstep = {190*tclk}
.param vdiff = {0.25*vref}

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* input through the mixer's 1 kOhm a side, steps to -0.25 FS at tstep
VINP sinp 0 PWL(0 {vcm+vdiff/2} {tstep} {vcm+vdiff/2} {tstep+200p} {vcm-vdiff/2})
VINN sinn 0 PWL(0 {vcm-vdiff/2} {tstep} {vcm-vdiff/2} {tstep+200p} {vcm+vdiff/2})
RINP sinp vinp 1k
RINN sinn vinn 1k

* references
VREFP srefp 0 {vcm+vref/2}
VREFN srefn 0 {vcm-vref/2}
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

* CLK high is phase 1; PD released after five cycles
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+200p} 0)

XDUT vinp vinn vrefp vrefn clk pd dout valid vdd vss kavnotch_sdm
CDOUT dout 0 50f
CVALID valid 0 50f

.tran 0.5n {330*tclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(dout) v(valid) v(xdut.rst) v(xdut.xint1.sump) v(xdut.xint1.sumn)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.vcm)
run
wrdata modulator_dc.dat v(clk) v(pd) v(dout) v(valid) v(xdut.rst) v(xdut.xint1.sump)
+ v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.vcm)
.endc
.end
