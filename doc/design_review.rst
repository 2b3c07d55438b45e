Design review
=============

The plan was reviewed by reading before any circuit was designed, and reviewed again later by
reading the plan and the specification. Each finding below was worked as a concrete case. The
table gives the fix carried by the design and the test or run that covers it. "Not built yet"
marks a finding whose part comes later; its case is on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gamma fitted as the coefficient of equation (23) is half of G(Cp/Cf)/A, so a design without
       rst (Cs = Cf = 100 fF, Cp = 50 fF, A = 60 dB) would print 5e-4 and pass. Three fixed levels can
       make the two previous-sample terms collinear.
     - serious
     - gamma in the form of equation (27): G times the largest previous-sample coefficient. Seven
       levels in a seeded order straddle stage B's thresholds. The fit refuses ill-conditioned
       regressors.
     - tests/test_gamma.py (synthetic pair 5e-4 reads 1e-3, collinear three-level set fails); fault
       rst_en_tied_low against spec:gamma
   * - 2
     - The shared OTA's offset (about 2 mV, 1 sigma) reaches the stage-1 residue times 2.5 and moves
       the codes by about 1 LSB.
     - serious
     - 6-bit offset trim per OTA, searched inside each run and sample: two runs read each OTA's
       summing-node difference at the end of stage A's amplify phase at codes 24 and 40, and the
       code of its zero is set.
     - tests/test_trim_and_waveform.py (planted 5 mV offset); residue row with 4
       samples at ss_cold; codes_typical with 2 samples
   * - 3
     - rst shorts the OTA outputs while the comparators that read them are still deciding, so a
       comparator can see its input reverse.
     - serious
     - Comparators are clocked one gate after the falling edge of p1e or p2e, and rst starts 1.5 ns
       after that edge.
     - codes_corners; the phase_gen intervals in the datasheet
   * - 4
     - The stability bench has no defined operating point: the CMFB node and the summing nodes
       touch only capacitors, gates and off switches.
     - serious
     - The CMFB node is set through a bench-only 1 Gohm path from a servo source that holds the
       output common mode on vcmo in a first operating point and is then frozen for the ac runs.
       The summing nodes get 1 Gohm paths of their own. The bench prints nothing when the output
       common mode ends more than 5 mV from vcmo.
     - stability bench
   * - 5
     - Stage 6 drives only the flash, so with identical pairs its loop crosses over 2.3 times higher.
     - serious
     - The flash carries a dummy sampling network equal to a stage's Cs and Cf. The stability bench
       loads the pair with the flash.
     - phase_margin row
   * - 6
     - Stage B's capacitors keep their previous amplify charge, so even with a perfect rst the
       incomplete settling of stage A leaves gamma of about 7e-4.
     - serious
     - The stage that samples an OTA next closes its sampling switches at the start of rst (p1 and
       p2 rise with rst), so the output short clears its capacitors.
     - gamma row, where the next pair is the real load
   * - 7
     - At ss_cold and 1.08 V a minimum-length transmission gate is off near 0.6 V, which gives about
       2 mV rms of tracking distortion at 4.98 MHz.
     - serious
     - Gate-boosted stage-A input switch. The model takes stage 1's sampled-value error from a block
       run at 4.98 MHz.
     - not built yet (model); codes_corners on the boosted switch
   * - 8
     - The start-up figure passes a dead generator and goes negative on a slow ramp.
     - serious
     - Final values from an operating point with a .nodeset at the intended point. The measurement
       fails when any current ends below 90 % of it, and the time is 0 when the currents settle first.
     - tests/test_startup.py; fault startup_branch_removed against spec:startup
   * - 9
     - The CI budget did not close.
     - serious
     - Three corners in CI, crossings outside CI, the model skipped in seeded converter runs. The
       whole converter runs in CI as two parallel segments of 64 samples under a breakpoint grid,
       and the pair-fixture decks run at reltol 1e-3 with a 2 ns maximum step. The psrr bench
       reads 20 residues (two tone periods).
     - the CPU times in the README's result table
   * - 10
     - 60 dB with a feedback factor of 0.4 costs 0.125 % of span at the swing edges.
     - minor
     - A at least 62 dB at the swing edges at the slow corner.
     - residue levels at plus and minus 0.95 Vref
   * - 11
     - The decision window was shorter than the comparator's own time at ss_cold.
     - minor
     - Limits stated against the comparator's time at the same corner.
     - codes_corners
   * - 12
     - At the 1e-4 target the memory term is about 20 uV, near the simulator's tolerance.
     - minor
     - The pair decks run at reltol 1e-3, trtol 7 and a 2 ns maximum step under the breakpoint
       grid. With every tolerance and the maximum step ten times tighter, gamma at tt moved by
       5.5e-6 (stage 1) and 3e-6 (stage 2), under the 2e-5 of the finding. That run was made by
       hand on the first cut's switches and OTA and has not been repeated on the current pair.
     - one run by hand outside CI (doc/failures.rst, pair fixture settings); to be repeated on the
       second-cut pair
   * - 13
     - In a configuration of kind models, a row measured on a schematic passes with a note only.
     - minor
     - The pending list holds a key without a colon saying that the extracted rows run on the
       schematic, until pair_core is drawn.
     - signoff/pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stage A fit saw only stage B's previous residue, so memory left on stage A's own load
       capacitors (k = 6e-4 reads near 0) was missed.
     - serious
     - Both stages are fitted against both previous-sample residues of the pair, and the largest
       coefficient is reported.
     - tests/test_gamma.py (memory on stage A's own residue, 6e-4 reads 1.2e-3)
   * - 2
     - The trim is set once at power-up, but every bench searches it again at its own temperature.
       A trim current that tracks I/gm drifts from 85 C to -40 C and leaves about 2 mV.
     - serious
     - Open. The residue_drift bench searches the OTA 1 code at 85 C and measures the residue at
       ss_cold. It confirms the case: the residue at zero input is off by 1.7 to 3.4 mV and the error
       reaches 0.47 to 0.79 % of span against 0.4 %. The trim's drift still has to be compensated
       (a trim current that tracks the input pair's gm) or a recalibration after a stated
       temperature change specified.
     - residue_trim_drift row of signoff/adc.toml, unmet and pending
   * - 3
     - The clock edge that captures the raw decisions was undefined, and the two readings need
       different deskew.
     - serious
     - clk high is the p1 half. The correction logic captures every decision on the rising clk
       edge and delays stages 1 to 6 and the flash by 3, 2, 2, 1, 1, 0 and 0 cycles. The converter
       bench samples the transistor outputs at the rising edge of the real clk, with a 0.3 ns setup
       and 0.2 ns hold window checked.
     - converter bench; tests/test_correction.py
   * - 4
     - With static phases a gate-boosted switch in the loop is off, so the stability bench would
       print a margin for the wrong loop.
     - serious
     - Stage A's flip-around switches are now gate-boosted on the stage-B sampling bootstrap.
       The stability bench holds that bootstrap's gates at their source plus 0.8 vdd while stage
       A amplifies, from a bench-only source; the value is the bootstraps' lift, not read from a
       transient at each corner (stability_lift on the pending list). The summing-node switches
       are not boosted.
     - stability bench

Review of the first cut as built
--------------------------------

The first cut was reviewed by reading its netlists, benches and pending list and the waveforms of
a clean-clone CI run, and by simulating copies at corners outside CI. The revised plan was then
reviewed again by reading alone. Findings 1 to 9 concern the first cut and 10 to 14 the revised
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sink and two NMOS cascodes below a 0.4 V swing edge: 61.9 dB at mid-swing, 52.4 dB at
       the swing edges at ss_cold, 34.3 dB at ss_hot with every output-branch device in triode.
     - serious
     - One cascode at each rail with gain boosting and replica cascode bias, at least 64 dB at
       the swing edges. Not built yet.
     - residue row at ss_cold (unmet); the crossings, not run yet
   * - 2
     - 3 um / 6 um transmission gates are 11.4 kohm at 0.6 V at ss_cold, so rst leaves 16 to
       27 mV on the outputs and gamma reads 1.5e-3 and 2.2e-3.
     - serious
     - Each mid-rail switch is a gate-boosted NMOS device on its own bootstrap
       (spice/gate_boost.spice). A switch fixture run by hand on the schematic read at most
       882 ohm over 0.4 to 0.8 V at the three corners and five crossings, and rst left at most
       0.1 mV on the outputs at its end at tt and ss_cold.
     - gamma row at every corner
   * - 3
     - About 8 time constants in the amplify phase at tt and ss_cold, 6 at ss_hot.
     - serious
     - At least 12 time constants at every corner. Not built yet.
     - residue row; the crossings, not run yet
   * - 4
     - 19 samples for six terms: a pair with no memory and 0.1 mV rms of static error reads gamma
       3.8e-4.
     - serious
     - One static term per level, stage B fitted on its error against its ideal transfer.
     - tests/test_gamma.py (no memory with 1 mV of static nonlinearity reads under 2e-5)
   * - 5
     - The stability bench's 1 Gohm paths hold the OTA inputs at 0.344 V instead of vcmi, and the
       margin is read at mid-swing only.
     - serious
     - Summing nodes at vcmi and output CM on vcmo within 5 mV, margins at both swing edges. Not
       built yet.
     - stability bench
   * - 6
     - startup.sp drives vcmo and the pair inputs from ideal sources, and the converter bench
       injected 1 nA into xadc.o3p.
     - serious
     - The 1 nA source is gone; the converter bench unbalances the circuit by a 0.2 mV offset
       on its input source. startup.sp takes vcmo from ref_ladder fed by the bench reference
       through 10 ohm, and the pair inputs through 50 ohm.
     - converter bench; startup bench
   * - 7
     - The whole converter cost 23 s a cycle on the reference machine, stopped once in 5 to 50
       cycles and ran outside CI.
     - serious
     - Same-step settings under a breakpoint grid, and the converter in CI. A phase generator
       with one gate from tap to line and latch-free comparators cut iterations but made the
       benches stop, and were put back (doc/failures.rst). NAND SR latches, leaner sub-ADC logic
       and a grid window by corner were kept. The cost target of 15 s a cycle is not reached
       (38 to 42 s on this machine).
     - codes_typical, codes_corners and power in CI; converter_cost on the pending list
   * - 8
     - vcmi comes from 50 kohm and 2 pF and dips 14 mV at every rst.
     - minor
     - A 59 pF cap_cmim reservoir on vcmi in bias_gen, driven by a source follower. vcmi moves
       0.45 to 0.71 mV at rst in the pair fixture, but up to 1.35 mV in the whole converter at
       ff_hot (second switch review, finding 3), and is within 1 mV 1.11 to 1.55 us after
       power-up.
     - vcmi_charge on the pending list; startup bench
   * - 9
     - The pending list quoted figures that the CI runs did not show and named a branch that is
       not in the repository.
     - minor
     - Every pending row is true of what is committed.
     - the pending list, rewritten from the clean-clone run
   * - 10
     - With a boosted OTA of 72 to 80 dB, gamma without rst for stage A is 1e-4 to 2.5e-4, so
       rst_en tied low might be caught by nothing.
     - serious
     - The fault reaches the gamma fixture, where stage B without rst reads about 4e-2 from the
       load capacitors that rst no longer clears.
     - fault rst_en_tied_low (pending until gamma is met at ss_cold)
   * - 11
     - With one static term per level, a free gain term for stage B is collinear with the
       previous-sample terms.
     - serious
     - Stage B fitted on r_B - (2 r_A - d_B Vref), with one static term a level.
     - tests/test_gamma.py (gamma_A 5e-4 with gamma_B 0 reads gamma_B under 2e-5, and the
       stages swapped)
   * - 12
     - A shared boosted gate rail near 1.45 V puts more than 1.32 V across its drivers and across
       the switches at power-up.
     - serious
     - A bootstrap for each switch, with no shared rail. Its own devices still reach 1.40 to
       1.45 V at turn-on and turn-off, and devices of the first cut reach 1.55 to 1.58 V.
     - terminal_voltage row of the stress bench (100 ns ramp and a 1.2 times overranged input),
       unmet; the converter bench does not print it yet
   * - 13
     - 0.28 V above the 0.8 V swing edge cannot hold two PMOS saturation voltages with 50 mV
       margin each.
     - serious
     - Long PMOS source and cascode between weak and moderate inversion; 64 dB at 0.8 V at
       ss_hot and ff_hot_low. Not built yet.
     - stability bench at the swing edges; the crossings
   * - 14
     - At 29.5 ms a time point, 11 s a cycle needs far fewer time points than phase_gen alone
       draws, and a 140-cycle run finishes a few percent of the time at the measured stop rate.
     - serious
     - Target of 15 s a cycle, psrr on 20 residues, and the breakpoint grid against the stops.
     - README run table; CI wall time

Review of the simulation-cost changes
-------------------------------------

The latch-free comparators, the phase generator with one gate from tap to line and the converter
bench with its breakpoint grid were reviewed by reading their diffs and the logs of a converter run
on the merged design. Both circuit changes were later put back: the comparators for finding 1, and
the phase generator because the gamma, residue and converter benches stopped with it in a
clean-clone CI run (doc/failures.rst). The phase generator's review found no fault.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the StrongARM's own SR latch removed, the whole converter stopped with 'timestep too
       small' 0.09 to 0.16 ns after p1e rose, where the ca-clocked comparators precharge: at tt 5 ns
       into the run (nominal and mismatch sample 2) and at ff_hot in cycle 12.
     - serious
     - The comparators, sub-ADC logic and DAC drivers were put back as before (doc/failures.rst).
     - codes_typical, codes_corners and power in CI
   * - 2
     - The raw decisions start from undefined latch levels at the operating point and resolve at
       the first rising edge, up to 0.35 ns after it at ff_hot, while the capture check covered
       every edge. The input offset only reaches pair 3 with the sine, so the flash zero
       comparator is balanced at its first evaluations.
     - minor
     - The setup and hold check covers only the edges whose decisions enter a counted code. The
       comment and the failure note now say what the offset does.
     - converter bench

Review of the gate-boosted switches
-----------------------------------

The gate-boosted mid-rail switches, stage B's feedback capacitors wired to the OTA outputs, the
stage-A flip-around switches on the stage-B sampling bootstrap and the vcmi reservoir were
reviewed by reading the netlists and by short pair_front runs of copies at tt, ss_cold and
ff_hot (DC inputs, trim code 32, 0.1 ns maximum step). Charge conservation on the floating top
plates, the order of the phase edges, stage A's feedback factor with stage B's capacitors on the
outputs, and the output short (0.03 to 0.04 mV left at the end of rst at ss_cold and ff_hot)
were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - When p1 or p2 falls, a bootstrap's bottom-plate pull-down turns on while its gate is still
       high, so the lift device ties the source node to a plate falling to vss. Where that node
       is an OTA output (gate_boost of the stage-B sampling, boost_switch of the next pair), the
       output common mode falls 100 to 290 mV and the difference shrinks by 13 to 46 %, about
       0.45 ns after the comparators that read it are clocked (ff_hot).
     - serious
     - Partly fixed. The pull-down now waits for the gate to fall below its source, which halves
       the fall at the p1 edge but leaves the p2 edge (gate_boost) at 130 to 150 mV, and 50 to
       65 mV of each fall comes at the p1e or p2e edge itself.
     - bootstrap_turn_off on the pending list
   * - 2
     - Because of 1, a comparator's input is held only until p1 or p2 falls (0.48 ns at ff_hot,
       0.96 ns at ss_cold), not until rst as the phase budget assumes. Stage 3 still decided
       right at 40 mV overdrive; 10 mV was not run.
     - serious
     - Open. The difference now moves 8 to 25 % before rst, at most at ff_hot.
     - comparator_hold on the pending list
   * - 3
     - The DAC-zero bootstrap is started by the amplify phase, so at ss_cold the Cs bottom plates
       reach vcmo 1.4 ns into amplify and a zero decision loses about 1 ns of the 41.2 ns net
       amplify time.
     - serious
     - Fixed. Cs is split in halves and the zero takes one half of each side to refp and the
       other to refn, so a zero settles on the same path as a +1 or -1 decision, within 1 mV
       2.9 to 4.8 ns into amplify at ss_cold.
     - residue row; converter bench
   * - 4
     - With the output common mode pulled down by 1, top plates holding a sample reach -0.08 V
       (pair 1) to -0.18 V (pair 2) at ff_hot, and the off switches to vcmi leak 0.3 to 2.1 mV
       at the stage output, depending on the signal. Nothing leaks at ss_cold, where the residue
       row runs.
     - minor
     - Partly fixed by 1. Pair 1's top plates stay above -0.07 V; the next pair's still reach
       -0.18 V at ff_hot.
     - top_plate_leakage on the pending list
   * - 5
     - vcmi drops 1.4 to 1.5 mV at every falling-edge rst at ff_hot with two pair cores on it,
       about 2 mV with the adc's three.
     - minor
     - Fixed in the pair fixture. vcmi comes from a source follower and moves at most 0.71 mV;
       not measured with the converter's three pair cores.
     - vcmi_charge on the pending list
   * - 6
     - 50 kohm and 59 pF give vcmi a 2.9 us time constant: 90 % at 6.8 us and within 1 mV at
       16 us after power-up, while the start-up row times only the bias currents.
     - serious
     - Fixed. With the follower, vcmi is within 1 mV 1.26, 1.11 and 1.55 us after the supply
       reached 90 % (100 ns ramp) at tt, ss_cold and ff_hot, inside the 2 us of the start-up
       row, though after the bias currents (0.44 to 0.84 us).
     - startup bench (printed as a note; the start-up row times the bias currents)
   * - 7
     - The flash's dummy stage load uses transmission gates, so OTA 3 sees neither the lifted
       bottom plates nor the discharge of 1, and pair_front does not represent pair 3.
     - minor
     - Fixed. The dummy uses two boost_switch instances and the split capacitors of a stage A.
     - converter bench

Review of the split-Cs DAC zero, the bootstrap turn-off and the vcmi follower
------------------------------------------------------------------------------

The DAC zero from the reference switches (each Cs in two halves, one to refp and one to refn on
a zero), the turn-off order of both bootstraps, the vcmi source follower and the flash's dummy
load on boost_switch were reviewed by reading the netlists of the merged design and by three
whole-converter runs of copies at nominal devices (ff_hot with a DC input of 0.13 V for 8 cycles,
ss_cold with the same input for 4 cycles, ff_hot with 1.2 times full scale for 4 cycles; trim
code 32, the converter bench's options and grid, 0.5 ns maximum step). The DAC decode (no half
ever on both references, every switch off while its amplify phase is low), its timing against
the next sampling edge, the reference charge, the capacitor ratios of the split halves (a zero
offset of 0.35 mV at one sigma against the 3.2 mV of the residue row), the hold order of the
pull-downs (on within about 1 ns, far ahead of the next turn-on), the matched time constants of
the three-plate sampling switch and the follower's damping were found sound. The design read and
run then also held the gain-boosted OTA, which was taken back out afterwards because of its
memory (doc/failures.rst); the figures below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 1.2 times full scale, pair 3's outputs saturate (1.313 V and -0.009 V at ff_hot) and
       the flash's boost_switch puts 1.497 V across its protection device at the p1 turn-off,
       and 1.35 to 1.43 V across five more of its devices. The stress bench runs pair 1 alone
       and both stress walks read only pair_core, so no bench saw it.
     - serious
     - Open. The converter bench's walk now covers the flash and bias_gen; a whole-adc run with
       an overranged input is still to be built.
     - terminal_voltage_converter (sine at 0.95 of full scale only); converter_overrange_stress
       on the pending list
   * - 2
     - At the p1 fall the top plate of boost_switch follows the falling gate and drags the
       floating bottom plate to -0.16 V (ff_hot) and -0.28 V (ss_cold) before the hold node
       has risen, so the sampled output loses 60 mV and the difference 10 % within 1.5 ns of
       the clock edge; the stage-B gate_boost does the same on o2.
     - serious
     - Open. Keep the top plate from following the gate in the first 0.1 to 0.2 ns of turn-off,
       or cut the lift path first.
     - bootstrap_turn_off on the pending list
   * - 3
     - vcmi moves 0.99 to 1.35 mV at rst in the whole converter at ff_hot (three pair cores and
       the flash dummy), against 1 mV, and 2.9 to 4.0 mV with the overranged input.
     - minor
     - Open. A larger reservoir or less common-mode fall at the source (finding 2).
     - vcmi_charge on the pending list
   * - 4
     - Stage 3 decided zero at 13 mV above the +Vref/4 threshold at ss_cold (nominal devices),
       while its input common mode fell 20 mV and its difference 7.7 mV in the 0.3 ns after the
       comparator clock. The redundancy absorbed it.
     - minor
     - Open. Hold the comparator inputs' common mode until the decision (finding 2).
     - comparator_hold on the pending list
