# kavnotch_sdm

kavnotch_sdm is a second-order discrete-time delta-sigma modulator hard macro on IHP
SG13G2 for the baseband of a one-segment mobile TV receiver. It runs at 29.53125 MHz
with a 1-bit quantizer and OSR 38 (band 388.5 kHz). Feedforward paths from the input into
both integrators and the quantizer put a zero pair in the signal transfer function at
fs/19 = 1.554 MHz, so a narrowband interferer within ±2% of that frequency is suppressed
before decimation. The technique follows "ΣΔ-Modulator with High Nearby Interferers
Suppression by Transmission Zeroes" (Moue and Matsuzawa, sections 3 and 4).

The macro is first built at transistor level and works at the typical corner. Corners,
mismatch, the model, the layout of integrator 1 and the logic flow follow.

## Block diagram

```
              VREFP VREFN
                 |    |
 VINP --+--[bootstrap]--+                          +------------------+
 VINN --+--[bootstrap]--+-> GATEP/GATEN            |                  |
        |               |                          |                  v
        +-----> [integrator1: Cs1, Ci1, ota1] --V1--+--> [integrator2: C21, C22, Ci2, ota2] --V2--+
        |          ^ DAC (D)                        |          ^ b2, crossed                     |
        |          |                                v                                           v
        +--------------------------------------> [quantizer: Cq1 V1 + Cq2 V2 + Cq3 VIN, StrongARM] --> D
                   |                                                                            |
                   +----------------------------------------------------------------------------+
 CLK --> [clockgen] --> P1 P2 P1D P2D STROBE --> [booster] --> P1X P2X P2DX (VCM + VDD)
 PD  --> [bias: beta multiplier, VCM divider]
 CLK, PD, D --> [sequencer] --> RST (integrator reset), DOUT, VALID
```

| cell | function | MOS |
|---|---|---|
| `integrator1`, `ota1` | folded-cascode OTA with SC CMFB on a replica reference, shared Cs1 for input and DAC, reset | 34 + 11 |
| `integrator2`, `ota2` | the same at half current, crossed feedforward branch C22, bottom plates tied to VCM in phase 2 | 38 + 11 |
| `quantizer` | passive sum of Cq1, Cq2, Cq3, StrongARM latch, output latch, PD clear | 53 |
| `bootstrap` (two) | constant-Vgs gate for the input switches of one pin | 2 × 10 |
| `booster` | phases boosted to VCM + VDD for the switches at VCM | 15 |
| `clockgen` | non-overlapping and delayed phases, latch strobe | 48 |
| `bias` | beta multiplier on rppd with start-up, power-down, VCM divider | 21 |
| `sequencer` | SystemVerilog, synthesised by Yosys to sg13g2_stdcell | 370 |
| `kavnotch_sdm` | top level with estimated wire loads | |

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, ±0.5 V full scale around 0.6 V |
| VREFP, VREFN | in | references, 0.5 V differential |
| CLK | in | 29.53125 MHz, high is phase 1 |
| PD | in | power-down, high asserted, acts at once |
| DOUT | out | bit stream, registered on the CLK rise |
| VALID | out | high once the bias and both integrators have settled after PD release |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Figures from `signoff run signoff/kavnotch.toml` in the CI run of a clean clone on
2026-12-23, on the schematic with estimated wire loads. tt is 1.2 V and 27 C, ss_cold
1.08 V and -40 C, ss_hot 1.08 V and 85 C, ff_hot 1.32 V and 85 C. Rows that the
specification gives at fewer corners are blank elsewhere.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, -6 dBFS tone at 194.28 kHz (`tone`) | >= 48 dB | 54.3 dB | | | |
| wake-up, PD release to VALID (`modulator`) | <= 2 us | 1.677 us | 1.677 us | 1.677 us | 1.676 us |
| VALID after bias and CM settled (`modulator`) | >= 0 ns | 1321 ns | **-67 ns** | 1355 ns | 1355 ns |
| sinc2 error at +-0.25 FS (`modulator`) | <= 1 %FS | 0.10 | 0.20 | 0.15 | 0.24 |
| active power (`modulator`) | <= 3 mW | 0.47 mW | | | |
| integrator 1 settling to 0.1% (`settle`) | <= 14 ns | 11.1 ns | 12.1 ns | 9.9 ns | 12.3 ns |
| PD supply current (`pd`) | <= 5 uA | | | | 0.61 uA |
| DOUT and VALID with PD high (`pd`) | <= 0.1 V | 0.17 mV | 0.39 mV | 0.23 mV | 0.14 mV |
| OTA 1 phase margin (`ota1`) | >= 60 deg | 64.1 | 68.8 | 68.7 | 61.1 |
| OTA 2 phase margin (`ota2`) | >= 60 deg | 72.0 | 75.6 | 75.5 | 69.5 |
| bias start-up (`bias`) | <= 500 ns | 184 ns | 131 ns | 235 ns | 176 ns |
| OTA 1 input CM less VCM (`modulator`, own row) | +-0.1 V | +27 mV | +16 mV | +18 mV | +42 mV |
| OTA 2 input CM less VCM (`modulator`, own row) | +-0.1 V | +19 mV | -13 mV | -8 mV | +50 mV |
| bootstrap stress margin (`bootstrap`, goal) | >= 0 V | **-0.225 V** | **-0.288 V** | **-0.220 V** | **-0.205 V** |

