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
an extracted layout. gamma, residue, residue_drift and psrr run on pair 1 inside its real
surroundings (benches/pair_front.spice: phases, bias, ladder and the next stage's sampling
network). Unless noted, a figure comes from `signoff run signoff/adc.toml` in a clean clone
(bash .ci/run) at commit 88e3ede. Rows marked unmet stand in signoff/pending with their reasons.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| gamma, stage 1 / stage 2 (at most 5e-4) | 9.1e-5 / 1.7e-4 | 1.5e-3 / 2.2e-3 | 1.2e-4 / 1.4e-4 | unmet at ss_cold |
| gamma without rst (rst_en low), stage 1 / stage 2 | 3.5e-4 / 4.0e-2 | 5.4e-3 / 1.4e-2 | 1.8e-3 / 1.8e-2 | comparison, from the fault run |
| residue error, 4 samples at ss_cold (at most 0.4 %) | | 0.41, 0.58, 0.36 %, sample 4 stopped by ngspice | | unmet |
| residue error with the trim searched at 85 C, 4 samples (at most 0.4 %) | | 0.52, 0.75, 0.47, 0.79 % | | unmet |
| psrr, supply tone input referred, 2 samples (at most -50 dBFS) | -82.0, -83.4 | -72.7, -70.3 | -81.8, -79.9 | met |
| start-up, 100 ns / 10 us ramp (at most 2 us) | 0.68 / 0 us | 0.44 / 0 us | 0.84 / 0 us | met |
| phase margin, 2 amplify states (at least 60 deg) | 83.8, 83.2 deg | 88.7, 88.8 deg | 82.3, 81.5 deg | met |
| CM phase margin, 2 amplify states (at least 45 deg) | 88.2, 87.8 deg | 99.7, 100.7 deg | 88.4, 88.0 deg | met |
| whole converter, worst code error (1 LSB tt, 2 LSB corners) | not finished | not finished | not run | not run in CI |
| power (at most 3 mW at tt) | 0.61 mW, 3-sample check | | | not run in CI |

gamma without rst comes from `signoff sim` on a copy with the rst_en_tied_low fault applied.

The whole converter does not run in CI. Its bench (long/converter.toml) needs 35 to 45 CPU
seconds a clock cycle, and the five runs of its rows (tt, two tt mismatch samples, ss_cold and
ff_hot), 152 cycles each in four segments, come to 8 to 10 CPU hours. `signoff sim` runs at tt
(nominal and both samples) and at ss_cold were started together and stopped unfinished after 66
and 82 minutes: ngspice stopped segments 20 times, between 0.5 and 25 cycles into a segment, and
one ss_cold segment stopped on all four option lines (doc/failures.rst has the cause). The only
whole-converter figures so far come from a 3-sample check at tt without mismatch, which gave a
worst code error of 1 LSB and 0.61 mW. They are not a signed-off result.

A run's time below is its wall time inside the clean-clone CI run, where signoff runs eight at
a time on eight cores, so it is close to the run's CPU time. The converter's figure comes from
ngspice's own accounting of single segment runs at tt and ss_cold.

| Bench | Runs in CI | Time of one run |
|---|---|---|
| gamma | tt, ss_cold, ff_hot | 22 to 23 min |
| residue | 4 samples at ss_cold | 17 min |
| residue_drift | 4 samples at ss_cold | 13 to 15 min |
| psrr | 2 samples at each corner | 13 to 15 min |
| stability | tt, ss_cold, ff_hot | 2 min |
| startup | tt, ss_cold, ff_hot | 1.5 min |
| converter, 128 samples in four segments of 38 cycles | no | 35 to 45 s a clock cycle, about 100 min without reruns |

The whole clean-clone run of bash .ci/run took 55 minutes of wall time on this machine (8 cores)
at commit 88e3ede, and signoff run ended with SIGNOFF OPEN: every miss stands in signoff/pending.
Of the two planted faults, startup_branch_removed is caught in that run. rst_en_tied_low stands
pending, because gamma already fails at ss_cold without it, so signoff cannot count it as caught.

## Operation

clk high is the p1 half. Stage A of each pair samples in p1 (p1e opens the top plates first) and
amplifies in amp2; stage B samples the OTA output in p2 and amplifies in amp1. The comparators
that read a stage input are clocked one gate after the falling edge of p1e (ca) or p2e (cb).
About 1.5 ns after that edge rst rises for about 3.5 ns at tt, and the sampling phases of the
stage that uses the OTA next rise with it, so the output short also clears that stage's
capacitors. The amplify phase starts about 0.56 ns after rst ends at tt.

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
decide about 1 ns after that edge and are captured one cycle later, so stages 1 to 6 and the
flash are delayed by 3, 2, 2, 1, 1, 0 and 0 cycles after capture. The code of a sample is
registered 5 rising edges after the edge that precedes its sampling instant.

Each OTA has a 6-bit offset trim from static pins (trim5 is the MSB, code 32 is near zero). A
calibration of the system finds the codes at power-up. The comparator offsets are not trimmed
and are absorbed by the redundancy.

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
| `make decks` | regenerates benches/gamma.sp, residue.sp, residue_drift.sp, psrr.sp and stability.sp |

| Folder | Contents |
|---|---|
| spice/ | one block a file: pair_core (with ota, boost_switch), subadc (with strongarm), flash, ref_ladder, phase_gen, bias_gen, and the levels pair and adc |
| rtl/ | correction.sv |
| benches/ | ngspice decks and the command bench of the converter |
| python/pairshare/ | measurements: gamma, settling, spectrum, linearity, start-up, codes, trim search, loop gain |
| tests/ | known-answer tests; tests/faults holds the planted faults |
| doc/ | design review table and design failures |
