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

   With the split-Cs DAC and the leaner logic, the same segment stopped at 1.10269 us in the next
   clean-clone run, again 0.69 ns after a rising clk edge, and a rerun of that run's deck by hand
   stopped at the same instant. The stop repeats exactly, and the device that returns NaN has
   not been traced yet.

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
   the bottom-plate hold rises only to onb less one threshold at turn-off. The hold now rises to
   onb through its resistor, and boost_switch's protection device is four times its discharge
   device. The stress deck then read 1.45 V at tt and 1.59 V at ff_hot on the pair cores. The
   largest are the summing and top-plate switches whose floating top plates go below vss, during
   the supply ramp at ff_hot and with the overranged input at tt. The bootstraps read at most
   1.41 V, on gate_boost's protection device at turn-off at tt and its kick device at turn-on at
   ff_hot, and at ff_hot the zero decode (pair_nor) reads 1.41 V from its output above vddd.
   This is still open.

vcmi reservoir sized from the first-cut dip
   The first cut's 2 pF on vcmi moved 10 to 12 mV at each rst in the pair fixture at ss_cold,
   and a 30 pF reservoir still moved 1.3 to 1.4 mV at tt at the rst after the falling clk edge.
   The charge comes from the output common mode, which falls 180 to 300 mV below vcmo between
   the clk edge and rst, so stage B's bottom plates move while its top plates connect to vcmi.
   The reservoir is now 59 pF (eight 70 um cap_cmim cells), which held the move to 0.7 mV at tt.
   The common-mode fall comes from the bootstraps' turn-off (the next entry), not from the CMFB.
   vcmi is now driven by a source follower in bias_gen with an output resistance near 1 kohm,
   and the reservoir stays. The pair fixture then read at most 0.50 mV at tt, 0.45 mV at
   ss_cold and 0.71 mV at ff_hot at rst (0.71, 0.55 and 1.27 mV before).

Bootstrap turn-off discharges the OTA output
   When gate_boost or boost_switch turns off, its bottom-plate pull-down turns on while the gate
   is still above its source, and the lift device then ties the source node to a plate that
   falls to vss. Where that node is an OTA output, its common mode falls 100 to 290 mV and its
   difference shrinks by 13 to 46 %, about 0.45 ns after the comparators that read it are
   clocked (pair_front copies at ff_hot). The gate must fall below its source before the bottom
   plate is released. The hold of the bottom-plate pull-down now rises only once the middle node
   of the discharge path (a copy of the gate clipped at vdda less a threshold) has fallen, and
   the pull-down turns on 0.03 to 0.14 ns after the gate has crossed below its source. In the
   pair fixture (pair_front, 8 cycles, 31 mV DC input, trim code 32) the common mode of pair
   1's output now falls 114 mV at tt and 134 mV at ff_hot between the comparator clock and rst
   at the falling p1 edge (257 and 340 mV before, with 30 mV), and its difference changes by 8.4
   and 19.9 % (32.9 and 51.6 %). At the falling p2 edge it falls 132 and 152 mV (131 and 157 mV
   before) and the difference changes by 9.7 and 24.9 % (10.4 and 27.7 %). About 50 to 65 mV
   of each fall comes at the p1e or p2e edge, before any bootstrap turns off. The rest comes
   while the gate falls, because the top plate still follows the gate for the first 0.1 ns and
   the floating bottom plate with it. This is still open at ff_hot and at the p2 edge.

DAC zero lifted after amplify starts
   The DAC-zero bootstrap is started by daz and dbz, which follow the amplify phase. At ss_cold
   the Cs bottom plates reach vcmo only 1.4 ns into amplify, which costs about 1 ns of the
   41.2 ns net amplify time for a zero decision. The zero can be taken from the reference
   switches instead. It now is: Cs is two halves, and a zero takes one half of each side to refp
   and the other to refn through the same switches as a plus or minus decision. The decision
   signals are gated by the amplify phase inside the sub-ADC, so the bootstrap could not have
   been started during rst without a new port. At ss_cold the halves settle within 1 mV of refp
   and refn 2.9 to 4.8 ns into amplify, like the halves of a plus or minus decision, so a zero
   is no longer later than the other decisions. It is not at its level by the start of
   amplify, and the refn half is the slower one, because its NMOS switch has 0.68 V of gate drive
   and two gates of decode ahead of it.

