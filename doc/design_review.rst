Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest runs) and reported only faults that
they could show. A second reading of the plan added cases R1 to R3. The table keeps
each finding with the fix that the design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - A plain NMOS switch at VCM = VDD/2 is about 250 kOhm·um at ss_cold because of
       body effect, so a 10 um switch leaves integrator 1 6% short of its final value
       at 14 ns.
     - high
     - Switches at VCM are driven by the ``booster``, whose phases swing from VCM to
       VCM + VDD. Bottom plates on OTA outputs use transmission gates sized at ss_cold.
     - ``settle`` at every corner in CI; ``make settle-cm`` runs ``settle`` at ss_cold
       with the input common mode 50 mV above and below the reference common mode
   * - F2
     - With PD high and CLK held low the SR latch is free and the StrongARM outputs are
       undefined. One state sits near 0.67 V and draws about 90 uA at ff_hot. With PD
       only through the synchroniser and CLK stopped, VALID and DOUT are never cleared.
     - high
     - The quantizer has a PD port that holds the StrongARM in reset and clears the SR
       latch. The sequencer clears its flops asynchronously on PD and releases them
       through two flops.
     - ``pd`` at every corner (enters PD from operation, then holds CLK). The planted
       fault that drops the output latch's clear is not caught by ``pd``, because the
       held StrongARM and the sequencer's own clear leave nothing to see, and stands as
       a listed miss
   * - F3
     - The specified tones are all multiples of fs/152, so on exact bins the product
       2f1 - f2 shares its bin with the wanted tone's second harmonic and with aliased
       products, and even the ideal loop reads -52 to -64 dBc.
     - high
     - Tones sit on bins within 0.1% of their frequencies, chosen so that no other
       product up to 15th order lands within 6 bins of 2f1 - f2, on 2^18-point records
       with a Blackman-Harris window.
     - ``tests/test_spectrum.py`` and ``tests/test_model.py``: a planted product of known
       level and phase read back within 1 dB, tones in both orders, a truncated or garbled
       record. The plan's example bins fail the 15th-order rule at 10th and 11th order and
       stay in as a listed miss; the model uses bins 1725, 13793 and 24150 of 2^18
   * - F4
     - Even on detuned bins one ideal-loop record reads -53 to -76 dBc in the product's
       bin, because a pattern tone of the 1-bit loop sits 2 bins away.
     - high
     - im3_dbc is the product coherent with 2 phi1 - phi2, averaged over 16 fixed-seed
       records, with the worst single-record bin, the incoherent floor and the ideal
       loop's figure printed beside it. The limit stays -65 dBc.
     - ``model`` at every corner (-81.6 to -93.9 dBc against an averaging floor of about
       -85 dBc, ``signoff sim`` at each corner on 8ac2c44); records of each tone alone
       give a product at the floor, and the two interferers alone the same product, in
       ``tests/test_model.py``
   * - F5
     - A 1-bit loop sets its own quantizer gain (1.4 at -2 dBFS, 2.0 at -20 dBFS), so
       out-of-band tones see +11 to +20 dB beyond the notch in the time domain against
       +8.6 dB in the linear STF.
     - high
     - The STF and NTF rows are figures of the linear loop at the design scale. The
       model prints the effective gain and the time-domain STF beyond the notch at -6,
       -12 and -20 dBFS.
     - ``stf`` at every corner; ``model`` prints the effective gain (1.39 to 1.42 at
       -2 dBFS, 1.87 to 1.90 at -20 dBFS) and the tone gain beyond the notch (+7.3, +13.4
       and +19.5 to +20.1 dB at -6, -12 and -20 dBFS), shown in the datasheet
   * - F6
     - At 4 to 5 s a cycle an 800-MOS macro would need 80 to 110 minutes for ``tone``.
     - high
     - MOS counts are budgeted, each long bench states its tolerance, its seconds per
       cycle are measured before it is written, and ``tone`` may run the sequencer's RTL
       through d_cosim.
     - the 20-cycle ss_cold timing runs in the title comments of ``modulator`` and
       ``tone`` (131 s with the sequencer's netlist, 48 s with its RTL co-simulated);
       the run time of CI
   * - F7
     - The three input paths (Cs1, C22, Cq3) must sample the same instant. A 2 ns lag in
       one path leaves only 25 dB in the notch.
     - medium
     - Constant-Vgs bootstrapped input switches, boosted top-plate switches, and every
       tracking path under 0.5 ns at ss_cold.
     - ``bootstrap`` prints the tracking time constant; ``tone`` at tt; ``stf`` at every
       corner. The model has no sampling skew of its own, because its coefficients come
       from the ``stf`` run, whose input moves once a cycle
   * - F8
     - The first plan let a bootstrapped gate sit VDD above any two terminals, which is
       not true of gate to bulk while the channel is on, and said nothing of
       drain-source stress.
     - medium
     - No oxide sees more than VDD to channel, source or drain, and no drain-source
       more than VDD.
     - ``bootstrap`` at every corner prints the stress margin, held at or above zero by
       a goal of the configuration
   * - R1
     - The ``stf`` bench as planned reads capacitor values into loop equations that
       already hold the sign of b2. An uncrossed C22 (b2 = +0.1417) turns the notch into
       +4.5 dB at 1.554 MHz while every planned row still passes.
     - high
     - ``stf`` must take the signed coefficients a1, c1, b2 and k1:k2:b3 from a short
       transistor run with D driven, at each corner, and apply the mismatch draws to
       them.
     - ``stf`` at every corner and over the draws, with the uncrossed C22 as a planted
       fault on ``stf_suppression_corners``
   * - R2
     - In phase 2 the bottom plates of C21 and C22 were only shorted across, so nothing
       held the input common mode of OTA 2 once reset ended. Injected charge builds up
       on Ci2 (about -2.4 mV a cycle at -1 fC a side).
     - medium
     - In phase 2 the shorted bottom plates of C21 and C22 are also tied to VCM through
       switches on the boosted P2DX.
     - ``modulator`` prints the input common mode of both OTAs against VCM at the end
       of its run, at every corner, held within 0.1 V by goals of the configuration.
       Without the ties, integrator 2 in the ``settle`` set-up lost 108 mV of input
       common mode over 70 cycles at ss_cold (0.475 to 0.367 V), and held 0.52 V with
       them (an 80-cycle copy of ``settle`` run outside CI)
   * - R3
     - The bench parameter ``vcm`` sets the common mode of VIN and of VREF together, so
       running ``settle`` at 0.55 and 0.65 V leaves the OTA input at VCM and tests no
       headroom.
     - medium
     - ``settle`` takes separate input and reference common modes (``vincm``,
       ``vrefcm``), and the outside-CI run offsets VIN alone by 50 mV either way at
       ss_cold after 30 cycles.
     - ``make settle-cm``: at ss_cold the OTA 1 input sits at 0.597 and 0.503 V and
       integrator 1 settles in 11.3 and 12.0 ns

Review of the first landing
---------------------------

The landed netlists, benches, post scripts and pending list were read again, the ``ota1``
bench was rerun at ff_hot with a phase-2 network, and a clean clone's CI run was read.
The cases below were repaired in the second pass. The figures named in the last column
are those of the results table in the README, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The ``ota1`` and ``ota2`` benches loaded the outputs with C21 and Cq1 (Cq2 for
       OTA 2), which are on VCM in phase 2. OTA 1 read 61.1 degrees at ff_hot as
       committed and 49.2 degrees in the phase-2 network as wired.
     - high
     - Each bench builds both phases' networks from the netlists (closed switches as
       kit MOS at their gate levels, open ones for their junctions) and prints the
       lower margin. The fold pole was raised with 80u/0.3u PMOS cascodes, with the
       bias diodes and the CMFB replica at the same length and density.
     - ``ota1`` and ``ota2`` at every corner (``pm_deg``, ``pm_phase1_deg``,
       ``pm_phase2_deg``)
   * - L2
     - D and DB drive about 100 fF in the macro, but the quantizer bench loaded them
       with about 10 fF and ``settle`` drove the DAC from bench sources.
     - high
     - ``settle`` takes D from a quantizer of its own, driving the macro's D load (the
       four DAC decision switches, wiring and the sequencer's input), and prints
       ``d_margin_ns``, the worst time from D and DB within 10% of VDD to the P2D rise.
       The quantizer's output drivers were widened and phase 2 waits for the late
       phase P1DL.
     - the row ``d_before_dac`` at every corner
   * - L3
     - The stress bench covered the bootstrap and its three switches only.
     - medium
     - ``bootstrap`` runs the analog core with the macro's loads and checks every MOS of
       the bootstraps and every booster or loop-block MOS with a gate, drain or source
       on P1X, P2X, P2DX, RSTX, GATEP or GATEN. The boost capacitors were made a small
       multiple of their loads, so the boosted level is VCM + 0.6 to 0.75 VDD.
     - the goal on ``bootstrap.stress_margin_v`` at every corner (open, see the
       pending list)
   * - L4
     - The bootstrap pulled N from VDD to the bottom plate in about 60 ps at turn-on,
       which overstressed its devices and stopped ngspice with "timestep too small", so
       the macro benches ran at trtol = 1.
     - medium
     - The GATE pull-down ends on the bottom plate, the bottom plate is tied to VIN on
       P1D and held with the cascode node until P1DL. The macro benches without an
       XSPICE device run at the default trtol. ``tone`` ran at trtol = 1 until it set
       ``xtrtol=7`` (969865d), and the reset deck of ``modulator`` sets it too.
     - ``bootstrap`` at every corner; the bench minutes of the README
   * - L5
     - ``valid_after_settle`` read -67 ns at ss_cold: integrator 2's output common mode
       stepped by 7 mV when reset ended, in the cycle of VALID.
     - medium
     - Reset ends 8 cycles before VALID, so the step has settled when VALID rises. The
       count and the wake-up are unchanged.
     - ``modulator`` at every corner (``valid_margin_ns``, ``t_valid_us``)
   * - L6
     - OTA 1's DC gain was 53.6 dB against the plan's 60 dB, and its gain at the ends
       of the swing was printed nowhere.
     - medium
     - The ``ota`` benches print ``dc_gain_db`` and the gain at the ends of the swing
       (``gain_lo_db``, ``gain_hi_db`` at -+0.42 V differential, ``gain_half_lo_db``,
       ``gain_half_hi_db`` at -+0.21 V). Longer NMOS cascodes and sinks and a wider pair
       gave 58.2 dB at tt. Integrator 1 as drawn then needed twice the tail current to
       settle at ss_cold, which leaves 54.2 dB at tt and 48.0 dB at ss_hot (clean-clone CI
       run of 7afdb96). The plan's
       60 dB is not reached. The model with that gain curve (49.7 to 55.5 dB at the
       corners, fifth-order fit over ±0.4 V) reads a peak SNDR of 58.2 to 58.9 dB and an
       IM3 of -81.6 dBc at worst, against 48 dB and -65 dBc.
     - ``ota1`` and ``ota2`` at every corner; ``model`` at every corner (``signoff sim``
       on 8ac2c44)
   * - L7
     - The planted power-down fault cannot be caught, because the StrongARM is held in
       reset and the sequencer clears DOUT and VALID itself.
     - low
     - It stays in as a listed miss. The next circuit fault wires C22 uncrossed.
     - the ``[[fault]]`` on ``spec:stf_suppression_corners``, the suppression at each
       corner without draws
   * - L8
     - The boosted nodes reached their rails only through off clamps, so the operating
       points converged only by ngspice's transient fallback.
     - medium
     - Each boosted node has a power-down clamp to VCM, and the summing nodes a
       PD-gated path to the outputs. Amplifier internals and capacitor plates still
       float in power-down, so at ss_cold the whole core's operating point still
       failed, and the macro benches start from a 10 ns supply ramp with PD high.
     - the operating point of every bench (no fallback note); the floating nodes are
       listed as open
   * - L9
     - Integrator 1's reset switch was a 2 um NMOS on the logic-level RST, so v1 swung
       between -0.30 and +0.17 V during reset at ss_cold.
     - medium
     - The reset switches sit on RSTX, the booster's phase 2 while RST is high, boosted
       to VCM + 0.78 VDD from a 0.38 pF plate and restored to VCM in every phase 1. The
       largest differential output of integrator 1 during reset reads 1.2, 11.0, 24.5 and
       0.48 mV at tt, ss_cold, ss_hot and ff_hot in the clean-clone CI run of 7afdb96.
     - ``modulator`` prints ``reset_v1_max_mv`` and ``reset_v2_max_mv``, the largest
       differential output 0.5 ns before each clock edge during reset. This case is
       not closed: see D3.

