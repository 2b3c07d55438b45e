Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now
carries. Figures come from schematic simulations at the corner named.

OTA gain with one NMOS cascode
   A folding sink with a single NMOS cascode gave only 46 to 58 dB at tt. The lv NMOS has an
   intrinsic gain of about 20 to 30 even at 2 um length. The fold now carries two NMOS cascodes,
   and the PMOS load sources were widened out of triode.

Mirror and trim copies from unequal fingers
   The PMOS tail copied 36 uA instead of 50 uA, the trim MSB was 9 % low and the trim was not
   monotonic. Narrow devices have a different threshold from wide ones. Mirrors and the trim DAC
   are now built from fingers of equal width.

Trim direction
   Extra current into one folding node starves that side's cascode and raises the opposite
   output, so the first trim moved the output the wrong way. A set bit now steers its current
   into foldp, and a higher code raises outp.

CMFB reference off by 60 mV
   The load current left by the sinks after the tail was only 4.5 uA, and the common-mode
   replica missed by 60 mV. The sinks went to nine fingers, and the replica is now built from
   one-ninth copies of a sink, half the tail and a cascoded load (16 mV error at tt).

Transmission gates too weak at tt
   2 um / 4 um transmission gates measured 2.35 kohm at 0.6 V at tt. They are now 3 um / 6 um
   (1.49 kohm at most). At ss_cold they still reach 10 to 12 kohm near mid-rail, which is listed
   as open.

Comparator threshold moved by common-mode kick
   With one tail shared by the input and reference pairs, the common-mode kick through a 1 kohm
   source moved the threshold by more than 10 mV, because the two pairs run at different gm near
   the threshold. Each pair now has its own clocked tail.

SR latch loading the StrongARM
   A NAND SR latch driven straight from the StrongARM's nodes loaded them differently in each
   state and gave wrong decisions at 10 mV. Inverters now buffer both latch nodes into a NOR SR
   latch.

Kickback at the flash's outer thresholds
   Through a 1 kohm source, three comparators kicking together moved the plus and minus Vref/2
   thresholds outward, to about 0.21 V with 200 fF at the source (2 wrong decisions in the tt
   ramp). This is open; the converter run shows its effect with the real OTA and ladder.

Start-up device could not release
   The first start-up device of bias_gen could not pull its node below 0.29 V, so the kick
   stayed partly on and set the current. The release device is now a double copy of the core
   NMOS, and the pull-up is a 0.15 um / 30 um device.

bias_gen starts without its start-up branch at tt and ff_hot
   The weak-inversion 8:1 pair has a loop gain above one below threshold, so leakage alone
   starts the generator at tt (1.1 us) and at ff_hot. It stays off only at ss_cold. The planted
   fault that removes the branch is therefore caught at ss_cold alone.

Phase generator too slow to simulate
   The first phase_gen took its 0.5, 1.0, 3.0 and 0.5 ns steps from sixteen delay cells, which
   switch 64 internal nodes on every clock edge. Together with everything else the whole
   converter then needed about 40 s of CPU time per clock cycle. The steps are now four rppd and
   cap_cmim sections, each followed by two inverters, which cut the Newton iterations by about a
   fifth. At ss_cold rst is 4.7 to 5.0 ns and the net amplify time 42.1 ns, both inside their limits.

