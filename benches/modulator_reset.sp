* kavnotch_sdm modulator reset at +0.02 FS: both integrators held while D follows the input's sign
* A small input moves a DAC packet of nearly full scale every cycle of reset, which is the reset
* switches' worst case. RST falls at cycle 46.5, so the run stops half a cycle later.
.include cells/kavnotch_sdm.spice
.include cells/sequencer_cosim.spice

.option klu

.param tclk = {1/29.53125e6}
.param trelease = {5*tclk}
.param vdiff = {0.02*vref}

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

.tran 0.5n {47*tclk}

.control
set num_threads=1
* d_cosim cuts trtol to 1 unless told otherwise
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run
wrdata modulator_reset.dat v(clk) v(pd) v(xdut.rst) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
