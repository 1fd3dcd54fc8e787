Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults below, each with the case that shows it. The plan carries every fix. The last column names the test or run that covers each finding in this tree, and says plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SC CMFB passes the output common mode straight onto the first-stage load gates, so a 10 mV rise lowers the load current, drops the first-stage output, and the inverting second stage raises the outputs further. The common-mode loop is positive and latches to a rail.
     - serious
     - The CMFB node drives a PMOS transconductor into a diode-connected NMOS that sets the load gates, which gives the one inversion the loop needs.
     - opamp bench: a DC common-mode step whose response must oppose it (``opamp.cm_step_mv``, the bench prints no judged figure when it does not), the ``cmfb_phase_margin`` row, and the ``startup`` row.
   * - R2
     - At power-up from zero the sinks hold the outputs low, the summing nodes follow them, the input pair is off and the loads hold the first stage at a rail. The state is self-consistent and outlasts the 20 us start-up limit.
     - serious
     - RST_N reset switches tie the summing and top-plate nodes to VICM and the outputs to VCM, and hold the CMFB node, for the first 4 cycles. Tying both plates of each CF clears its differential charge, so no separate short across CF is drawn (it would join VICM to VCM).
     - startup bench from zero initial conditions at every corner (``startup`` row).
   * - R3
     - Wrap defined as "new pointer below old" makes code 15 select nothing (pointer 4, 4 + 15 mod 15 = 4, and the XOR of equal vectors is zero).
     - serious
     - Wrap is the carry of the 5-bit sum of pointer and code (15 or more).
     - The encoder bench (``encoder_bench`` row), which runs codes 0 and 15 and every other code at every pointer against a reference model, and its planted wrap fault (tests/faults/encoder_wrap.patch), which it must catch. Also the stream bench's ``stream_selection`` row and the codes bench (code 15 at a rotated pointer).
   * - R4
     - ngspice linearises .ac and .noise about a fresh DC point. With the CMFB node pinned only through 1 Tohm the common-mode loop is open at DC and the gain and margins are measured on a saturated amplifier.
     - serious
     - AC benches give each CMFB capacitor a resistor twin in inverse ratio and close the differential loop at DC with a large resistor across CF.
     - opamp bench prints ``opamp.out_cm_mv`` at its operating point and prints no judged figure when it is more than 50 mV from VCM.
   * - R5
     - At slow_cold an NMOS input pair at 0.9 V leaves the tail no headroom, and a standard PMOS driver puts the first-stage output below what the NMOS stack needs.
     - serious
     - Low-threshold PMOS input pair in its own well at VICM of about 0.4 V, NMOS common-source second stage, first-stage output inside a 0.3 to 0.9 V window.
     - opamp bench prints ``opamp.vds_margin_mv`` (least Vds over Vdsat of the stacked devices) at each corner, and the ``opamp_gain`` row at slow_cold. The crossing runs (``make crossings``, doc/crossings.md) print it at the four crossings.
   * - R6
     - At 0.9 V and 1.62 V, 0 C, both halves of a standard complementary switch are below threshold, so the output-side switches have a dead band at mid-rail.
     - serious
     - Output-side switches use low-threshold devices sized at slow_cold for 2 kohm a unit over 0.5 to 1.3 V.
     - ``settling`` row at slow_cold, and the switches bench, which prints the on-resistance of every switch kind over its range (``ron_out_max_ohm`` for the output-side switch over 0.5 to 1.3 V). It has no row, so it runs with ``signoff sim`` at each corner rather than in CI, and its figures are recorded in the README.
   * - R7
     - The 5 pF load holds the output while the charge is shared, so the op-amp slews most of a full-scale step. With the pair at gm/Id of 20 the slew rate is too low and settling misses its time.
     - serious
     - Input pair at gm/Id of 10 to 12, unity-gain bandwidth at least 12 MHz, slew rate at least 6 V/us an output, second stage at 110 uA a side.
     - ``settling`` row at every corner with full-scale steps up and down.
   * - R8
     - The kT/C line counted the transfer phase at half its weight, so the in-band total is 67 pV2 at 70 C, not 45.
     - serious
     - The noise budget and the model use the full transfer-phase term.
     - The ``sndr`` row of the model bench at every corner, fast_hot among them, with kT/C of both phases drawn from the extracted units. Known-answer tests: a .noise run of an ideal RC switch network integrates to kT/C through the noise code (tests/test_blocks.py), and the model's noise has the variance and in-band power of the two kT/C terms (tests/test_rnm.py).
   * - R9
     - Distortion was budgeted at typical only. 80 dB of gain at mid-scale with 66 dB at the ends gives an SNDR of 85 dB while ``opamp_gain`` still passes.
     - serious
     - Gain target of 90 dB at mid-scale and 85 dB at +/-0.57 V at every corner, and the model takes the gain curve per corner.
     - opamp bench prints the gain at 0, +/-0.57 and +/-0.8 V (``opamp.gain_*_db``), and the ``sndr`` row at every corner takes each corner's own gain curve from the model bench's block runs.
   * - R10
     - About 7 cycles a test-mode state leave 0.78% of a unit of the step from all-off to the first element.
     - minor
     - All-off and the first element are held 16 cycles, the others 4.
     - ``testmode_element_error`` row, and a unit test of the test procedure on the testmode schedule with an ideal core (tests/test_post.py).
   * - R11
     - The CI estimate left out the fault reruns and fixed costs.
     - minor
     - The whole-core code sweep for the agreement row moves to its own bench.
     - The ``agreement`` bench runs the code sweep on its own, and the model bench runs only block simulations and the model. CI wall time printed by .ci/run and recorded in the README.

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, raised the case below. It held for the plan, whose reset paragraph shorted each CF while tying its two plates to different levels.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold a reset that shorts CF while tying the summing node to VICM and the output to VCM pulls the summing nodes and VICM towards 0.9 V and releases each CF at about 0 V instead of its working 0.5 V. The PMOS pair would need its source above the 1.62 V supply, so it is off, the outputs rise to VDD, and later cycles leave the summing nodes near 1.1 V with the pair still off: the dead state that reset is meant to prevent.
     - serious
     - No switch shorts CF; the ties alone precharge each CF to VCM - VICM. The ties could not hold the outputs while the op-amp ran open loop with its inputs shorted (outputs near the rails at tt), and a reset that switched the second stage off released the core into this same dead state at slow_cold (doc/failures.md). Reset now holds both second-stage gates at a replica of their working level, so the ties hold the outputs at VCM and the op-amp is released balanced.
     - startup bench at every corner: the project's rows ``reset_output_differential`` (differential output at the end of reset, within 10 mV) and ``reset_cf_precharge`` (each CF against VCM - VICM, within 20 mV), and the ``startup`` row.