Transient stops with 'timestep too small' at vdda
   Whole-converter and pair decks stopped now and then with 'timestep too small; trouble with
   node vdda', always within a few ns of a clock edge. With ngdebug set, ngspice reports the node
   as NaN, and trapping the first invalid floating-point operation (a preloaded library that
   unmasks it once the operating point is done) stops inside the compiled PSP model on the square
   root of a negative number, with its terminals at 1e6 V and more. The compiled model has no
   voltage limiting, so a Newton iterate that overshoots reaches it unclipped, and every retry at
   a smaller step starts from the NaN iterate, so no step recovers. The vdda in the message is
   only the first node that ngspice checks: with one supply per block the message names whichever
   comes first. Decoupling on vdda, ideal resistors in place of rppd, an ideal capacitor in place
   of cap_cmim, transmission gates in place of the boosted switch and the sparse solver in place
   of KLU each still stopped.

   In every stop traced this way the overshoot started in a comparator: most often the flash's
   zero comparator, whose two references are both vcmo. The nominal circuit is exactly symmetric,
   so until the input has reached pair 3 that comparator sees no difference at all and stays
   balanced for the whole phase. A 1 nA source into one flash input and reruns with other option
   lines made some runs finish, but the source was an ideal element inside the IP, and signoff
   voids a run whose output carries ngspice's message from a rerun. A step grid of 10 ps for 2 ns
   after every clock edge removed the stops at 2.3 times the Newton iterations.

   The converter bench now unbalances the circuit at its input, with a 0.2 mV differential
   offset on the input source, and adds a bench-only source whose corners put a breakpoint every
   0.25 ns from 0.3 to 12.5 ns after every clock edge, into its own 1 Mohm resistor. ngspice then
   lands on the switching window in short steps and never tries a step of several hundred
   picoseconds across a comparator decision. It has no reruns.

Breakpoint window too short at ss_cold
   With the grid ending 9.5 ns after each edge, the whole converter still stopped at ss_cold
   10.5 ns after a falling clk edge, where the slower phases put the start of amplify and the DAC
   switching. The grid now ends 12.5 ns after each edge at every corner. Whole-converter runs of
   40 cycles then finished without a stop at ss_cold (nominal) and tt (mismatch sample 1), and
   in the clean-clone CI run every 70-cycle segment at tt (nominal and both samples) and ss_cold
   finished. At ff_hot the converter still stopped 64 cycles into a segment, and the psrr bench
   of mismatch sample 2 1.05 us into its run. Those stops are open.

   With the gate-boosted switches every psrr run finished in the clean-clone run at a291955, and
   every converter segment at tt and ss_cold, but converter segment 0 at ff_hot stopped 0.70 us
   in (cycle 7). A 10-cycle run of the same segment by hand had finished.

trtol 7 in the converter stopped at ff_hot
   With the pair decks' trtol of 7 in place of 4, a 12-cycle converter run at tt (mismatch
   sample 1) gave the same decisions with 12 % fewer Newton iterations (2453 against 2798 a
   cycle), but segment 0 at ff_hot then stopped with 'timestep too small' 0.80 us in, where
   trtol 4 had run to 6.40 us. The converter keeps trtol 4.

Operating points that did not converge
   With KLU and a 1 Tohm shunt on every node, the operating point failed at ss_cold (nodes that
   only capacitors reach, such as the boost capacitor's top and the capacitors' bottom plates
   between phases). A 10 Gohm shunt (at most 60 pA at 0.6 V, 0.03 mV on 100 fF over a half
   period) lets gmin stepping finish.

Stability bench with no operating point
   The stability bench first set the CMFB node and the summing nodes through 1 Tohm paths and
   fitted the CMFB level with a dc sweep. Gate leakage of the input pair and of the load gates
   (a few pA) moved those nodes by volts across 1 Tohm, the sweep stopped with 'timestep too
   small' at tt and found no level within 5 mV at ff_hot, and a servo on the same paths ran the
   CMFB node to -32 V. With 1 Gohm paths, whose poles sit near 1 kHz, far below the crossovers,
   a servo source holds the output common mode within 0.5 mV of vcmo and is then frozen for the
   ac runs. The bench now measures both loops at every corner.

Start-up fault not caught
   With the start-up branch removed, the start-up post stopped with an error on the dead
   generator instead of printing a figure, so the fault made the row unmeasured rather than
   failed, and signoff could not count it as caught. A dead or unsettled generator now gives the
   record's length after the supply reached 90 % as its start-up time, a lower bound, with the
   reason printed beside it.

