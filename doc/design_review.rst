Design review
=============

The plan was reviewed twice before any circuit was drawn, by reading the
specification, the plan and the locked limits; no simulation was run in
either review. Each finding below is a concrete failing case worked through
the plan, the fix that went into the design, and the bench or run that now
covers it. Figures are schematic-level, from the CI sign-off run, worst over
the corners; a finding that is not covered yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The feedback DAC's top plates were never reset, so the first integrator
       took the change of the code instead of the code. From reset at +150 mV
       the ideal loop ran to codes 15 and a mean 34 % FS off.
     - high
     - The DAC top plates and the right plate of Cs are one node, reset to
       vcmi in phi1e.
     - ``int1_step`` (two equal codes move X1 by equal steps, row
       ``int1_equal_steps``: 0.058 mV at worst, ff_hot) and
       ``modulator_fast`` at tt (0.50 % FS).
   * - R2
     - Reset stopped the CMFB refresh and put the OTA1 input at vcm, so the
       OTAs were off their operating point while codes were counted.
     - high
     - Asynchronous clear of the logic; integrators held with their outputs
       shorted and OTA inputs on vcmi; CMFB refresh caps on vcm and the bias
       during reset; four warm-up frames after a release taken at e0.
     - ``modulator_fast`` prints both output common modes at the end of
       warm-up; ``ota1_startup`` and ``ota2_startup`` from either rail in each
       mode (9.0 and 8.1 mV at worst after 30 frames, ff_hot, slow mode).
   * - R3
     - Switches to vcm, the SAR references and the Cs left plate sat at or
       below threshold at ss, 1.62 V, 0 °C; a 40 kΩ Cs-to-vcm switch leaves
       Cs 10.6 % short.
     - high
     - Transmission gates sized at ss_cold for Ron·C at most a fifth of the
       phase; Cs-to-vcm at most 5 kΩ.
     - ``switch_ron`` at ss_cold (row ``switch_ron_cs``: 1.84 kΩ).
   * - R4
     - The AC and noise benches had no operating point with the switches held,
       so .op was singular at every corner.
     - medium
     - DC levels from a clocked transient, held through bench-only 1 GH
       inductors; loop gain by Tian's method in each mode, slow-mode figures
       under their own names.
     - ``ota1_ac`` and ``ota2_ac`` at every corner, ``mode`` 0 and 1 (phase
       margin 69.2° and 76.7° at worst, ss_hot).
   * - R5
     - Full scale is ratiometric to VDD; at 1.62 V the DAC spans 1.08 Vppd and
       the ideal loop reads +1.5 % FS at +150 mV.
     - medium
     - Kept rail-referenced. DC error is judged against the nominal 1.2 Vppd,
       so the ratiometric part counts in full; the datasheet states full scale
       against VDD.
     - ``modulator_fast`` at ss_cold, ss_hot and ff_hot (1.50, 1.50 and
       1.17 % FS); ``model`` at every corner carries the ratiometric full
       scale, so ``sndr_fast`` and ``sndr_slow`` hold a −3 dBFS input of the
       nominal 1.2 Vppd at 1.62 V.
   * - R6
     - Cdac/Cs moved with the capacitor corner by up to 5 %, and the 10-code
       mean moves in 0.67 % FS steps, so a few mV of offset cost a step.
     - medium
     - Cs and Ci built of the same 22.2 fF units as the DAC; systematic
       input-referred offset held to 3 mV.
     - ``modulator_fast`` at every corner (1.50 % FS at worst); ``ota1_ac``
       prints OTA1's systematic offset (row ``ota1_offset``: 0.018 mV at
       worst). Random offset is not covered yet.
   * - R7
     - The simulation-time budget counted 300 transistors where the plan has
       about 900, and the power bench about 4,000.
     - medium
     - One run of each bench timed before the CI list was fixed, and each
       bench's ``minutes`` set from it.
     - The CI log's wall time, recorded in the README (40 minutes). The
       first power bench overran and was split, see the design notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With the switch from X2 to the adder never closing, Y = U + 2·X1, the
       loop oscillates with no second-order shaping, and the mean of codes 3
       to 12 is still only 0.8 % FS off, so the DC row passes with a dead
       second integrator.
     - high
     - The DC run records U, X1, X2 and the code of every conversion and
       checks each code against U + 2·X1 + X2 and each integrator's step
       against its input.
     - rows ``loop_code_error``, ``loop_x1_step`` and ``loop_x2_step`` on
       ``modulator_fast`` at every corner (0.09 LSB, 1.13 mV and 0.05 mV at
       worst).
   * - S2
     - Phase margin taken only in the loaded, integrating state passes while
       the hold state, with Cs, the DAC, Cs2 and the adder disconnected, has
       about 52°.
     - high
     - The loop benches run the OTA in every switch state of the frame and
       report the lowest margin and the lowest loaded bandwidth.
     - ``ota1_ac`` and ``ota2_ac`` (the lowest margin is in the idle state,
       69.2° for OTA1 at ss_hot).
   * - S3
     - With no drawn quantizer core, the comparator offset row is judged on a
       schematic, and wiring parasitics on the adder weights go unseen.
     - high
     - The core (adder array, bootstrapped switches, comparator) is one
       subcircuit, ``quantizer_core``, from the first cut on, so it can be
       drawn and extracted without regrouping the hierarchy.
     - ``signoff/quantizer_core.toml``: the three leaf cells drawn in Magic
       pass DRC and LVS, and ``comparator_offset`` on the extracted
       comparator reads 3.65 mV sigma over 30 samples (CI run of c83da4c);
       every modulator bench runs on the extracted cells. The wires between
       the cells are not drawn (``core_wiring`` in signoff/pending).

