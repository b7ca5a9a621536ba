kavnotch_sdm datasheet
======================

kavnotch_sdm is a second-order discrete-time delta-sigma modulator hard macro on IHP
SG13G2 for the baseband of a one-segment mobile TV receiver. It samples a differential
input of ±0.5 V full scale at 29.53125 MHz and gives a 1-bit stream with an oversampling
ratio of 38, so the signal band is 388.5 kHz. Feedforward paths from the input into both
integrators and the quantizer put a zero pair in the signal transfer function (STF) at
fs/19 = 1.554 MHz. A narrowband interferer within ±2% of that frequency is suppressed by
more than 20 dB before decimation, while the macro keeps 48 dB of peak SNDR in the band.
The technique follows "ΣΔ-Modulator with High Nearby Interferers Suppression by
Transmission Zeroes" (Moue and Matsuzawa, sections 3 and 4).

Operation
---------

The loop is a CIFF structure with delaying integrators. With u the input and d the
decision, both in full-scale units,

.. code-block:: text

   v1[n+1] = v1[n] + a1 (u[n] - d[n])
   v2[n+1] = v2[n] + c1 v1[n] + b2 u[n]
   y[n]    = k1 v1[n] + k2 v2[n] + b3 u[n],   d[n] = sign(y[n])

with a1 = 0.2, c1 = 0.25, b2 = -0.1417 and k1 : k2 : b3 = 3.833 : 4.000 : 1.846. The NTF
has both zeros at DC, an out-of-band gain of 1.5 and \|D(1)\| = 0.2. The input and the DAC
share one sampling capacitor in integrator 1, so the STF is 0 dB at DC whatever the
capacitor ratios. The notch frequency depends only on the ratios k2 c1 a1 / b3, which are
built from unit capacitors.

.. code-block:: text

                   VREFP VREFN
                      |    |
   VINP --+--[bootstrap]---+                          +----------------+
   VINN --+--[bootstrap]---+-> GATEP/GATEN            |                |
          |                                           |                v
          +----> [integrator1: Cs1, Ci1, ota1] --V1---+--> [integrator2: C21, C22, Ci2, ota2] --V2--+
          |          ^ DAC (D)                        |          ^ b2, crossed                       |
          |          |                                v                                             v
          +--------------------------------------> [quantizer: Cq1 V1 + Cq2 V2 + Cq3 VIN, StrongARM] --> D
   CLK --> [clockgen] --> phases --> [booster] --> boosted phases, RSTX
   PD  --> [bias: beta multiplier, VCM divider]
   CLK, PD, D --> [sequencer] --> RST, DOUT, VALID

CLK high is phase 1, in which the input is sampled and the quantizer's capacitors follow
V1, V2 and the input. The StrongARM latch decides at the falling edge, and in phase 2 the
DAC moves integrator 1's packet while integrator 2 integrates. The switches at the
common-mode level run on phases boosted above VCM, and the input switches on
constant-Vgs bootstraps, so every switch has overdrive at 1.08 V and -40 C.

After PD falls the sequencer holds both integrators in reset, releases them 8 cycles
before the end of a 48-cycle count and then raises VALID. DOUT is the decision registered
on the rising edge of CLK and stays low until VALID.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - pin
     - direction
     - function
   * - VINP, VINN
     - in
     - differential input, ±0.5 V full scale around 0.6 V, driven through 1 kOhm a side
   * - VREFP, VREFN
     - in
     - references, 0.5 V differential around 0.6 V, each driven through 50 Ohm with 100 pF
       at the pin, as in every testbench
   * - CLK
     - in
     - 29.53125 MHz, high is phase 1
   * - PD
     - in
     - power-down, asserted high, acts at once with or without a clock. PD must be high
       while VDD ramps up, because only PD clears the sequencer.
   * - DOUT
     - out
     - bit stream, registered on the rising edge of CLK
   * - VALID
     - out
     - high once the bias and both integrators have settled after PD is released
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - quantity
     - min
     - typical
     - max
   * - supply VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 85
   * - clock (MHz)
     - 
     - 29.53125
     - 
   * - input and reference common mode (V)
     - 0.55
     - 0.6
     - 0.65
   * - load on DOUT and VALID (fF)
     - 
     - 50
     - 