Review of the first whole circuit
---------------------------------

The first whole back end was read as a netlist and run again: a whole CI run on a clean clone, the op-amp's .noise in its transfer-phase configuration at three corners, the short benches at the crossings, a second modulator record through the stream bench, and an independent DWA reference replayed against the encoder over 4096 random cycles.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The op-amp's in-band output noise in the transfer-phase configuration is 25 uV rms at tt and 27 uV at fast_hot, mostly flicker noise of the four NMOS load halves, which caps the SNR near 84 dB against the 90 dB of the ``sndr`` row.
     - serious
     - The first stage is chopped at fs/2 (1.4112 MHz), with the chopper clock divided from CLK in the clock generator, and the pair now runs at twice the current and a higher gm/Id than the lengthened loads. The estimate from the static spectrum is 2.68 uV at tt, 2.45 uV at slow_cold and 3.15 uV at fast_hot (CI run, schematic).
     - noise bench at every corner, the project's row ``opamp_noise`` (at most 5 uV), and the ``sndr`` row of the model bench, which takes the same estimate from its own .noise run.
   * - F2
     - A whole CI run timed out on a slower host of the same kind: the transient benches took up to five times longer than recorded, and the XSPICE encoder lowered trtol to 1 for the whole circuit.
     - serious
     - The transient benches were made at least three times cheaper, each setting checked against a run at the first cut's tolerances (doc/failures.md), and each long bench's time-out allows for a host five times slower.
     - .ci/run on a clean clone, and the README's table of CPU time per bench and corner.
   * - F3
     - ``make stream-plot`` imports matplotlib, which nothing installed, so the README's main command failed on a fresh machine after its simulation.
     - moderate
     - Every make target that runs Python installs requirements.txt first. CI draws the stream plot from its own sign-off run, and the plot's title comes from the record it draws.
     - the ``plot-stream`` step of .ci/run, and both README commands run on a clean clone with an empty HOME.
   * - F4
     - At the crossing ff, 1.62 V, 70 C the op-amp's gain is 72.2 dB at mid-scale, the thinnest margin seen and 18 dB short of the distortion aim.
     - minor
     - The crossings are a make target with a recorded page, and the noise bench runs there too. With the chopped op-amp the gain at that crossing is 71.8 dB at mid-scale and 70.5 dB at +/-0.8 V, every row is met at the four crossings, and at ff, 1.98 V, 70 C with high passives the NMOS cascodes sit up to 10 mV below Vdsat, which is listed in signoff/pending.
     - ``make crossings`` and doc/crossings.md. The model bench run once at that crossing (``signoff sim crossings/snowfield_dac.toml model --corner fast_low_supply``, extracted array) weighs its gain curve (70.0 dB least): ``sndr`` 92.4 dB, against 90.
   * - F5
     - A wrap tested as a sum above 15, instead of 15 or more, changes no output, because pointer 15 acts as pointer 0.
     - minor
     - The encoder's planted fault is the "new pointer below old" slip, which makes code 15 select nothing.
     - the ``encoder_bench`` row and the planted wrap fault, which the bench catches with code 15 at every pointer. The equivalent slip is not planted.