Floating top plates below vss at hot corners
   With the output common mode pulled down, top plates that hold a sample reach -0.08 V
   (stage 1) to -0.18 V (the next pair) at ff_hot, and the off switches to vcmi leak enough to
   move the stage output by 0.3 to 2.1 mV, depending on the signal. Nothing leaks at ss_cold,
   where the residue row is measured. With the new turn-off, pair 1's top plates stay above
   -0.07 V at tt and ff_hot, but the next pair's stage-A top plates still reach -0.16 V at tt and
   -0.18 V at ff_hot (-0.18 and -0.19 V before). Their leakage has not been measured again, and
   this stays open for the stage after the first.

Booster offsets from unlike current sources
   The first gain-boosting amplifiers used only one side of their input pair, with the sink,
   the tail and the load each copied from a different mirror. Any ratio error between them had
   to be taken up by the input pair, and the fold nodes sat 9 to 57 mV away from their
   reference across tt, ss_cold, ss_hot and ff_hot_low, more than the 30 mV window that the
   0.4 V swing edge leaves at 85 C. Each booster now folds both input drains and has a mirror
   load, so the two input currents balance whatever the absolute currents are.

PMOS booster common gate at the wrong density
   The common-gate device of the PMOS-cascode booster was drawn at four times the density of
   its bias diode, which lifted the booster's fold node above pref and put its current source
   in triode. The booster could not pull the top node up, so it sat 140 mV under pref at tt and
   the PMOS cascode lost saturation. The common gate is now a quarter of the diode's density, so
   its fold node sits under pref.

Fold and top references from triode devices
   A diode over a triode device set the fold reference to 0.18 V at ss_cold and 0.28 V at
   ss_hot, while the fold window at the 0.4 V edge is about 0.19 to 0.21 V at 85 C. Both
   references are now a bias_gen current through rppd, which gives 0.19 to 0.22 V for the fold
   and 0.13 to 0.14 V under vdda for the top nodes at the eight corners and crossings.

Sinks starved against the tail
   The branch current is the difference between the folding sink and half the tail, so a few
   percent of ratio error in either becomes tens of percent in the branch. With the sink diode
   fed straight from a PMOS copy of the tail's unit, a 2 um PMOS diode meant to drop that copy to
   the tail's drain voltage left no branch current at all at ss_cold and 6.5 uA at ss_hot. The
   drop diode is now 32 um wide. The branch still runs from 9 uA at ss_cold to 39 uA at ff_hot
   (23 uA at tt), which is open.

Slow common-mode settling behind large source gates
   The long PMOS sources of the gain-boosted OTA (96 um each) first hung entirely on cmc, which
   put about 1 pF of gate on the CMFB node against 100 fF of sense and 24 fF of refresh
   capacitance. The residue bench's trim search at 99 ns then read a pair that had not settled,
   and the first levels missed by up to 189 mV at ss_cold. Half of each source now hangs on cmref
   from the replica and half on cmc. This was not enough. Only capacitors and gates reach cmfb,
   so the operating point leaves it where the bench's shunt puts it (0.4 V at ss_cold against
   0.64 V for balance), the outputs start at vdda and the sources sit in triode. The refresh
   charge then moved cmfb by only about 45 mV a phase, and at
   ss_cold (mismatch sample 1) the output common mode took about 900 ns to reach vcmo. The
   one-cycle trim search picked code 0 and the residue read 2.96 %. Larger refresh capacitors
   alone (60 fF against 30 fF of sense) still took 700 ns, because the start is spent in triode.
   Each output now drives an NMOS follower into cmfb, which holds cmfb at most one threshold
   below the higher output. The operating point then starts the loop in its linear range, and
   the follower is off while the outputs swing (cmfb sits at 0.64 to 0.97 V, the outputs at
   most at 0.8 V). With the larger refresh capacitors and 0.13 um followers the output common
   mode was within 10 mV of vcmo 150 ns after the operating point at ss_cold (sample 1) and
   200 ns after it at ff_hot. The 0.5 um followers (see below) start cmfb higher, 0.77 V at
   ss_cold against 0.64 V for balance, so the outputs first fall to 237 mV under vcmo. The
   common mode is then within 10 mV of vcmo after 150 ns at ff_hot, 250 ns at tt and 400 ns at
   ss_cold (sample 1), and within 20 mV after 200 ns at every one of them. This is still short
   of the residue bench's one-cycle trim search. At ss_cold the search reads the summing nodes
   10 to 16 mV apart at 99 ns, ends at code 0 and the residue reads 1.67 % (sample 1), so the
   residue is open.

