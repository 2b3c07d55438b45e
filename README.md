# FirstPairShare

FirstPairShare is an 8-bit, 10 MS/s pipelined ADC on IHP SG13G2, built from 1.2 V sg13_lv
devices for the baseband of a low-power radio receiver. Six 1.5-bit stages and a 2-bit flash
convert a 0.8 V peak-to-peak differential input. Consecutive stages are grouped in three
identical pairs, and each pair shares one folded-cascode OTA. The OTA input carries a parasitic
Cp that would otherwise carry each residue into the next amplify phase, a memory error of about
gamma = 2 (Cp/Cf)/A. A short reset phase (rst) between the two stages of a pair shorts the OTA
inputs together and to vcmi and shorts the OTA outputs together, so every amplify phase starts
from a cleared summing node and cleared load capacitors. rst is in every circuit of this design
and is held on by rst_en.

```
            +------- pair 1 -------+   +- pair 2 -+   +- pair 3 -+
vinp,vinn ->| stage 1 -> stage 2   |-->| st3 -> 4 |-->| st5 -> 6 |--> flash (2 b, dummy stage load)
            |  OTA 1, rst, trim    |   |  OTA 2   |   |  OTA 3   |      |
            +----------------------+   +----------+   +----------+      |
                d1        d2              d3   d4        d5   d6        f
                +---------+---------------+----+---------+----+---------+
                                     v
                   correction (SystemVerilog): deskew, shift and add --> code[7:0]

clk -> phase_gen -> p1 p1e p2 p2e amp1 amp2 rst (and complements), ca cb
refp, refn -> ref_ladder -> thresholds, vcmo          bias_gen -> ibias1..3, vcmi
```

## Results

Every figure below comes from the schematic (with estimated wire loads), not from the model or
an extracted layout. gamma, residue, residue_drift, psrr and stress run on pair 1 inside its real
surroundings (benches/pair_front.spice: phases, bias, ladder and the next stage's sampling
network). Each figure comes from `signoff run signoff/adc.toml` in a clean clone (bash .ci/run)
at commit de2ecd8, with the gate-boosted mid-rail switches, the split-Cs DAC zero, the vcmi
follower and the first cut's OTA; the clean-clone run at b56e17f printed the same figures for
every row but the two phase-margin rows. Rows marked unmet stand in signoff/pending with their
reasons.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| whole converter, worst code error, 128 samples (1 LSB at tt with 2 samples, 2 LSB at every corner) | 1 LSB; samples 1 and 2: 1, 1 LSB | 1 LSB | not measured: ngspice stopped a segment 11 cycles in | met at tt and ss_cold, pending at ff_hot |
| power (at most 3 mW at tt) | 0.68 mW (0.69, 0.69 mW in the samples) | 0.55 mW | | met |
| gamma, stage 1 / stage 2 (at most 5e-4) | 7.5e-5 / 1.6e-4 | 6.1e-4 / 5.5e-4 | 4.6e-4 / 7.0e-4 | unmet at ss_cold and ff_hot |
| gamma without rst (rst_en low), stage 1 / stage 2 | not measured: ngspice stopped a segment | 2.5e-2 / 1.5e-3 | 5.7e-2 / 3.8e-4 | comparison, from the fault run |
| residue error, 4 samples at ss_cold (at most 0.4 %) | | 0.305, 0.383, 0.578, 1.079 % | | unmet in samples 3 and 4 |
| stage 1 settling, time constants in the net amplify time, 4 samples (at least 12) | | 8.31, 8.42, 8.24, 8.24 | | unmet |
| residue error with the trim searched at 85 C, 4 samples (at most 0.4 %) | | 0.305, 0.567, 0.755, 1.263 % | | unmet |
| largest terminal voltage of any MOS in the pair fixture, 100 ns ramp and 1.2 times overrange (at most 1.32 V) | 1.454 V | 1.442 V | 1.588 V | unmet |
| largest terminal voltage in the converter's pair cores, flash and bias_gen (at most 1.32 V) | 1.456 V; samples 1.477, 1.472 V | 1.457 V | not measured | unmet |
| psrr, supply tone input referred, 2 samples (at most -50 dBFS) | -108.5, -89.1 | -88.5, -92.5 | -81.7, -82.3 | met |
| start-up, 100 ns / 10 us ramp (at most 2 us) | 0.68 / 0 us | 0.44 / 0 us | 0.84 / 0 us | met |
| vcmi within 1 mV, 100 ns / 10 us ramp (note of the startup bench) | 1.26 / 0.81 us | 1.11 / 0.80 us | 1.55 / 0.83 us | inside the 2 us |
| phase margin, stage A / stage B amplifying (at least 60 deg) | 83.4, 76.0 deg | 86.2, 76.2 deg | 81.5, 76.4 deg | met |
| CM phase margin, stage A / stage B amplifying (at least 45 deg) | 86.9, 81.3 deg | 92.5, 91.7 deg | 87.6, 89.6 deg | met |
| phase budget: lead, shortest rst, rst to amplify, net amplify (0.2, 1.5 to 6, 0.2, 41 ns) | 0.63 ns, 3.35 ns, 0.55 ns, 43.8 ns | 0.96 ns, 4.64 ns, 0.78 ns, 41.18 ns | 0.48 ns, 2.71 ns, 0.44 ns, 45.1 ns | met (worst of each pair of edges) |