The corners of every figure below are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
worst-case resistors and capacitors), ss_hot (ss, 1.08 V, 85 C, worst case) and ff_hot
(ff, 1.32 V, 85 C, best case).

Performance
-----------

The table holds every row of the specification with its figure at each corner and the
range over the fixed-seed mismatch draws at tt. Every transistor bench simulates
integrator 1 as drawn and extracted (capacitance only) and the other blocks as schematics
with estimated wire loads. Rows marked model come from the loop model of the next
section, whose parameters are simulated at the same corner in the same bench. The logic
rows have no analog corner and sit under tt.

.. results: generated by scripts/results_table.py, do not edit by hand

Figures from `.ci/run` on a clean clone of commit fd39492 with an empty HOME, 2026-12-24.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - mismatch (draws)
     - netlist
   * - active_power
     - <= 3
     - mW
     - 0.6775
     -
     -
     -
     -
     - integrator 1 extracted
   * - bias_startup
     - <= 500
     - ns
     - 326.3
     - 307.2
     - 412.9
     - 302.1
     -
     - integrator 1 extracted
   * - bootstrap_stress
     -
     - V
     - -0.03303
     - -0.02674
     - -0.02759
     - -0.03792
     -
     - integrator 1 extracted
   * - d_before_dac
     - >= 0
     - ns
     - 0.5303
     - 0.6209
     - 0.7731
     - 0.4366
     -
     - integrator 1 extracted
   * - dc_transfer
     - <= 1
     - %FS
     - 0.2441
     - 0.1465
     - 0.1465
     - 0.1953
     -
     - integrator 1 extracted
   * - im3
     - <= -65
     - dBc
     - -85.89
     - -93.88
     - -83.53
     - -81.61
     -
     - model, blocks with integrator 1 extracted
   * - logic_bench
     - <= 0
     -
     - 0
     -
     -
     -
     -
     - integrator 1 extracted
   * - logic_hold_slack
     - >= 0
     - ns
     - 0.0965
     -
     -
     -
     -
     - integrator 1 extracted
   * - logic_route_violations
     - <= 0
     -
     - 0
     -
     -
     -
     -
     - integrator 1 extracted
   * - logic_setup_slack
     - >= 0
     - ns
     - 13.58
     -
     -
     -
     -
     - integrator 1 extracted
   * - model_agreement
     - <= 1
     - %FS
     - 0.09766
     - 0.5371
     - 0.6836
     - 0.6836
     -
     - integrator 1 extracted
   * - notch_depth_stretch
     - >= 30
     - dB
     - 34.81
     - 26.65
     - 36
     - 33.19
     -
     - integrator 1 extracted
   * - ntf_d1
     - >= 0.16, <= 0.24
     -
     - 0.203
     - 0.1921
     - 0.203
     - 0.2045
     -
     - integrator 1 extracted
   * - ntf_out_of_band_gain
     - >= 1.4, <= 1.6
     -
     - 1.514
     - 1.509
     - 1.51
     - 1.515
     -
     - integrator 1 extracted
   * - ota1_input_cm
     - >= -0.1, <= 0.1
     - V
     - 0.01607
     - 0.01244
     - 0.01291
     - 0.01895
     -
     - integrator 1 extracted
   * - ota1_phase_margin
     - >= 60
     - deg
     - 65.65
     - 62.22
     - 69.59
     - 64.08
     -
     - integrator 1 extracted
   * - ota2_input_cm
     - >= -0.1, <= 0.1
     - V
     - 0.01457
     - -0.01159
     - -0.007524
     - 0.03585
     -
     - integrator 1 extracted
   * - ota2_phase_margin
     - >= 60
     - deg
     - 75.32
     - 78.09
     - 77.97
     - 73.87
     -
     - integrator 1 extracted
   * - pd_current
     - <= 5
     - uA
     -
     -
     -
     - 0.8323
     -
     - integrator 1 extracted
   * - pd_outputs
     - <= 0.1
     - V
     - 0.0001556
     - 0.0001884
     - 0.000154
     - 8.842e-05
     -
     - integrator 1 extracted
   * - reset_max
     - <= 5
     - mV
     - 1.194
     - 37.4
     - 22.35
     - 0.8865
     -
     - integrator 1 extracted
   * - settle_int1
     - <= 14
     - ns
     - 11.35
     - 13.24
     - 12.84
     - 10.61
     -
     - integrator 1 extracted
   * - settle_int1_drawn
     - <= 14
     - ns
     - 11.35
     - 13.24
     - 12.84
     - 10.61
     -
     - integrator 1 extracted
   * - sndr_peak
     - >= 48
     - dB
     - 58.22
     - 58.19
     - 58.6
     - 58.88
     -
     - model, blocks with integrator 1 extracted
   * - sndr_peak_stretch
     - >= 50
     - dB
     - 58.22
     - 58.19
     - 58.6
     - 58.88
     -
     - model, blocks with integrator 1 extracted
   * - stf_beyond_notch
     - <= 10
     - dB
     - 8.669
     - 8.599
     - 8.655
     - 8.675
     -
     - integrator 1 extracted
   * - stf_dc
     - >= -0.1, <= 0.1
     - dB
     - -0.004897
     - 0.03226
     - 0.02387
     - 0.01581
     -
     - integrator 1 extracted
   * - stf_inband
     - <= 1
     - dB
     - 0.5965
     - 0.5994
     - 0.5634
     - 0.5694
     -
     - integrator 1 extracted
   * - stf_offset
     - >= -0.6, <= 0.6
     - %FS
     -
     -
     -
     -
     - -0.228 to 0.849 (100)
     - integrator 1 extracted
   * - stf_suppression
     - >= 20
     - dB
     -
     -
     -
     -
     - 24.58 to 26.55 (100)
     - integrator 1 extracted
   * - stf_suppression_corners
     - >= 20
     - dB
     - 25.89
     - 22.75
     - 25.87
     - 24.93
     -
     - integrator 1 extracted
   * - tone_typical
     - >= 48
     - dB
     - 56.8
     -
     -
     -
     -
     - integrator 1 extracted
   * - valid_after_settle
     - >= 0
     - ns
     - 1050
     - 982.5
     - 677.8
     - 1118
     -
     - integrator 1 extracted
   * - wakeup
     - <= 2
     - us
     - 1.677
     - 1.677
     - 1.677
     - 1.676
     -
     - integrator 1 extracted