Review of the chopped core on the drawn array
---------------------------------------------

The chopped op-amp, the drawn array and the model were reviewed again once every row was met at the three corners. The reviewers ran .noise of the voltage that each transfer leaves on CF, the startup bench over five fixed-seed mismatch samples at fast_hot, and the short benches at the crossings on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - When P2 opens, CS leaves the island with CS (v(sp) - v(vop)), so the op-amp's wideband noise across CF at that instant is frozen there, and the recursion's DC gain of 2 and the band's share of fs/2 (1/70.56) bring it in band. .noise of (v(sp) - v(vop)) - (v(sn) - v(von)) to 1 GHz, op-amp devices only, gives 11.4 uV rms a sample at tt and 13.9 uV at fast_hot, 2.7 and 3.3 uV in band. Neither the ``opamp_noise`` row nor the model held this term.
     - serious
     - The noise bench prints the sampled term (``noise.sampled_uv``) and the row judges the root sum of it and the chopped estimate. The model traps the term's variance on CF beside the transfer kT/C. The input pair, sized for flicker noise that the chopper now moves out of band, is 75/0.9 um in place of 120/1. The aim of 3.5 uV at every corner is not met (4.4 uV at fast_hot): a smaller pair raises the flicker at the chopper frequency about as much as it lowers the sampled term, and lower load transconductance runs out of headroom under the first-stage output. It stands in signoff/pending with its three attempts in doc/failures.md.
     - the noise bench at every corner and crossing (``opamp_noise``, at most 5 uV), the model's ``sndr`` and ``dynamic_range`` rows, and a known-answer test of the referral in band (kT/C of an RC, tests/test_noise.py).
   * - G2
     - The startup row fails with mismatch at fast_hot. Of five fixed-seed samples, two end with the output common mode at -11.3 and -14.0 mV against the row's 10 mV window (-8.2 mV without mismatch). The SC CMFB sets its control node to VBP plus the output common-mode error, so the error is whatever control the first stage needs to balance the tail against the fixed load halves and the CMFB halves, through about 280 uS, and a systematic current error of about 4% already used most of the window.
     - serious
     - All four load halves hang on the CMFB's diode, which is the bottom of a replica of the first stage (a quarter of the tail, a pair replica at VCP, a cascode replica at VCN and one load half), so the loads take the tail current by ratio at VCMFB = VBP and the CMFB's control over the load current is doubled. Dummies on the CMFB node cancel the charge of its complementary switches.
     - the project's rows ``startup_mismatch`` (the startup bench over five fixed-seed mismatch samples at fast_hot, at most 20 us) and ``startup_common_mode`` (the final output common-mode error without mismatch, within 3 mV, at the three corners), and the startup bench at the four crossings in doc/crossings.md.
   * - G3
     - The crossing page came from the schematic run of commit 031b27b, before the array was drawn, and the extracted array had raised settling at fast_hot from 0.002% to 0.033%.
     - minor
     - ``make crossings`` runs on the drawn array, as every bench that holds it does, and the page names the extracted block and the schematic ones from signoff's own line.
     - ``make crossings`` and doc/crossings.md, written by it.
   * - G4
     - At ff, 1.98 V, 70 C with high passives the NMOS cascodes sat 6 to 10 mV below Vdsat, because VCN was 5 uA through a poly resistor and rose with the resistor corner.
     - moderate
     - A triode NMOS under the cascode replica, sharing its gate, sets the loads' drain voltage, so VCN follows the NMOS corner. The cascodes are twice as wide, and VICM and VCP moved up so that the pair and its PMOS cascode keep their margin at ff, 1.62 V, 70 C.
     - the opamp bench's ``vds_margin_mv`` at the three corners and the four crossings (at least 53.5 mV in doc/crossings.md, on the drawn op-amp).