Review of the drawn landing
---------------------------

The landed benches, the layout script and the pending list were read again with a
clean clone's CI run of df16c75, and the ``stf`` and ``tone`` benches were rerun outside
CI. The cases below were taken up in the third pass. D5 to D7 are circuit and layout
repairs and belong to the next pass.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - ``stf`` fitted cycles 4 to 16 after PD fell, while the bias and the output
       common modes still moved. Started at cycle 40 the offset read -0.033 %FS at tt
       instead of +0.275 %FS, and the 8-cycle fit read leaks above 1.
     - high
     - Not in this design. A first cut on the branch stf-settled starts each run from an
       operating point with PD low and the integrators in reset, checks VBN, both common
       modes and P2X at the first of 16 fitted cycles, and fails on a leak above 1 by
       more than its standard error. It met its checks at ss_cold and ss_hot and stopped
       on p1 = 1.00016 at tt and 1.00007 at ff_hot.
     - ``signoff sim`` of ``stf`` at the four corners on a8eda47 (pending
       ``stf-settled-fit``)
   * - D2
     - The 608-point ``tone`` record left three noise bins, scaled their mean to the
       band, and could not resolve the 48 dB limit against a spread of 4.5 dB.
     - high
     - The record is 1216 points, the noise is summed over the 11 bins beside the tone's
       lobe (``noise_bins``), and the bench prints the ideal loop's median and standard
       deviation over 50 start states and ``loss_db``. The estimator's tests read a known
       in-band noise back and refuse a 608-point record.
     - ``tone`` at tt (56.80 dB, ideal median 56.86 dB, sd 3.49 dB, ``signoff sim`` on
       969865d); ``tests/test_measure.py``
   * - D3
     - The reset did not hold integrator 1 at the slow corners, and the bench's +0.25 FS
       input was not the worst case.
     - medium
     - ``modulator`` runs a +0.02 FS case as well and prints ``reset_max_mv``, judged by
       the project's row ``reset_max`` (at most 5 mV at every corner). It reads 37.4 mV
       at ss_cold, in the start-up cycles before the bias settles. The circuit repair is
       the next pass's.
     - ``modulator`` at every corner (pending ``reset_max``)
   * - D4
     - CI took 68 minutes and 289 CPU-minutes. ``tone`` ran at trtol = 1 and
       ``modulator`` ran the sequencer netlist for 330 cycles.
     - high
     - ``tone`` sets xtrtol = 7 with KLU and a 1 ns step (1632 s of CPU for 1216 points at
       tt). ``modulator`` runs a wake-up deck with the sequencer netlist, the DC deck
       and a co-simulated reset deck side by side. The DC deck keeps the netlist and the
       default trtol, because its sinc2 figures move by whole steps of 0.049 %FS with any
       change (doc/failures.rst). The C22 fault aims at the suppression at the four
       corners without draws.
     - the CI run named in the README (pending ``bench-time``)
   * - D5
     - The StrongARM's reset charge lands on the floating summing node.
     - medium
     - Next pass.
     - pending ``quantizer-memory``
   * - D6
     - Integrator 2's charge transfer is short at ss_cold (c1 -1.6% of tt).
     - medium
     - Next pass.
     - ``stf`` at every corner
   * - D7
     - The drawn integrator 1 is not symmetric about its differential axis.
     - medium
     - Next pass.
     - ``integrator1.toml``
   * - D8
     - The documents said more than the runs.
     - low
     - The README says that the crossings ran the eight rows of the shortest benches,
       L4 says which benches run at which trtol, and L9 points at D3.
     - reading
   * - D9
     - The documents set no condition on PD at power-up or on the reference source.
     - low
     - The pin tables require PD high while VDD ramps up and each reference driven through
       50 Ohm with 100 pF at the pin.
     - reading
