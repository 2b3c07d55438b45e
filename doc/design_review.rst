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
       budget still does not close: the whole converter costs 30 to 45 s of CPU time per clock
       cycle, about 100 CPU minutes a run, so its five runs (tt, two tt samples, ss_cold, ff_hot)
       are a make target outside CI and its rows stand in signoff/pending. Its 128 samples run as
       four parallel segments. The pair benches use pair 1 with the next stage only, and the psrr
       bench reads 10 residues (one tone period) where the plan had 80.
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
     - reltol 1e-4 with the gear method. A run with tolerances ten times tighter is still to be recorded.
     - not built yet (tolerance run)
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
     - The switches inside the amplify loop (summing-node and flip-around switches) are not
       boosted. Only the stage-A input switch is, and it is open in every amplify state. A boosted
       loop switch would need its gate set from a clocked transient.
     - stability bench
