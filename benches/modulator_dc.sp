* kavnotch_sdm modulator DC windows: 128 cycles at +0.25 FS and 128 at -0.25 FS, sequencer in RTL
* No figure of this deck needs the sequencer's transistors, so its RTL runs through d_cosim. VALID
* rises 54.5 cycles in and the first window ends at the CLK fall of cycle 182. The input steps at
* cycle 184, and the second window starts 8 cycles later to let the loop settle. It ends at the
* fall of cycle 319, and the OTA input common mode is read over the 16 CLK rises up to 320.5.
.include cells/kavnotch_sdm.spice
.include cells/sequencer_cosim.spice

.option klu

.param tclk = {1/29.53125e6}
.param trelease = {5*tclk}
.param tstep = {184*tclk}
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

.tran 0.5n {321*tclk}

.control
set num_threads=1
* d_cosim cuts trtol to 1 unless told otherwise
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(dout) v(valid) v(xdut.rst) v(xdut.xint1.sump) v(xdut.xint1.sumn)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.vcm)
run
wrdata modulator_dc.dat v(clk) v(pd) v(dout) v(valid) v(xdut.rst) v(xdut.xint1.sump)
+ v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.vcm)
.endc
.end