Operating point lost behind a short start follower
   The first start followers into cmfb were 0.13 um long. At ss_cold (mismatch sample 1) with
   trim code 40, gmin stepping and source stepping both failed in the residue bench's trim
   search, the transient started without an operating point and ngspice stopped with 'timestep
   too small'. The same deck solved without the followers, and with 0.5 um followers it solved
   by dynamic gmin stepping alone. The followers are now 0.5 um long.

Trim range shrank with the input gm
   The input pair's gm roughly doubled while the trim kept the first cut's reference current,
   so the full trim range fell to about 2.5 mV at ss_cold. The residue bench's search ended at
   code 0 and the residue read 2.83 % and 1.08 % in mismatch samples 1 and 2. The trim reference
   is now five times the first cut's, which gives steps of 0.19 mV at ss_cold, 0.25 mV at tt and
   0.31 mV at ff_hot, and the replica carries a copy of half the trim current, because the
   trim is now a visible part of the branch current.

Trim steering with floating complements
   The gain-boosted OTA lost the body of its local trim inverters, so the gates of the six
   steering devices on the foldp side (trimb0 to trimb5) were held only by the simulator's
   shunt, near vss. Those devices were then on at every code, and each set bit split its current
   between both folds in place of steering it to foldp. The foldp side of each bit now has its gate
   on vbs. A cleared bit pulls its foldn device gate to vss and takes the current, and a set bit
   turns that device off and leaves the current to the vbs side. The six inverters (12 MOS) are
   gone.

Single PMOS bottom-plate switches on the vdda well
   The bottom plates of the CMFB refresh capacitors switch between cmref and cmfb, both above
   about 0.6 V. Single PMOS switches with their wells on vdda saw about 0.45 V of source to well
   bias at ss_cold and were nearly off. In the gamma deck at ss_cold (mismatch sample 1) the
   output common mode then fell to 273 mV under its final level 100 ns after the operating
   point. Each of these PMOS now sits in its own well, tied to its cmref or cmfb side. The same
   deck then came within 2 mV of its final level at 200 ns. The top-plate switches follow the
   outputs from 0.4 to 0.8 V and keep both devices.

Common mode still short of two cycles at ss_cold
   From the operating point the output common mode dips 40 to 120 mV at every phase edge and
   recovers over most of the phase, so at ss_cold its level at the end of a phase still moves by
   a few millivolts from cycle to cycle. In the gamma deck cut to four cycles (trim code 32) the
   common mode at the end of each phase came within 5 mV of its final level (the same phase in
   the last cycle before the input steps) by 199 ns at tt, tt mismatch sample 1 and ff_hot
   mismatch sample 1. It took 249 ns at ff_hot (5.8 mV off at 199 ns) and 299 ns at ss_cold and
   ss_cold mismatch sample 1, where the errors at 249 ns were 8.8 mV and 5.3 mV. A 20 fF sense capacitor in place of 30 fF stopped
   the same deck at ss_cold (sample 1) with 'timestep too small' 163 ns into the run and was put
   back. The edge dips come from the bootstrap turn-off described above. This is open.