.. end of results

Loop model
----------

The model (``kavnotch/model.py``) runs the three difference equations sample by sample,
with each error of the circuit entering where it acts:

* each amplifier's input voltage as a fifth-order polynomial of its output, fitted to a
  DC sweep over ±0.4 V differential, in the charge balance of its integrator, so that
  both the leak and the distortion of finite gain follow from it; the output is clipped
  at the range where the small-signal gain stays within 20 dB of its value at zero;
* incomplete settling and slew of integrator 1 from its full-scale step in the macro
  (the ``settle`` bench's deck), as the charge that is left on the input capacitors when
  phase 2 ends;
* the signed coefficients a1, b1, c1, b2, k1 and k2, integrator 1's memory of the
  previous decision, each integrator's offset and the quantizer's offset and memory,
  fitted by the ``stf`` bench's run of the loop with D driven from the bench;
* kT/C noise of Cs1, C21, C22 and the quantizer's capacitors and the amplifiers' noise
  from ``.noise`` (white level at 20 MHz over the settling bandwidth, and the in-band
  excess of flicker noise) as seeded Gaussian sequences at each stage's input.

The noise terms are an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. Nothing is trimmed, and every error is reported
untrimmed. Integrator 2 has no step run of its own and takes integrator 1's time constant,
since it runs at half the current into about half the load. The amplifiers' DC sweep and
noise run on their schematics, because the drawn integrator 1 extracts its amplifier
flat; the step and the coefficients come from the macro with integrator 1 extracted.
The coefficient run fits the loop 4 or 8 cycles after PD is released, while the bias and
the output common modes are still settling, so its offsets and leaks carry some of the
start-up. That early fit is an open item of the ``stf`` bench.

``sndr_peak_db`` is the peak over a sweep of a tone near 194.25 kHz from -40 to -1 dBFS on
2^16 points (4-term Blackman-Harris window, every noise bin of the band summed).
``im3_dbc`` follows the plan's measurement: 16 records of 2^18 points with tone phases
from 16 fixed seeds, the product 2f1 - f2 turned back by 2 phi1 - phi2 and averaged, and
referred to the input through the linear STF at its frequency, less the interferers'
-12 dBFS. The tones sit on bins 1725, 13793 and 24150 of 2^18. The plan's own example
bins (1723, 13789, 24142) let the products f2 - f1 - 8fw and f1 - 10fw of 10th and 11th
order fall 5 bins from the product, so the bin check refuses them. That test case stays
in as a listed miss.

The model's figures and the parameters that it took at each corner are below. The
effective quantizer gain and the tone gain beyond the notch are the time-domain view of
the loop: a single-bit quantizer sets its own gain from the signal, so a small tone
beyond the notch sees more than the linear STF of the specification's rows, which is
taken at the design scale (b3 = 1.846, quantizer gain 1).

.. model figures: generated by scripts/model_table.py, do not edit by hand

Figures from ``signoff sim signoff/kavnotch.toml model --corner CORNER`` at each corner on commit 8ac2c44.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - peak SNDR
     - dB
     - 58.22
     - 58.19
     - 58.6
     - 58.88
   * - input at the peak
     - dBFS
     - -1
     - -2
     - -2
     - -2
   * - IM3, 16 records averaged
     - dBc
     - -85.89
     - -93.88
     - -83.53
     - -81.61
   * - IM3 bin, worst single record
     - dBc
     - -70.42
     - -66.26
     - -66.79
     - -69.23
   * - incoherent floor of the average
     - dBc
     - -88.36
     - -83.97
     - -83.86
     - -85.36
   * - IM3 of the ideal loop
     - dBc
     - -99.26
     - -99.26
     - -99.26
     - -99.26
   * - effective quantizer gain at -2 dBFS
     -
     - 1.397
     - 1.423
     - 1.411
     - 1.392
   * - effective quantizer gain at -20 dBFS
     -
     - 1.938
     - 1.95
     - 1.952
     - 1.911
   * - largest tone gain beyond the notch, -6 dBFS
     - dB
     - 7.153
     - 7.183
     - 7.185
     - 7.067
   * - largest tone gain beyond the notch, -12 dBFS
     - dB
     - 11.87
     - 11.9
     - 11.9
     - 11.8
   * - largest tone gain beyond the notch, -20 dBFS
     - dB
     - 16
     - 16.17
     - 15.99
     - 15.92
   * - a1
     -
     - 0.2031
     - 0.2026
     - 0.2025
     - 0.2041
   * - b1
     -
     - 0.2028
     - 0.2011
     - 0.2018
     - 0.2029
   * - c1
     -
     - 0.2494
     - 0.2417
     - 0.2491
     - 0.2493
   * - b2
     -
     - -0.1425
     - -0.1398
     - -0.1422
     - -0.1423
   * - k1 at b3 = 1.846
     -
     - 3.849
     - 3.803
     - 3.845
     - 3.846
   * - k2 at b3 = 1.846
     -
     - 3.997
     - 3.889
     - 4
     - 4
   * - integrator 1 offset a cycle
     - %FS
     - 0.05588
     - 0.1026
     - 0.1276
     - 0.1383
   * - integrator 2 offset a cycle
     - %FS
     - -0.0002903
     - 0.04849
     - 0.006386
     - -0.0009133
   * - quantizer offset
     - %FS
     - 0.1002
     - 0.6089
     - -0.1169
     - 0.001317
   * - quantizer memory of the last decision
     - %FS
     - -0.1666
     - -0.5403
     - 0.08306
     - -0.5963
   * - OTA 1 DC gain
     - dB
     - 55.24
     - 52.27
     - 49.73
     - 55.53
   * - OTA 1 gain at -0.2 V output
     - dB
     - 54.9
     - 51.92
     - 49.24
     - 55.08
   * - OTA 1 gain at +0.2 V output
     - dB
     - 54.9
     - 51.92
     - 49.24
     - 55.08
   * - OTA 1 output range
     - V
     - 0.7098
     - 0.7377
     - 0.5776
     - 0.6578
   * - OTA 2 DC gain
     - dB
     - 58.23
     - 56.61
     - 53.91
     - 57.67
   * - OTA 2 output range
     - V
     - 0.6898
     - 0.7378
     - 0.5578
     - 0.6178
   * - integrator 1 settling to 0.1%
     - ns
     - 11.35
     - 13.24
     - 12.84
     - 10.61
   * - integrator 1 time constant for its residual
     - ns
     - 2.053
     - 2.109
     - 2.077
     - 2.039
   * - integrator 1 slew rate
     - V/us
     - 157.8
     - 103.9
     - 126.6
     - 212.4
   * - step left at the end of phase 2
     - ppm
     - 402.1
     - 621.1
     - 570.2
     - 339.3
   * - OTA 1 white noise
     - nV/rtHz
     - 6.941
     - 7.32
     - 8.918
     - 6.892
   * - OTA 2 white noise
     - nV/rtHz
     - 11.89
     - 12.89
     - 15.13
     - 11.57
   * - noise at the input a sample (estimate)
     - uFS
     - 606.8
     - 541.9
     - 673.3
     - 659.8
   * - noise at integrator 2 a sample (estimate)
     - uFS
     - 278.7
     - 255
     - 314
     - 300
   * - noise at the quantizer a sample (estimate)
     - uFS
     - 458.8
     - 404.4
     - 501.2
     - 501.2

.. end of model figures

Error budget
~~~~~~~~~~~~

Each group of errors alone on the ideal loop, with the capacitor ratios, the reference
and the phase-2 time of the corner, then all of them together, as printed by
``scripts/error_budget.py`` on the parameters of the model runs named above. The IM3
figures sit within a few dB of the averaging floor (about -85 dBc), so differences of a
few dB between the groups are within the measurement's spread, and the groups do not add.
The largest single cost in IM3 is the amplifiers' finite and curved gain at ff_hot.

ss_cold, the corner with the lowest peak SNDR:

=================  ============  =======
error              sndr_peak_db  im3_dbc
=================  ============  =======
none                      58.70   -99.26
finite gain               58.76   -86.26
settling and slew         58.58  -100.30
coefficients              57.97   -93.87
offsets                   58.94   -93.93
comparator memory         58.62  -103.94
noise                     58.18   -98.74
all                       58.19   -93.88
=================  ============  =======

ff_hot, the corner with the highest IM3:

=================  ============  =======
error              sndr_peak_db  im3_dbc
=================  ============  =======
none                      58.70   -99.26
finite gain               57.97   -79.37
settling and slew         58.66   -99.32
coefficients              58.64   -98.30
offsets                   59.08   -85.87
comparator memory         58.63   -95.95
noise                     58.74   -84.07
all                       58.88   -81.61
=================  ============  =======

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``modulator`` bench runs the macro from PD release with +0.25 FS, then -0.25 FS, and
takes the sinc2 value (two 64-tap boxcars) of 128 DOUT bits in each window. Beside it the
bench simulates the model's blocks at the same corner, runs the model from zero states at
the end of reset on the same input, and compares its sinc2 values over the same windows.
At tt (``signoff sim signoff/kavnotch.toml modulator --corner tt`` on commit cea2698)
the transistors read +0.2515 and -0.2476 FS and the model +0.2515 and -0.2466 FS, so
``model_error_pct_fs`` is 0.098 %FS against the limit of 1 %FS. In the clean-clone CI
run of 9de1e49 it reads 0.098, 0.54, 0.68 and 0.68 %FS at tt, ss_cold, ss_hot and ff_hot.
At the last three the model's windows sit 0.2 to 0.7 %FS above the transistors', which is
the offset that the coefficient run fits during start-up (0.5 to 0.7 %FS referred to the
input, against 0.1 to 0.2 %FS in the transistors' own windows).

A tone on the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``make tone-long`` runs the ``tone`` bench at tt with a -6 dBFS tone at fs/152 and a
2432-point record (default time-step control restored with xtrtol and KLU,
``corners/tone_long.toml``). The run below, on a8a0fc3, took its record after 128
settling cycles; the bench now settles for 64. The record of a tonal
1-bit loop is one draw from a spread over start states, so ``scripts/tone_compare.py``
reads it against the model with the tt parameters and the ideal loop, each from 50 seeded
start states on the same input.

.. list-table::
   :header-rows: 1

   * - estimator
     - transistors
     - model, median and sd
     - ideal loop, median and sd
   * - Hann, mean noise bin scaled to the band (the bench's estimator on a8a0fc3)
     - 58.30 dB
     - 54.29 dB, 1.85 dB
     - 55.41 dB, 2.73 dB
   * - Blackman-Harris, noise bins summed
     - 60.65 dB
     - 55.40 dB, 2.48 dB
     - 56.36 dB, 2.87 dB

The transistor record came from ``make tone-long`` on commit a8a0fc3, and the model's
parameters from its run at tt on commit 8ac2c44. The transistors lose nothing to the
ideal loop on this record: the ideal loop from zero states on the same input reads
57.81 dB, and 78% of its start states read lower. The model's median is 1.1 dB under the
ideal loop's and its spread is narrower, mostly from the integrators' offsets and the
noise, which dither the loop's pattern. The record sits above 96% of the model's start
states, 4.0 dB over its median. That gap is more than the 2 dB that the model is allowed,
and its cause is not found yet, so it stays in the pending list.

Figures
-------

Each figure is drawn by ``scripts/plot_datasheet.py`` (``make datasheet-plots``) from the
model runs at each corner on commit 8ac2c44 and the ``modulator`` run at tt named under
"Agreement with the transistors".

.. figure:: stf_ntf.png

   STF and NTF of the linear loop with the coefficients fitted at ss_cold, against the
   design loop, with the model's tone gain beyond the notch at -6, -12 and -20 dBFS.

.. figure:: sndr_level.png

   SNDR against input level from the model at each corner and for the ideal loop.

.. figure:: model_spectrum.png

   Output spectrum of the model at ss_cold, the corner with the lowest peak SNDR, at the
   input level of the peak.

.. figure:: im3_spectrum.png

   The IM3 record with the largest power in the product's bin at ff_hot, the corner with
   the highest IM3. The pattern tones of the 1-bit loop near 2f1 - f2 are real output
   content and count in every SNDR figure.

.. figure:: wakeup.png

   Wake-up at tt: PD release, the bias (VBN), both integrators' output common modes,
   integrator 1's output and VALID.

.. figure:: integrator1_layout.png

   Integrator 1 as drawn: the unit array of Cs1, Ci1 and the CMFB capacitors inside its
   dummy ring on top, the amplifier's facing rows and the switches below.

Sequencer
---------

The sequencer is synthesised by Yosys to the kit's standard cells (418 MOS). PD clears
every flop at once, so RST is high and VALID and DOUT are low without a clock. A power-up
with PD low leaves the flops in their power-up state, in which the LFSR can lock with RST
high or VALID can start high. The release of PD passes two flops, then a 6-bit LFSR
counts 48 cycles. RST falls at the 42nd rising edge of CLK after PD falls and VALID rises
at the 50th.

The ``logic`` bench runs a self-checking testbench on the RTL and on the Yosys netlist
with the kit's cell models in Icarus. It asserts PD at several points of the cycle and
with CLK held at either level, releases it at several points, pulses it within a count,
checks every output against a reference count at every clock edge and after every PD
edge, and fails on any unknown output after the first PD. The ``flow`` bench takes the
RTL through the kit's OpenROAD flow (``scripts/flow``) with the slow and fast Liberty
corners and a 5% derate, and reads the routed design's slack and the router's
violations.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - failed checks, RTL and netlist
     - 0 of 2792
     - ``signoff sim signoff/kavnotch.toml logic`` on commit feb1992
   * - worst setup slack, slow and fast corners, 5% derate
     - 13.58 ns
     - ``signoff sim signoff/kavnotch.toml flow`` on the flow's first commit, 9cf5305
   * - worst hold slack
     - 0.097 ns
     - same run
   * - routing violations
     - 0
     - same run
   * - cells, die
     - 37 cells, 101 um by 101 um
     - same run