Phase lines driven straight from standard cells
   With every phase and complement one nand2_2 or nor2_2 cell from the delay-line taps, the two
   series PMOS of a NOR could not lift 90 fF in time: the amp and p2 lines turned on in 350 to
   560 ps at tt, and amp1 crossed amp1b 164 ps apart (rst and rstb 168 ps). The gates that drive
   the phase lines are now NAND, NOR and reset gates built from kit devices and sized for their
   own line.

Sharp phase edges cost time points
   A version with 100 ps edges (complements one gate from the taps, phases one inverter later)
   took 2185 Newton iterations a cycle for phase_gen alone at tt, against 1841 for the same
   timing with slow cell edges. Each phase driver is now sized for an edge of about 200 ps at tt
   on its line, and both polarities switch one gate from the same tap.

Net amplify time short at ss_cold
   With the first cut's sections and slower turn-on edges, amp1 was on for only 40.7 ns before
   p1e fell at ss_cold, under the 41 ns limit. The delay line spreads by about a factor of two
   between ff_hot and ss_cold, so the comparator hold at ff_hot and the net amplify time at
   ss_cold are both close to their limits. The last section was cut from 10 to 6 kohm (rst to
   amplify 0.26 ns at ff_hot) and the hold and rst sections by about 5 %, which gives 41.2 ns.

Pair fixture dearer than the whole converter
   The gamma, residue, residue_drift and psrr decks ran pair 1 in its surroundings at a 0.5 ns
   maximum step with the kit-wide reltol of 1e-4. At tt that took about 4340 Newton iterations
   and 880 accepted plus 330 rejected time points a cycle, more than the whole converter, and
   these four benches made up most of CI. The decks now set reltol 1e-3, trtol 7, vntol 1e-5,
   abstol 1e-10 and a 2 ns maximum step, and carry the breakpoint grid from 0.3 to 12.5 ns after
   each clock edge. That takes about 2420 iterations a cycle at tt and 2500 at ss_cold and
   ff_hot. With every tolerance and the maximum step ten times tighter, gamma at tt moved from
   9.06e-5 to 9.61e-5 (stage 1) and from 1.63e-4 to 1.66e-4 (stage 2), and the residue error of
   mismatch sample 1 at ss_cold from 0.404 % to 0.412 %.

   Note that the grid is not free. ngspice restarts at a tenth of the gap after every breakpoint,
   so each 0.25 ns interval takes about four points, and the grid added 15 % to the iterations
   at trtol 2. reltol 5e-3 stopped with 'timestep too small' at vdda 0.4 ns into the first cycle.

Comparators without their own SR latch stopped the converter
   To cut devices that switch at each edge, a version moved each raw decision's latch into the
   sub-ADC as one NOR latch, let the flash read its StrongARM outputs directly (ca falls about
   1.5 ns after the capture edge), and took the DAC controls from the sub-ADC's NAND outputs,
   which left 1139 MOS in place of 1259. The whole converter then stopped with 'timestep too
   small' 0.09 to 0.16 ns after p1e rose, where the ca-clocked comparators precharge: at tt 5 ns
   into the run (nominal and mismatch sample 2) and at ff_hot in cycle 12, inside the breakpoint
   grid. The comparator, sub-ADC and DAC-driver circuits were put back as before; the device
   that returns NaN at that precharge has not been traced yet.

Phase generator with one gate from tap to line stopped the pair benches
   A phase generator that drove every phase and complement from one gate of the delay-line
   taps, with drivers sized for 200 ps edges, cut the whole converter's Newton iterations by
   13 % at tt and held every interval of the phase budget at tt, ss_cold and ff_hot. Whole-
   converter runs of 40 cycles at tt and ff_hot finished with it. In the clean-clone CI run,
   with the pair-fixture decks at reltol 1e-3 and trtol 7 under the breakpoint grid, the gamma
   bench then stopped with 'timestep too small' at every corner (at tt 0.61 ns into the run,
   right after the first clk edge), the converter stopped at ss_cold 4.5 ns after a rising edge
   in its tenth cycle, and the residue of mismatch sample 2 at ss_cold read 219 mV off at
   -0.95 Vref. The same decks had run gamma at tt and the residue of sample 1 at ss_cold through
   on the first-cut phase generator. The first-cut phase generator is back; the cause of the
   stops with the faster one has not been traced yet.

