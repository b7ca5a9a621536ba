* kavnotch_sdm modulator wake-up: PD release to VALID, then 16 cycles at +0.25 FS, sequencer netlist
* The sequencer's transistors stay in this deck because VALID's timing and the supply power are
* theirs. VALID rises 54.5 cycles in, and the settled levels and the power are read over the 16
* cycles after it, so the run stops at 72 cycles. In the 469d8cb records at tt and ss_cold, levels
* and power over those 16 cycles came within 0.5 mV and 0.001 mW of those over 128 cycles.
.include cells/kavnotch_sdm.spice
.include build/sequencer/sequencer.spice

.param tclk = {1/29.53125e6}
.param trelease = {5*tclk}
.param vdiff = {0.25*vref}

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* input through the mixer's 1 kOhm a side
VINP sinp 0 {vcm+vdiff/2}
VINN sinn 0 {vcm-vdiff/2}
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

.tran 0.5n {72*tclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(valid) v(xdut.rst) i(vdd) v(xdut.vbn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p)
+ v(xdut.v2n)
run
wrdata modulator_wakeup.dat v(clk) v(pd) v(valid) v(xdut.rst) i(vdd) v(xdut.vbn) v(xdut.v1p)
+ v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