gamma without rst comes from the rst_en_tied_low fault's reruns in the same CI run.

The stability bench keeps the CMFB servo at a low gain in the ac runs and holds the stage-B
sampling bootstrap's gates at their source plus 0.8 vdd while stage A amplifies, a lift taken
from the bootstraps' design and not read from a transient (stability_lift in signoff/pending).

### Crossings

`make crossings` runs phase_gen, stability, startup and residue (nominal devices, trim searched)
at the crossings of the specification's ranges, outside CI. The figures below come from that
run on the committed design (residue, startup) and from `signoff sim long/crossings.toml BENCH
--corner CORNER` for phase_gen and for stability after the bench change above, all on the
schematic. The residue misses at ss_hot and ff_hot_low are open.

| Crossing | Phase budget: lead, shortest rst, rst to amplify, net amplify | Phase margin, CM margin | Start-up, 100 ns ramp | Residue error |
|---|---|---|---|---|
| ss_hot (ss, 1.08 V, 85 C, wcs) | 0.88, 4.33, 0.73, 41.74 ns | 78.1 to 86.3, 88.2 to 92.0 deg | 1.34 us | 0.685 %, unmet |
| ff_cold (ff, 1.32 V, -40 C, bcs) | 0.47, 2.63, 0.42, 45.17 ns | 72.2 to 81.0, 82.4 to 87.2 deg | 0.27 us | 0.174 % |
| ff_hot_low (ff, 1.08 V, 85 C, bcs) | 0.54, 2.78, 0.47, 44.70 ns | 75.2 to 82.7, 86.6 to 90.3 deg | 0.92 us | 0.483 %, unmet |
| ss_passives_bcs (ss, 1.2 V, 27 C, bcs) | 0.61, 2.94, 0.51, 44.37 ns | 76.0 to 84.5, 82.0 to 86.5 deg | 0.55 us | 0.232 % |
| ff_passives_wcs (ff, 1.2 V, 27 C, wcs) | 0.67, 3.88, 0.61, 43.02 ns | 74.6 to 82.7, 81.9 to 87.2 deg | 1.01 us | 0.204 % |

## Simulation cost

