* kavnotch_sdm power-down: PD asserted while converting, then CLK held low for 1 us
.include cells/kavnotch_sdm.spice
.include build/sequencer/sequencer.spice

.param tclk = {1/29.53125e6}
.param trelease = {3*tclk}
.param tassert = {60*tclk}
.param vdiff = {0.25*vref}

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

VINP sinp 0 {vcm+vdiff/2}
VINN sinn 0 {vcm-vdiff/2}
RINP sinp vinp 1k
RINN sinn vinn 1k

VREFP srefp 0 {vcm+vref/2}
VREFN srefn 0 {vcm-vref/2}
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

* 65 clock pulses, so CLK stops low five cycles after PD rises
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk} 65)
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+200p} 0 {tassert} 0 {tassert+200p} {vdd})

XDUT vinp vinn vrefp vrefn clk pd dout valid vdd vss kavnotch_sdm
CDOUT dout 0 50f
CVALID valid 0 50f

.tran 0.5n {66*tclk+1u}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(dout) v(valid) i(vdd)
run
wrdata pd.dat v(clk) v(pd) v(dout) v(valid) i(vdd)
.endc
.end