Misses are in bold. At ss_cold the output common mode of integrator 2 steps by about
7 mV when reset ends and settles 67 ns after VALID. The bootstrap overshoots VDD for
tens of picoseconds at turn-on and turn-off (doc/failures.rst).

The STF, NTF, peak SNDR, IM3 and model-agreement rows wait for the `stf` bench and the
model, and the logic rows for the sequencer's logic bench and flow. They, and every miss
above, stand in `signoff/pending` with their reasons.

The whole-macro benches run with ngspice's trtol at 1, because at its default of 7 the
transient stops with "timestep too small" at some turn-ons of the bootstrap. That makes
`modulator` take more than its 25-minute budget at ss_cold, so its time-out is 45
minutes (pending as bench-time).

The tone record is 608 points, so its SNDR scatters by several dB with the noise
pattern. On the ideal loop the same measurement reads 51 to 60 dB over 16 tone phases,
and its mean lies within 1 dB of a 2^16-point record (`tests/test_measure.py`). The same
design read 61.1 dB at ngspice's default tolerance and 57.8 dB at reltol = 1e-4, before
the CMFB change, which is more than a tenth of the margin, so the tolerance check of the
plan is not met for `tone`. It was not run for `modulator`.

Three block budgets of the plan are missed by the first cut, with no locked row on them
yet: the OTA DC gain is 53.6 dB against 60 dB for OTA 1 (scratch DC sweep at tt), the
comparator's offset is about 10 mV sigma against 5 mV (six mismatch draws of the
quantizer's own bench at tt), and the bias block draws 111 uA at ff_hot against 0.1 mA.
doc/failures.rst keeps these with the other open failures.

![Spectrum of DOUT in the tone bench](doc/tone_spectrum.png)

`doc/tone_spectrum.png` is written by `scripts/plot_tone.py` from the `tone.dat` of a
`signoff sim signoff/kavnotch.toml tone --corner tt` run of the same design, which read
54.3 dB.


## Set-up

The project needs `signoff`, the sign-off command installed on the design machines,
with ngspice 45, Yosys (with read_slang), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Python 3.11 needs numpy, scipy, matplotlib and pytest.

    make          # builds the sequencer's netlist from its RTL
    make check    # runs the Python tests, then signoff run signoff/kavnotch.toml

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, which CI prints.

`make settle-cm` runs the `settle` bench at ss_cold with the input common mode 50 mV
above and below the references' common mode. It is not part of CI.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks and their post scripts |
| `kavnotch/` | measurement code (sinc2, SNDR, edges, supply power) and the ideal loop |
| `scripts/` | Yosys script and the netlist converter |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | Python tests, their cases, and planted faults |
| `doc/` | design review and design failures |