Cost is set by time points, and time points by the switching instants after each clock edge. Of
the time, 90 % is device evaluation in the kit's compiled PSP model, so it goes with the number
of MOS devices times the Newton iterations. The whole converter (1279 MOS) takes 2770 Newton
iterations and 38.4 s a clock cycle at tt, 3010 and 41.7 s at ss_cold and 2674 and 37.6 s at
ff_hot, in 4-cycle runs of its segment deck on the committed design, three at once on the 8
cores with nothing else running, against the 15 s of the cost target. The converter bench runs
with reltol 1e-3, trtol 4, a 2 ns maximum step and a breakpoint every 0.25 ns from 0.3 ns to the
end of phase_gen's switching after each clock edge (9.75 ns at tt, 8.25 ns at ff_hot, 12.5 ns at
ss_cold and elsewhere). Before the comparators' SR latches became two NAND gates driven by the
StrongARM's own set and reset nodes, the sub-ADC's DAC-control logic was cut from 82 to 62 MOS
and the grid was shortened at tt and ff_hot, the converter took 3007 iterations and 40 s a cycle
at tt (1361 MOS). The pair fixture took about 2580 iterations a cycle at tt with the pair
decks' settings (trtol 7, then with KLU) before the latest changes, about 25 s a cycle; it now
runs on the default sparse solver and has not been timed again. These per-cycle figures come
from the machine of an earlier session; in the clean-clone run at de2ecd8, on a faster machine,
a 70-cycle converter segment took 25.7 CPU-minutes at tt (about 22 s a cycle) and 29.0 at
ss_cold (about 25 s), with 8 to 13 processes on the 8 cores. Earlier attempts that
stopped with 'timestep too small' and were put back, and trtol 7 in the converter, are in
doc/failures.rst. The cost stays on the pending list.

A run's times below come from the clean-clone CI run at commit de2ecd8 on this session's machine
(8 cores): its CPU time is the sum over its ngspice processes, read from /proc every 10 s (so
within 10 s a process), and its wall time is from the start of its first ngspice process to the
end of its last. signoff runs eight runs at a time and the converter and gamma runs add a
process for each segment, so 8 to 13 processes share the 8 cores and a run's time there is
above its time on an idle core. The idle-core column comes from signoff sim on the machine of an
earlier session, which was slower.

| Bench | Runs in CI | CPU time of one run | Wall time of one run in CI | Time of one run on an idle core |
|---|---|---|---|---|
| converter, two segments of 70 cycles in parallel, trim search in the seeded runs | tt, 2 tt samples, ss_cold, ff_hot | 51.3 min (tt), 54.2 and 55.7 (samples, trim search 2.5 and 2.8 of it), 58.0 (ss_cold), 23.2 (ff_hot, segment 0 stopped) | 40.5 to 45.4 min (the seeded runs after a 5.5-minute trim search); ff_hot 31 min, segment 0 stopped at 8 min | about 45 min for 70 cycles, from the 4-cycle runs (38 to 42 s a cycle) |
| gamma, three segments of 12 cycles in parallel | tt, ss_cold, ff_hot, and again for the rst_en_tied_low fault | 8.1 to 8.8 min (fault reruns 2.4 to 6.3) | 5.9 to 6.2 min (fault reruns 1.9 to 2.4) | not timed |
| residue | 4 samples at ss_cold | 4.6 to 5.0 min | 7.0 to 7.7 min | 9.5 min for samples 1 and 2 of the previous design, by signoff sim with five runs on the 8 cores |
| residue_drift | 4 samples at ss_cold | 4.4 to 4.8 min | 5.7 to 7.6 min | 8.8 min for samples 1 and 2 of the previous design, likewise |
| psrr, 20 residues | 2 samples at each corner | 5.8 to 8.1 min | 8.6 to 12.2 min | about 11 min, estimated from 25 cycles at 2580 iterations |
| stress, 100 ns ramp and 16 overranged cycles | tt, ss_cold, ff_hot | 3.5 to 3.7 min | 3.9 to 4.3 min | 7.6 min at tt for the previous design, by signoff sim with five runs on the 8 cores |
| stability | tt, ss_cold, ff_hot | 0.5 to 0.7 min | 0.7 to 0.8 min | 1.1 min at tt, by signoff sim |
| startup | tt, ss_cold, ff_hot, and again for the startup_branch_removed fault | 0.4 to 0.7 min | 0.7 to 1.0 min | 0.9 min at tt, by signoff sim |
| phase_gen | tt, ss_cold, ff_hot | under 0.3 min | under 0.3 min | 0.35 min at tt, by signoff sim |