Static error of the transfer read as memory
   The first gamma fit gave each stage one gain, one decision and one offset term over the 20
   samples. The static error of the transfer at seven levels does not lie on that line, and the
   part that it leaves correlates with the previous-sample residues of a short seeded sequence,
   so a pair with no memory and 0.1 mV rms of static error read gamma = 3.8e-4. Each stage is
   now fitted with one static term for each input level, stage B on its error against the ideal
   transfer of what it sampled, and the previous-sample terms only see what varies within a
   level.

Stage B decisions that changed within a gamma level
   The gamma levels put stage A's residue at plus and minus 80 and 120 mV, 20 mV from stage B's
   thresholds. At ss_cold the stage B comparators sit about 18 mV outward there (pending item
   subadc_offset), so one level decided 0 at 118.6 mV in all three samples and another changed
   its decision between samples. Each DAC step error then entered the per-level fit of stage B.
   A decision that changes within a level now gets one DAC step term in the fit (2.65 mV in that
   record). Levels 40 mV or more from every threshold of both stages (0, 0.075, 0.45 and 0.7
   Vref, both signs) were tried and put back, because the gamma bench then stopped with
   'timestep too small' at ff_hot, 0.64 ns after the falling clock edge 750 ns into the run,
   where the first level set runs through.

Input steps inside stage 1's amplify phase
   The pair benches step their input 75 ns into each period, which falls inside stage 1's
   amplify phase. The step reaches the OTA through the open input switches and bends the
   residue's approach to its final value, so at ss_cold (mismatch sample 1) a time constant
   fitted on the measured levels read 4.4 to 6.0 ns against 5.77 ns on a clean record. The
   residue bench now ends with a settling cycle at -0.95 Vref that follows a held cycle and is
   followed by no step, and only that cycle has the fine breakpoint grid. The time points of
   the measured levels are unchanged by it.

Stage 1 settles in about 7 time constants at ss_cold
   In the residue bench at ss_cold (mismatch sample 1) the residue of -0.95 Vref approaches its
   final value with a closed-loop time constant of 5.77 ns, which is 7.2 time constants in the
   41.41 ns net amplify time against the 12 of the budget. The part left at the sampling edge is
   about 0.3 mV (0.04 % of span), inside the settling share of the residue budget, but the
   margin for the crossings is gone. This is open.

Memory at ss_cold that is not linear in the previous residue
   With one static term a level, stage 2's error in the gamma bench at ss_cold still leaves
   about 250 uV rms unfitted, against 29 to 58 uV at tt. With the trial levels named above it
   read 0.38 mV at +0.7 Vref after a sample at 0 V and 1.72 mV after samples at -0.45
   and -0.075 Vref, whose previous residues have opposite signs. A warmup that used every
   decision of both stages first changed none of it, so it is not the first use of a DAC state.
   The cause has not been traced. It belongs to the gamma miss at ss_cold and is open with it.
Bootstrap kick lost to its keeper at ss_cold
   In the first gate bootstrap for the mid-rail switches, the kick device and the keeper that
   holds the transfer device off were both 0.5 um. At ss_cold the keeper's current flowed
   through the kick device into the floating bottom plate, which rose to 0.47 V until the kick
   device cut off, and the gate never left vss. The keeper is now a 0.3 um / 0.5 um device and
   the kick device 1 um.