Stability bench reading a broken loop at DC
   The first summing-node servo of the stability bench took the output difference from the
   return side of the loop breaks with the wrong sign. The DC feedback turned positive, the
   outputs went to the rails at the swing edges (1.19 V apart) and the fits failed. The servo
   now reads the forward side (fbp, fbn) with the sign that adds to the feedback of the 1 Gohm
   paths, so the injection breaks it together with them.

Operating points of the stability bench by gmin stepping only
   The direct Newton solve of the stability bench did not converge within 1000 iterations at
   tt, and dynamic gmin stepping then took about 730 iterations (about 5 s) for every operating
   point, and every ac run solves its own. For 12 of the 48 points of one run both dynamic and
   true gmin stepping failed and source stepping finished the point. The bench now skips the direct solve
   (noopiter), holds the summing nodes and the output difference by servos inside each
   operating point in place of a three-step search, and sweeps 20 points a decade. It still
   took 6 to 8 minutes at tt and ss_cold with five other simulations on the machine, and at
   ff_hot it had not finished after 22 minutes and was stopped, so the 3-minute target is open.

Residue at ss_cold with the merged OTA
   With the gain-boosted OTA on the gate-boosted switches, the residue bench at ss_cold
   (mismatch sample 1) ended its trim search at code 31 and read 0.666 %, almost all of it a
   common error of -3.0 to -5.3 mV on every level, so the search stopped about 2 mV
   input-referred short of the offset. The settling fit of the same run found no exponential
   approach inside its window and gave no time constant. Both are open with the common-mode
   start above.

Bottom plate dragged down by the top plate
   With the bottom-plate pull-down held off until the gate was down, the bottom plate still fell
   with the gate. While the gate falls, the transfer device stays on and its gate node is held
   to the bottom plate, so the top plate follows the gate and takes the bottom plate below its
   source, and the lift device refills it from the source. In a fixture with the source on
   500 fF at ff_hot, boost_switch still took 85 mV from its source against 121 mV before. The
   lift device of boost_switch is now 0.5 um (it was 2 um) and its transfer device 1 um (it was
   2 um), so the gate falls below the input in about 0.1 ns and the lift device conducts only
   briefly. The same fixture then read 15 to 26 mV at tt, ss_cold and ff_hot for either
   bootstrap (boost_switch 54 to 120 mV before), near what the switch channels alone give.

Transfer device released at turn-off
   Removing the device that ties the transfer device's gate to the bottom plate, so that the
   keeper could turn the transfer device off at turn-off, made the drag worse. The falling gate
   coupled the floating control node to -0.35 V, which held the transfer device on harder. A
   stronger keeper against a weaker tie did not help either, for the same coupling. The tie
   stays.

Kit logic cell inside pair_core
   The zero decode first used the kit's NOR cell. The stress bench walks every device of
   pair_core from the project's own netlists and stopped at the cell, which is defined only in
   the kit. The decode now uses a local pair_nor beside pair_inverter.

vcmi follower above 0.25 V
   With ten follower units on a one-unit replica, vcmi sat at 0.264 V at tt. The follower's drain
   sits near vdda while the replica's is at its own gate, and the lower threshold of the
   follower left it 12 mV high. Seven units give 0.243 V at tt and ff_hot and 0.245 V at ss_cold.

vcmi start-up follows the bias currents
   With the follower, vcmi no longer waits on a 3 us time constant, but it copies a reference
   made from the bias currents, and 1 mV of 0.243 V is 0.4 % of those currents. The start-up
   bench at tt read vcmi within 1 mV 1.26 us after the supply reached 90 % with the 100 ns ramp
   and 0.81 us with the 10 us ramp. The currents were within 10 % after 0.68 us with the first
   and as the supply reached 90 % with the second. A vcmi inside the currents' start-up time
   needs a reference that settles faster than the currents, such as a divider from vdda, which
   would carry the supply into vcmi. Open.