The whole clean-clone run of bash .ci/run at commit de2ecd8 took 48.7 minutes of wall time and
379 CPU-minutes on this session's machine (8 cores), with nothing else running but a 10-second
poll of /proc: the spec rows took 46.2 minutes and the fault reruns 2.4. make check exited 0 and
signoff run ended with SIGNOFF OPEN (every miss on the pending list). The same circuits took 94
minutes in the clean-clone run at b56e17f on the slower machine of an earlier session. The
specification aims CI at 30 minutes; the converter runs set the spec phase. Of the two planted
faults, startup_branch_removed is caught. rst_en_tied_low stands pending, because gamma already
fails at ss_cold and ff_hot without it, so signoff cannot count it as caught.

## Operation

clk high is the p1 half. Stage A of each pair samples in p1 (p1e opens the top plates first) and
amplifies in amp2; stage B samples the OTA output in p2 and amplifies in amp1. The comparators
that read a stage input are clocked one gate after the falling edge of p1e (ca) or p2e (cb).
About 1.5 ns after that edge rst rises for about 3.5 ns at tt, and the sampling phases of the
stage that uses the OTA next rise with it, so the output short also clears that stage's
capacitors. The amplify phase starts about 0.56 ns after rst ends at tt.

Every switch that carries 0.4 to 0.8 V is an NMOS device whose gate is lifted about 0.8 vdda
above its source node by its own bootstrap (spice/gate_boost.spice). No gate rail above vdda is
shared. The stage-1 input switch has its own boosted circuit (spice/boost_switch.spice), which
drives the two halves of Cs and Cf from one capacitor. In both, the bottom plate of the bootstrap
capacitor is pulled down only after the switch gate has fallen below its source, because the lift
device ties the source node to that plate while the gate is high.

| Switch | Devices | Bootstrap source node | Phase |
|---|---|---|---|
| output short | two 6 um devices in series | their middle node | rst |
| stage-B sampling of the two Cs halves, stage-A flip-around | two 2 um devices and one 4 um device per side | outp, outn | p2 |

Each stage's Cs is split in two halves. A +1 or -1 decision takes both halves of a side to refp
or refn, and a zero decision takes one half of each side to refp and the other to refn, so the
zero needs no switch to a mid-rail level. The decisions reach pair_core already gated by the
amplify phase. Stage B's feedback capacitors are wired to fbp and fbn, because their bottom
plates sit on the outputs both while the stage samples (p2) and while it amplifies (amp1), and
the sample is taken when p2e opens the top plates. Stage A's flip-around switches close with p2
at the start of rst, while its top plates float, so they share the sampling bootstrap on each
output.

vcmi comes from an NMOS source follower in bias_gen (seven units over a one-unit diode replica
on a 50 kohm reference, about 49 uA into a 5 kohm load), and a 59 pF cap_cmim reservoir there
holds the charge that each rst draws into the summing nodes and the top plates.

The phases are decoded from the taps of an RC delay line (four rppd and cap_cmim sections, each
followed by two inverters) and driven by inverter chains. The intervals below come from the
phase_gen bench (benches/phase_gen.sp, the phases loaded by the wires and switch gates of the
adc) on the schematic. CI holds the lead, rst, rst-to-amplify and net amplify rows at every
corner.

| Interval | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| p1e, p2e ahead of p1, p2 | 0.63, 0.70 ns | 0.96, 1.06 ns | 0.48, 0.52 ns | at least 0.2 ns |
| comparator clock to rst (ca, cb) | 1.93, 2.01 ns | 2.84, 2.94 ns | 1.52, 1.54 ns | at least the comparator's commit time for 10 mV |
| rst after the rising, falling clk edge | 3.58, 3.35 ns | 4.92, 4.60 ns | 2.81, 2.71 ns | 1.5 to 6 ns |
| rst to amp1, amp2 | 0.57, 0.56 ns | 0.80, 0.79 ns | 0.44, 0.44 ns | at least 0.2 ns |
| net amplify time, amp1 and amp2 to the next sampling edge | 43.7, 44.1 ns | 41.18, 41.64 ns | 45.1, 45.3 ns | at least 41 ns |