Review of the first cut
-----------------------

The first cut was read from its netlists and its CI run, with one extra run
of ``modulator_fast`` at tt that printed the common modes and vcm at every
frame start. Figures in the last column are schematic-level, from the CI
sign-off run of this revision unless a design note is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The CMFB did not refresh while ``rst_n`` was low, so both OTA outputs
       sat at 0.01 V at the release and were still 37 to 50 mV (OTA1) off vcm
       when the first conversion started.
     - high
     - While ``rst_n`` is low, ``cma`` follows the clock and ``cmb`` its
       complement, so the CMFB refreshes eight times a frame through reset
       with the outputs shorted; the clock must run during reset. Every
       other plate is held on a reference. The start-up benches run the
       modulator's reset sequence, ladder and bias.
       (doc/design-notes/reset-common-mode.md)
     - rows ``ota1_cm_warmup``, ``ota2_cm_warmup`` (``modulator_fast``) and
       ``ota1_cm_warmup_slow``, ``ota2_cm_warmup_slow`` (``modulator_slow``)
       at every corner, ≤ 20 mV; ``ota1_startup``, ``ota2_startup``.
   * - C2
     - vcm was loaded by the switching: 0.847 to 0.908 V through warm-up
       and conversion at tt.
     - medium
     - Ladder at a quarter of its resistance (6.1 µA at tt); the DAC's
       low-Vt vcm switches lengthened to 1 µm against their leakage at
       ff_hot; plates held on their references through reset.
       (doc/design-notes/vcm-loading.md)
     - row ``vcm_error`` on ``modulator_fast`` at every corner (≤ 10 mV,
       every conversion, codes swinging from +450 to −450 mV at the end).
   * - C3
     - At ss_cold and +450 mV the 12|13 and 13|14 thresholds read up to
       0.45 LSB low, and CI never exercised the upper codes.
     - high
     - Two causes, both mended: the references drooped through the ladder's
       300 kΩ taps under the SAR moves (the C2 ladder), and comparator
       kickback turned differential (kick-cancelling devices at the
       comparator inputs).
       (doc/design-notes/quantizer-upper-thresholds.md)
     - ``modulator_fast`` steps to +450 mV after its twelve conversions at
       +150 mV; rows ``loop_large_code_error``, ``loop_large_x1_step``,
       ``loop_large_x2_step`` at every corner.
   * - C4
     - OTA1's flicker noise, mostly from its 1.5/1 µm folding sinks, gave
       3.4e-9 V² at U in band, more than 76 dB allows.
     - high
     - By area, with no change of architecture: each sink and top-source
       unit is a series-parallel string of the reference unit (a 6/4 µm
       equivalent sink), the pair is 90/1.5 µm, 50 fF across the outputs
       keeps the margin. (doc/design-notes/ota1-noise-and-offset.md,
       doc/design-notes/noise-budget.md)
     - rows ``ota1_noise`` (≤ 20 µV) and ``ota2_noise`` (≤ 10 µV), in band
       at U, both modes, every corner: an estimate from ``.noise``; the model
       carries both into ``sndr_fast`` and ``sndr_slow``, and the planted
       fault tests/faults/ota1_sinks_short.patch (the sinks at the kit's
       minimum length) must fail ``sndr_fast``.
   * - C5
     - OTA1's random offset was 3.6 mV σ (4.8 mV at U) against a 3 mV
       budget, and its row saw only the systematic part.
     - high
     - The larger pair of C4; the offset was almost all the pair's.
     - row ``ota1_random_offset`` on ``ota1_mismatch``, 30 fixed-seed
       samples, σ ≤ 3 mV at U.
   * - C6
     - The bootstrapped switch shorted its input to VSS at turn-off, about
       1 pC a frame at ff_hot.
     - medium
     - The input reaches the boost capacitor's bottom plate through a
       transmission gate on phi1, cut on the edge that ends sampling.
       (doc/design-notes/bootstrap-turn-off.md)
     - row ``bootstrap_input_charge`` on ``bootstrap`` at every corner
       (≤ 0.05 pC).
   * - C7
     - The stress check watched four pairs on one switch; 2.09 V stood
       across M1's gate and bulk at ff_hot.
     - medium
     - Every terminal pair of every device of both switches is checked;
       the gated devices sit in deep n-well tied to the bottom plate.
       (doc/design-notes/bootstrap-terminal-stress.md)
     - row ``bootstrap_stress`` at every corner (≤ 1.98 V). Not met at
       ff_hot: the switch drivers' phi1 and phi1_b overshoot the 1.98 V
       supply on their edges. Listed in signoff/pending.