Review of the signed-off back end and of the plan for the drawn op-amp
----------------------------------------------------------------------

The signed-off back end was run again on a clean clone, and the plan's next steps (the drawn op-amp and the operating modes) were read against the circuits as built. The findings on the operating modes (H1, H3, H5 and H6) go with those modes, which are not built yet. The two below concern the drawn op-amp.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H2
     - The plan put XMT, XM13, XM14, XM15 and XMR4 on one gate line. XM15's gate is VCMFB and XMR4's source is RS, so drawn that way VCMFB merges with VBP (the CMFB controls nothing) and the 60 uA reset replica stays on. XM15 had been trimmed to 11.7 um against 48 um for the kit's 1/W threshold term, and equal fingers change that ratio by about 2.5%, 2 to 3.5 mV of output common mode.
     - serious
     - XMT, XM13, XM14 and XMR4 share the VBP line in 4 um fingers (12, 22, 22 and 12). XM15 sits beside XMT as three of its fingers, exactly a quarter, on its own gate line to VCMFB, and XMR4 has its own source strap on RS. The schematic takes the drawn widths (XM15 12 um, XMR5 160 um), and in the extracted netlist every finger of the ratio has the same width, so the width term cancels.
     - ``lvs:opamp`` in signoff/opamp.toml, and the ``startup_common_mode`` and ``startup_mismatch`` rows on the drawn op-amp.
   * - H4
     - At 3.072 MHz the transfer window shrinks from about 160 ns to 146 ns at fast_hot. The residue there was 0.033% at 2.8224 MHz, from a ringing tail, and the missing 13.5 ns could multiply it by up to 3.4, about 0.11% against 0.1%, before the drawn op-amp's summing-node capacitance is counted.
     - serious
     - The settling is budgeted on the drawn op-amp at fast_hot. The extracted op-amp damps the transfer's ringing better than its schematic did, so no circuit change was needed for it.
     - the ``settling`` row on the drawn op-amp at the three corners, and the settle bench at 3.072 MHz at fast_hot, run outside CI (README, Op-amp layout).

Review of the drawn op-amp and of the plan for the drawn macro
--------------------------------------------------------------

The back end with the drawn op-amp was run again on a clean clone with an empty HOME, and the plan for the drawn macro was read against the circuits, layout scripts and configurations as built. The findings on the Python environment (I1) and on the drawn macro (I3 to I6) go with those parts, which are not built yet. The one below concerns CI as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I2
     - CI is at its time limit. A clean-clone run of commit ed0e2f5 took 2,387 s of wall time and 13,929 s of CPU on 8 cores of a slow host, about 7,000 s of wall time on 2 of its cores against CI's 7,200 s, and every operating mode adds to it.
     - serious
     - CI prints its own CPU time. The codes, stream, settle and power benches and the agreement's sweep bypass unchanged devices, which took CI to 91% of the CPU of commit ed0e2f5, both CI runs at once on one host. The aim of 60% is not met and stands in signoff/pending, with the attempts in doc/failures.md (Bench run time).
     - CI's printed CPU time against that of commit ed0e2f5 on the same host (README, Run times).