The correction logic captures every raw decision on the rising clk edge. Stages 2, 4 and 6
decide shortly after that edge and are captured one cycle later, so stages 1 to 6 and the flash
are delayed by 3, 2, 2, 1, 1, 0 and 0 cycles after capture. The converter bench checks that no
raw decision moves in the 0.3 ns before or the 0.2 ns after the 50 % crossing of each rising
edge at the clk pin (driven from 50 ohm with 0.5 ns edges) after its two warm-up cycles. In the
clean-clone runs at b56e17f and de2ecd8 its runs at tt and ss_cold passed that check; its run at
ff_hot stopped before its end, so that corner is not checked yet (codes_corners in
signoff/pending). The capture clock at the correction logic must therefore reach its flops less
than 0.2 ns, minus their hold time, after the clk pin's edge. The code of a sample is registered
5 rising edges after the edge that precedes its sampling instant.

Each OTA has a 6-bit offset trim from static pins (trim5 is the MSB). Code 32 steers 32 unit
currents to one folding node and 31 to the other, within half a step of the trim's own balance,
so at code 32 each OTA keeps its own input offset untrimmed. The calibration at power-up must
null each OTA's input offset. No pin carries a summing node. With vinp and vinn both at 0.6 V
the output code shows the three offsets together, referred to the input: OTA 1 serves stages 1
and 2, so by the stage gains of two (an analysis, not a run) its offset counts there about one
and a half times (once through stage 1, half through stage 2), OTA 2's about 3/8 and OTA 3's
about 3/32 of theirs. A calibration from the pins therefore trims OTA 1 first, on that code; how
it would tell the smaller offsets of OTAs 2 and 3 apart is not worked out. No procedure that
works from the pins has been built or run: the seeded mismatch runs of the converter and of the
residue benches set each OTA's code by nulling that OTA's summing-node difference with a zero
input, which a system cannot read. The comparator offsets are not trimmed and are absorbed by
the redundancy.

## Ports of adc

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, 0.8 V peak-to-peak differential full scale |
| clk | in | 10 MHz, 50 % clock |
| rst_en | in | high enables the summing-node reset (held high in every row) |
| refp, refn | in | 0.8 V and 0.4 V reference |
| t1_5 .. t1_0, t2_*, t3_* | in | offset trim codes of OTAs 1 to 3 |
| d1h d1l .. d6h d6l | out | raw decisions of stages 1 to 6 (above +Vref/4, above -Vref/4) |
| f2 f1 f0 | out | flash decisions (thermometer) |
| vdda, vddd, vss | supply | analog and digital supplies (1.08 to 1.32 V) and ground |

## Building and checking

The project needs the sign-off command `signoff`, which judges every figure against the locked
limits in signoff/adc.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every miss stands in signoff/pending. It also needs ngspice, Icarus
Verilog and the IHP SG13G2 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | runs the whole converter at typical and prints its figures |
| `make check` | installs what it uses, runs pytest, runs `signoff run` on each configuration under signoff/ and prints signoff/pending (CI runs this) |
| `make corners` | the converter at ss_cold and ff_hot |
| `make crossings` | outside CI: phase_gen, stability, startup and residue at the crossings of the specification's ranges (long/crossings.toml) |
| `make decks` | regenerates benches/gamma_1.sp to gamma_3.sp, residue.sp, residue_drift.sp, psrr.sp, stability.sp and stress.sp |

| Folder | Contents |
|---|---|
| spice/ | one block a file: pair_core (with ota, boost_switch, gate_boost), subadc (with strongarm), flash, ref_ladder, phase_gen, bias_gen, and the levels pair and adc |
| rtl/ | correction.sv |
| benches/ | ngspice decks, and the command benches of the converter and of gamma, which run their decks as parallel segments |
| python/pairshare/ | measurements: gamma, settling, spectrum, linearity, start-up, codes, trim search, loop gain |
| tests/ | known-answer tests; tests/faults holds the planted faults |
| doc/ | design review table and design failures |