Boost capacitor too small for the gate load
   With the boost capacitor at about twice the gate load (about 75 fF against two 4 um devices),
   the gate rode only 0.6 vdda above its source (0.73 V at tt) and a 3 um DAC-zero device read
   2.3 kohm at 0.8 V. Each capacitor is now about four times its gate load (the side parameter
   of gate_boost), which lifts the gate 0.84 to 0.91 V above the source at ss_cold and 0.97 to
   1.05 V at ff_hot and ff_cold.

Bootstrap terminals above 1.32 V at turn-on and turn-off
   The stress bench at ff_hot read 1.70 V on the gate bootstraps. At turn-on the bottom plate
   floated while the top plate charged the gate, so the pair fell together and the bottom plate
   went to -0.38 V, which put 1.70 V from the phase line to the bottom plate across the kick
   device. The kick current also lifted the top plate above vdda while the gate was still at
   vss. At turn-off the discharge device pulled the middle node of the protected path to vss
   ahead of a 2 V gate. The bottom plate is now held by a 2 um device whose gate follows onb
   through 50 kohm (a diode-connected PMOS gives the fast edge at turn-off), the transfer
   device is 0.5 um, so the gate takes its charge while the bottom plate is held, and the
   discharge device is 0.5 um under a 2 um protection device, so the bottom plate carries most
   of the turn-off. A fixture of two bootstraps at ff_hot with outputs stepping between 0.1 and
   0.95 V then read 1.395 V at worst, in the transfer device at turn-on (the top plate 30 mV
   above vdda and the gate 40 mV below vss by coupling from the phase edges).
   In the stress deck the bootstraps read 1.40 V at tt and ff_hot and 1.45 V at ss_cold, where
   the bottom-plate hold rises only to onb less one threshold at turn-off. This is still open.

vcmi reservoir sized from the first-cut dip
   The first cut's 2 pF on vcmi moved 10 to 12 mV at each rst in the pair fixture at ss_cold,
   and a 30 pF reservoir still moved 1.3 to 1.4 mV at tt at the rst after the falling clk edge.
   The charge comes from the output common mode, which falls 180 to 300 mV below vcmo between
   the clk edge and rst, so stage B's bottom plates move while its top plates connect to vcmi.
   The reservoir is now 59 pF (eight 70 um cap_cmim cells), which held the move to 0.7 mV at tt.
   The common-mode fall comes from the bootstraps' turn-off (the next entry), not from the CMFB,
   and is still open.

Bootstrap turn-off discharges the OTA output
   When gate_boost or boost_switch turns off, its bottom-plate pull-down turns on while the gate
   is still above its source, and the lift device then ties the source node to a plate that
   falls to vss. Where that node is an OTA output, its common mode falls 100 to 290 mV and its
   difference shrinks by 13 to 46 %, about 0.45 ns after the comparators that read it are
   clocked (pair_front copies at ff_hot). The gate must fall below its source before the bottom
   plate is released. Open.

DAC zero lifted after amplify starts
   The DAC-zero bootstrap is started by daz and dbz, which follow the amplify phase. At ss_cold
   the Cs bottom plates reach vcmo only 1.4 ns into amplify, which costs about 1 ns of the
   41.2 ns net amplify time for a zero decision. The zero can be taken from the reference
   switches instead. Open.

Floating top plates below vss at hot corners
   With the output common mode pulled down, top plates that hold a sample reach -0.08 V
   (stage 1) to -0.18 V (the next pair) at ff_hot, and the off switches to vcmi leak enough to
   move the stage output by 0.3 to 2.1 mV, depending on the signal. Nothing leaks at ss_cold,
   where the residue row is measured. Open.

Flash outputs without buffers broke the pair fixture
   A version that took f2, f1 and f0 straight from the comparator latches, without their buf_1
   cells, saved 12 MOS. The pair fixture (benches/pair_front.spice) stands in for the next
   stage's DAC controls with buf_1 cells, and the cells netlist that signoff writes holds only
   the standard cells that a block uses. With no buf_1 left in any block, the gamma deck stopped
   while parsing with 'unknown subckt'. The flash keeps its output buffers.