Wider protection device lowered the boost
   A 4 um protection device over a 1 um discharge device in gate_boost brought its drain-source
   voltage down at turn-off, but its junction on the gate node lowered the boost by about 25 mV,
   and a 2 um half of stage B's sampling switch read 1.76 kohm at 0.8 V at ss_cold. gate_boost
   keeps the 2 um protection device over a 0.5 um discharge device, which read 1.46 kohm there.
   boost_switch, with ten times its gate load on the capacitor, keeps 4 um over 1 um.

Flash outputs without buffers broke the pair fixture
   A version that took f2, f1 and f0 straight from the comparator latches, without their buf_1
   cells, saved 12 MOS. The pair fixture (benches/pair_front.spice) stands in for the next
   stage's DAC controls with buf_1 cells, and the cells netlist that signoff writes holds only
   the standard cells that a block uses. With no buf_1 left in any block, the gamma deck stopped
   while parsing with 'unknown subckt'. The flash keeps its output buffers.

No operating point of the pair fixture at ss_cold with KLU
   With the gain-boosted OTA, the split-Cs DAC and the vcmi follower together, the gamma decks
   at ss_cold stopped before their first time point: gmin stepping and source stepping both
   failed to find the operating point of the pair fixture with KLU. The whole converter at the
   same corner, and each change alone in the fixture, had solved. The same deck with ngspice's
   default sparse solver and otherwise the same options solves at once, so the pair decks now
   leave KLU out, as the stability deck already did.

Gain-boosted OTA carried stage B's residue into stage A
   With the gain-boosted OTA merged onto the gate-boosted switches, the split-Cs DAC and the leaner
   logic, the gamma bench read 2.0e-2 (stage 1) and 1.1e-3 (stage 2) at tt, 1.4e-2 and 3.3e-4 at
   ss_cold and 2.7e-2 and 6.8e-4 at ff_hot, where the first-cut OTA with the same switches read
   4.6e-4 and 7.0e-4 at ff_hot. Almost all of stage 1's figure is one term, a coefficient of
   -0.007 to -0.0135 on stage B's previous residue, which is what a pair without rst shows. The
   stability bench had read 73 to 86 dB of DC gain and 54 to 72 degrees in the booster loops,
   whose crossovers (38 to 50 MHz) lie below the main loop's (53 MHz). The likely cause is a slow
   doublet of the boosting loops, whose state rst does not clear, but it has not been traced. The
   first-cut OTA is back in the design; the gain-boosted OTA waits for boosters faster than the
   main loop or for their outputs to be cleared in rst. A stability run of it at ff_hot, stopped after
   25 minutes in stage B's states, read 72.7 to 73.0 dB in stage A but 58.4 dB in stage B at
   mid-swing, under the 64 dB it was built for, and booster margins of 53 to 72 degrees.

Stability bench blind at ff_hot and at ss_cold
   With the split-Cs DAC, the clean-clone run's stability bench stopped at ff_hot before stage B's
   figures: the CMFB servo, frozen at the level it printed, left the output common mode 6.95 mV
   off vcmo, because the output moves about 80 dB more than the CMFB node and the printed level
   carries six digits. The same run read stage A crossing over at 303 kHz at ss_cold, because the
   operating point leaves the bootstrap capacitors uncharged and the flip-around switches with
   about 0.4 V of gate drive. The bench now keeps the servo at a gain of 30 in the ac runs (its
   own loop crosses over near 50 kHz) and holds the stage-B sampling bootstrap's gates at their
   source plus 0.8 vdd while stage A amplifies. Stage A then crosses over at 34 MHz at ss_cold,
   and every corner reads 76 to 86 degrees.

Trim range short in mismatch sample 4 at ss_cold
   With the split-Cs DAC and the new bootstraps, the residue bench's trim search of mismatch sample
   4 at ss_cold read a summing-node difference of -3.0 mV at code 24 and -2.0 mV at code 40, so
   it ended at code 63, the end of the 6-bit range, and every residue of that sample sat 3.7 to
   8.6 mV low (1.079 % of span against 0.4 %). The same sample read 0.209 % with the previous
   switches, but a sample's draws follow the netlist's devices, which changed with them. The range or the step of the trim, and the offset that
   the new switches add, are still to be looked at.
