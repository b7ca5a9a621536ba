* kavnotch_sdm tone: -6 dBFS at fs/152 (194.28 kHz), 1216 points (by default) after 64 settling cycles
* The sequencer runs as RTL through d_cosim behind kit output buffers. The co-simulation makes ngspice
* cut trtol to 1, so xtrtol restores the default of 7, and KLU solves the matrix.
.include cells/kavnotch_sdm.spice
.include cells/sequencer_cosim.spice

.param tclk = {1/29.53125e6}
.param trelease = {5*tclk}
.param ftone = {29.53125e6/152}
.param vpeak = {vref*10**(-6/20)}
* points in the SNDR record after 64 settling cycles; make tone-long sets 2432
.param record = 1216

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

VINP sinp 0 SIN({vcm} {vpeak/2} {ftone})
VINN sinn 0 SIN({vcm} {-vpeak/2} {ftone})
RINP sinp vinp 1k
RINN sinn vinn 1k

VREFP srefp 0 {vcm+vref/2}
VREFN srefn 0 {vcm-vref/2}
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

VCLK clk 0 PULSE(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+200p} 0)

XDUT vinp vinn vrefp vrefn clk pd dout valid vdd vss kavnotch_sdm
CDOUT dout 0 50f
CVALID valid 0 50f

.option klu
.tran 1n {(record+128)*tclk}

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(dout) v(valid)
run
wrdata tone.dat v(clk) v(pd) v(dout) v(valid)
.endc
.end