Review of the built modulator
-----------------------------

The built modulator was read from a clean-clone CI run of main at bf42497
(every locked row met but the two out of reach), its netlists and run
folders, with OpenSTA rerun on the logic's netlists and a behavioural loop
for the supply cases. Figures in the last column name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The power rows were judged on a logic netlist that is not the one
       built: ``power`` costed the synthesised ``thumod_ctrl`` behind one
       ``clkbuf_16`` (374 cells, 10 fF a net), while the routed netlist has
       532 cells, three clock trees of 19 ``clkbuf_16``, 42 hold cells, 55
       port buffers and 1.73 pF of wire; its clock network alone reads
       71.0 µW at 8 MHz against 33.8 µW as costed, so fast mode was at least
       145 µW against 120 and slow mode 47 µW against 40.
     - high
     - The power bench costs the flow's routed netlist, a build product of
       ``make all``, with its extracted parasitics and the activity of a
       gate-level run of that netlist at each mode's clock, its outputs
       loaded by the switch drivers' inputs. The registers that change on a
       few edges of a frame are clock-gated with the kit's ``dlclkp``; the
       reset-time clock selections get no tree; the trees are of
       ``clkbuf_1`` and ``clkbuf_2``, hold margin 0.05 ns, no port buffers,
       45 % utilisation. Each block's supply is on its own branch of the
       power bench. The references are sized by mode; OTA2, halved here,
       is back at its 4 µA tail (D6). (doc/design-notes/logic-power-routed.md,
       power-by-block.md, ladder-slow-mode.md, ota2-current.md)
     - ``power`` at tt on the routed logic, each block on its own branch
       (CI run of 058da5e): 94.1 µW fast (logic 29.9) and 27.9 µW slow
       (logic 7.5), limits 120 and 40. Slow mode has its third of margin;
       fast mode (aim 85 µW) does not after three recorded attempts
       (doc/attempts/power_fast/, ``power_margin`` in signoff/pending).
       ``logic_flow`` reads the same build: 0 violations, 29.05 and
       0.059 ns of setup and hold slack. Tests in tests/run.tcl fail the
       power bench on a missing routed netlist or SPEF.
   * - D2
     - The reference ladder and the DAC hang on the supply that the logic
       shares, and nothing measures supply rejection: a behavioural loop with
       the DAC scaled by the supply gives 72.7 dB with 3 mV rms of white
       supply noise a frame, and sidebands at −57 dBc from a 5 mV tone.
     - high
     - Not made yet: analog and digital supplies on their own pins, a
       supply term in the model from a transistor bench of the DAC's and
       references' charge against the analog supply.
     - Not covered yet; open in signoff/pending as ``supply_rejection``.
   * - D3
     - Full scale follows the supply (R5): 1.08 Vppd at 1.62 V against the
       specification's 1.2 Vppd, written nowhere as unmet; the model's sweep
       stops at −1 dBFS, so the largest stable input at each supply is not
       known.
     - medium
     - The shortfall is stated in signoff/pending (``full_scale_low_supply``);
       the model's sweep past 0 dBFS at every corner is not made yet.
     - Not covered yet beyond the pending row.
   * - D4
     - ``model_agreement`` cannot fail on what the model adds: an ideal loop
       with no parameters gives mean codes as close to the transistors'
       (9.30, 9.60, 9.60, 9.20 against 9.3, 9.5, 9.6, 9.1), since a ten-code
       mean is fixed by U and the change of X1.
     - high
     - Not made yet: the model replays the transistor run's input and codes
       and predicts X1 and X2 frame by frame, each decision held against the
       transistor Y.
     - Not covered yet; open in signoff/pending as ``model_frame_agreement``.
   * - D5
     - The input load was reported as 0.014 pC a frame, which is only the
       charge drawn after phi1 falls; each frame the input recharges Cs and
       the adder's 4C, about 1.08 pF a side (0.32 pC a side at full scale,
       about 0.93 MΩ a side at 1 MS/s).
     - medium
     - The README's row says what it counts; the datasheet's input section
       states the sampling load, its 125 ns (fast) and 500 ns (slow) window,
       the source resistance it allows and the 1 kΩ a side that every bench
       drives through.
     - doc/datasheet.md, section Input (arithmetic on the drawn capacitors);
       row ``bootstrap_input_charge`` for the charge after the sample.
   * - D6
     - Found later: the OTA benches stood 80 fF for the adder's 201 fF on
       X2; OTA2 read 4.89 MHz at ss_hot.
     - medium
     - Extracted adder in the benches; OTA2's tail back at 4 µA.
     - ``ota2_ugbw``, every corner; ``make ota-crossings``.
