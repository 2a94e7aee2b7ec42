# adfbamp

adfbamp is a microwatt three-stage unity-gain buffer for SKY130. It holds the
mid-supply reference and electrode bias of a wearable biopotential chip, driving
80 to 330 pF in its light range and 330 pF to 1 nF in its heavy range from a
1.62 to 1.98 V supply between 0 and 85 C. A static input, heavy, selects the
range. It is the reversed nested Miller variant of Multi-stage CMOS amplifier
frequency compensation using a single MOSCAP (Section 2), in which one 0.85 pF
nfet_01v8 MOSCAP in series with a differential feedback block closes both
Miller loops. The output stage is class AB by current subtraction, so the sink
lets go as the output device pushes, and below a knee a boost whose gain rises
from zero takes the sink to several times its quiescent current while a falling
clamp holds the loop near its operating point. Both input pairs take inp
through one RC low-pass, which keeps the closed loop's peaking out of the
output's edges at every load. Every block is transistors from the PDK, and there is no trim. The
whole buffer is drawn in Magic as one macro with its core and bias generator as
subcells, and every row is judged on the extraction of the drawn blocks. With
the supply in its range the buffer neither oscillates nor latches with its
input held anywhere from 0 V to vdd. Below the range it can oscillate
(Integration). A real-number SystemVerilog model,
whose parameters come from the transistors' operating points at each corner,
serves the chip's simulations in the light range. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
                 +----------------------- feedback block (fb) -----------------------+
                 |  lvt pair: out against ni, lvt 1:4 mirror    two 1/1 fingers of M8 |
                 |  (heavy steers one of them off nr, a fixed current in its place)  |
                 +-----------------+--------------------------------------^----^-----+
                                   | vf                                   |    |
                                MOSCAP (gate on v1, channel on vf)        v2   out
                                   |                                      |    |
 ni ----+---> [stage1: NMOS pair] -+- v1 -+-> [stage2: PMOS CS] -- v2 ----+--> [stage3: M8, class-AB sink] --+-- out --> CL
 inn -------> [ lvt PMOS mirror  ]        |   [anti-windup and rising clamps on v1]   [soft and deep boost, |
        |     [release devices on vbn]    |   [start-up and drop-out hold on v2]       falling clamp]       |
        |     [tail segment off in heavy] |   [supply detector, heavy ceiling timer]                        |
        +--> fb pair (reference input)              inn is tied to out in the application -----------------+
 inp --> [lpf: 30 kOhm res_high_po, 13 pF nfet MOSCAP] --> ni (both pairs)
 heavy --> [range: pull-down, inverter, mid level, ramp] --> hb (stage 1 tail), ramp and vmid (fb steering)
 [bias: beta multiplier, lvt mirror, res_high_po, bounded start-up] -- ibias (1 uA) --> core diode --> every tail and sink
```

## Results

Worst case over the five corners and the loads that each row names, on the
C-only extractions of the drawn core and bias generator with the top level from
`cells/adfbamp.spice`, each written with its parallel alike fingers as one
instance (`make extracted`). Mismatch rows use 30 fixed seeds. The rows under "Rows
of the project" are the project's own and are held in signoff/adfbamp.toml.

| Corner | FETs | Poly sheet and capacitors | vdd | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C |
| ss_cold | ss | high | 1.62 V | 0 C |
| ss_hot | ss | high | 1.62 V | 85 C |
| ff_cold | ff | high | 1.98 V | 0 C |
| ff_hot | ff | low | 1.98 V | 85 C |

ff_cold pairs the fast FETs with the high poly sheet. On silicon the poly sheet
does not follow the FETs, and this pairing makes a current that a FET draws
from vdd largest against the bias current, which follows n UT ln(K)/R. It is
the corner where a detector that must tell the running bias from its absence
has the least margin, and where the stage-2 hold of the earlier circuit stayed
asserted with out at 0 V (doc/failures.rst, "Hold and start-up sense with fast
FETs and high poly"). ff_hot keeps the highest currents and leakage.

<!-- results: written by doc/results.py, do not edit by hand -->

Every figure below comes from run L (signoff run signoff/adfbamp.toml at commit 1a4495f, extracted).

Light range, heavy low:

| Row | Name | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | dc_gain | at least 90 | 128.04 dB | ff_hot cload=100p | met |
| Unity-gain bandwidth into 100 pF | ugb | at least 200 | 204.6 kHz | ff_cold cload=100p | met |
| Phase margin, 80 to 120 pF | phase_margin | at least 55 | 69.921 deg | ss_cold cload=120p | met |
| Gain margin of the same loop, worst phase crossing of -180 deg up to 1 GHz, 80 to 120 pF | gain_margin | at least 10 | 10.434 dB | ss_cold cload=80p | met |
| Supply current including bias | supply_current | at most 50 | 43.938 uA | tt | met |
| 200 mV step into 100 pF, settling to 0.1% | settling | at most 20 | 5.0705 us | ss_hot cload=100p | met |
| Wrong-way output excursion on a 200 mV step (0.1% of the step) | no_reversal | at most 0.2 | 0 mV | tt cload=100p | met |
| Peak-to-peak of the feedback-block output in the last 5 us before each edge (no loop left oscillating) | quiet | at most 1 | 0.023946 mV | ff_hot cload=100p | met |
| Phase margin with every loop cut at once at the stage-2 gate, so the Miller loops through the MOSCAP are judged too, 80 to 120 pF | local_phase_margin | at least 30 | 33.332 deg | ff_hot cload=80p | met |
| Gain margin of the same cut, at every phase crossing of -180 deg where the loop gain is below 1, 80 to 120 pF | local_gain_margin | at least 10 | 21.257 dB | ff_hot cload=80p | met |
| Untrimmed input offset, mean and 3 sigma, 0.8 to 1.0 V | offset | at least -12, at most 12 | -2.7682 mV | ff_hot vin=0.8, 3sigma of 30 samples | met |
| Bias start-up from a 10 us supply ramp, under mismatch | startup | at most 20 | 16.212 us | ss_hot sample 7 | met |
| Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V, typical | function_tt | at most 12 | 0.076185 mV | tt | met |
| Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V | function | at most 12 | 0.4243 mV | ff_hot | met |
| Real-number model against transistors, unity-gain bandwidth | model_ugb | at most 15 | 0.54566 % | tt | met on the schematic |
| Input noise at 1 kHz, from .noise | noise | at most 150 | 129.53 nV/rtHz | ss_hot | met (stretch) |
| Supply rejection at DC | psrr | at least 60 | 58.051 dB | ss_cold | missed (stretch) |
| Phase margin in the light range, 220 and 330 pF | mid_phase_margin | at least 55 | 55.323 deg | ss_cold cload=330p | met |
| Gain margin in the light range, 220 and 330 pF | mid_gain_margin | at least 10 | 10.3 dB | ss_cold cload=330p | met |
| Local loop phase margin, cut at the stage-2 gate, light range, 220 and 330 pF | mid_local_phase_margin | at least 30 | 61.071 deg | ff_hot cload=220p | met |
| Local loop gain margin, same cut, light range, 220 and 330 pF | mid_local_gain_margin | at least 10 | 21.92 dB | ff_hot cload=220p | met |
| 200 mV step into 330 pF, light range, settling to 0.1% | mid_settling | at most 20 | 5.2164 us | ss_hot cload=330p | met |
| Wrong-way output excursion on a 200 mV step into 330 pF, light range | mid_no_reversal | at most 0.2 | 2.81e-06 mV | ss_hot cload=330p | met |

Heavy range, heavy high:

| Row | Name | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| Open-loop DC gain, heavy range, 1 nF | heavy_dc_gain | at least 90 | 127.97 dB | ff_hot cload=1n heavy=1 | met |
| Phase margin, heavy range, 330 pF to 1 nF | heavy_phase_margin | at least 55 | 60.567 deg | ss_cold cload=1n heavy=1 | met |
| Gain margin, heavy range, 330 pF to 1 nF | heavy_gain_margin | at least 10 | 11.118 dB | ss_cold cload=1n heavy=1 | met |
| Local loop phase margin, cut at the stage-2 gate, heavy range, 330 pF to 1 nF | heavy_local_phase_margin | at least 30 | 41.182 deg | ff_hot cload=330p heavy=1 | met |
| Local loop gain margin, same cut, heavy range, 330 pF to 1 nF | heavy_local_gain_margin | at least 10 | 29.294 dB | ff_hot cload=330p heavy=1 | met |
| 200 mV step into 1 nF, heavy range, settling to 0.1% | heavy_settling | at most 20 | 8.8471 us | ss_hot cload=1n heavy=1 | met |
| Wrong-way output excursion on a 200 mV step into 1 nF, heavy range | heavy_no_reversal | at most 0.2 | 0.00012601 mV | ss_cold cload=1n heavy=1 | met |
| Peak-to-peak of the feedback-block output before each edge, heavy range, 330 pF and 1 nF | heavy_quiet | at most 1 | 0.075326 mV | ss_hot cload=1n heavy=1 | met |
| Supply current including bias, heavy range, into 1 nF | heavy_supply_current | at most 50 | 43.322 uA | tt cload=1n heavy=1 | met |
| Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V, heavy range, into 1 nF | heavy_function | at most 12 | 1.5692 mV | ff_hot cload=1n heavy=1 | met |
| Untrimmed input offset, mean and 3 sigma, heavy range, 0.9 V, into 1 nF | heavy_offset | at least -12, at most 12 | -5.3111 mV | ff_cold cload=1n heavy=1 vin=0.9, 3sigma of 30 samples | met |
| Real-number model against transistors, unity-gain bandwidth, heavy range, 1 nF | heavy_model_ugb | at most 15 | 0.36694 % | tt cload=1n heavy=1 | met on the schematic |

Rows of the project, both ranges:

| Row | Name | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| Output peak-to-peak over the last 20 us of a 50 us hold of inp below its range | hold_quiet | at most 10 | 0.00094597 mV | ss_cold cload=80p vhold=0.7 | met |
| Time for out to come back within 0.9 mV of its level before the hold after inp returns to 0.9 V from a hold below its range | hold_recovery | at most 20 | 4.7967 us | ss_cold cload=120p vhold=0.5 | met |
| Output peak-to-peak over the last 20 us of a 50 us hold of inp above its range, up to vdd | hold_high_quiet | at most 10 | 3.0439 mV | ss_cold cload=80p vhold=1.5 | met |
| Time for out to come back within 0.9 mV of its level before the hold after inp returns to 0.9 V from a hold above its range | hold_high_recovery | at most 20 | 4.0513 us | ff_cold cload=80p vhold=1.98 | met |
| Output peak-to-peak over the last 20 us of a 50 us hold of inp outside its range, heavy range | hold_quiet_heavy | at most 10 | 0.3867 mV | ss_cold cload=1n heavy=1 vhold=0.5 | met |
| Time for out to come back within 0.9 mV of its level before the hold after a hold outside its range, heavy range | hold_recovery_heavy | at most 20 | 17.838 us | ff_cold cload=1n heavy=1 vhold=1.98 | met |
| 1 ms supply ramp, inp at vdd/2 through 10 kOhm: total variation of out beyond its net change from vdd = 0.9 V | ramp_monotonic | at most 20 | 9.9656 mV | ff_hot cload=80p | met |
| 1 ms supply ramp: the largest supply current | ramp_current | at most 100 | 79.121 uA | ff_hot cload=120p | met |
| 1 ms supply ramp, heavy range: total variation of out beyond its net change from vdd = 0.9 V | ramp_monotonic_heavy | at most 20 | 0.68512 mV | ss_cold cload=330p heavy=1 | met |
| 1 ms supply ramp, heavy range: the largest supply current | ramp_current_heavy | at most 100 | 82.626 uA | ff_hot cload=330p heavy=1 | met |
| v1 and vf beyond vdd or vss through a 1 or 10 us power-up | powerup_rails | at most 300 | 105.05 mV | ff_cold cload=80p tramp=1u | met |
| out above inp from the supply's rise through 0.95 V, 1 or 10 us power-up | powerup_overshoot | at most 50 | 40.744 mV | ss_hot cload=80p tramp=1u | met |
| v1 and vf beyond the rails through a 1 or 10 us power-up, heavy range | powerup_rails_heavy | at most 300 | 104.25 mV | ff_cold cload=330p heavy=1 tramp=1u | met |
| out above inp after a 1 or 10 us power-up, heavy range | powerup_overshoot_heavy | at most 50 | 19.15 mV | ss_cold cload=1n heavy=1 tramp=1u | met |
| v1 and vf beyond the rails through a brown-out to 0.9 V for 100 us with a 10 us return, from the operating point | brownout_rails | at most 300 | 8.9146 mV | ss_cold cload=80p | met |
| out above inp from the supply's return through 0.95 V after a brown-out to 0.9 V | brownout_overshoot | at most 50 | 24.772 mV | ss_cold cload=80p | met |
| v1 and vf beyond the rails through a brown-out to 0.9 V, heavy range | brownout_rails_heavy | at most 300 | 27.509 mV | ff_cold cload=1n heavy=1 | met |
| out above inp after a brown-out to 0.9 V, heavy range | brownout_overshoot_heavy | at most 50 | 41.444 mV | ff_cold cload=1n heavy=1 | met |
| Unity-gain bandwidth with heavy high over that with heavy low, 1 nF | range_proof | at most 0.75 | 0.66761 | ss_cold cload=1n heavy=1 | met |
| Largest move of out from its settled level after heavy is toggled, either way, 330 pF | range_glitch | at most 10 | 4.1306 mV | ff_hot cload=330p | met |
| Time from each heavy edge for out to come back within 0.9 mV of its new settled level | range_recovery | at most 20 | 12.747 us | ff_cold cload=330p | met |
| Supply current including bias, mean plus three sigma of 30 seeds at tt, where the specification takes it, into 100 pF | supply_spread | at most 50 | 49.225 uA | tt cload=100p, 3sigma of 30 samples | met |
| Supply current including bias, mean plus three sigma of 30 seeds at tt, where the specification takes it, heavy range, into 1 nF | supply_spread_heavy | at most 50 | 48.799 uA | tt cload=1n heavy=1, 3sigma of 30 samples | met |
| Ramp of the range block past vmid on the side that heavy selects, every one of 30 seeds, light range, into 100 pF | range_side | at least 160 | 353.32 mV | ss_hot cload=100p sample 4 | met |
| Ramp of the range block past vmid on the side that heavy selects, every one of 30 seeds, heavy range, into 1 nF | range_side_heavy | at least 160 | 219.41 mV | ff_hot cload=1n heavy=1 sample 14 | met |
| Overshoot of a 200 mV rising step with a 1 us edge, light range | overshoot_rise | at most 20 | 0.70015 mV | ff_cold cload=330p | met |
| Overshoot of a 200 mV falling step with a 1 us edge, light range | overshoot_fall | at most 20 | 8.7567 mV | ss_hot cload=330p | met |
| Overshoot of a 200 mV rising step with a 1 us edge, heavy range | overshoot_rise_heavy | at most 20 | 7.8833 mV | ff_hot cload=1n heavy=1 | met |
| Overshoot of a 200 mV falling step with a 1 us edge, heavy range | overshoot_fall_heavy | at most 20 | 10.87 mV | ss_hot cload=1n heavy=1 | met |
| Largest move against the edge before out first reaches its level, 200 mV rising step, light range | against_rise | at most 1 | 0.24235 mV | ss_cold cload=330p | met |
| Largest move against the edge before out first reaches its level, 200 mV falling step, light range | against_fall | at most 1 | 0.0047502 mV | ff_hot cload=220p | met |
| Largest move against the edge before out first reaches its level, 200 mV rising step, heavy range | against_rise_heavy | at most 1 | 0.00012601 mV | ss_cold cload=1n heavy=1 | met |
| Largest move against the edge before out first reaches its level, 200 mV falling step, heavy range | against_fall_heavy | at most 1 | 2.8772 mV | ss_cold cload=330p heavy=1 | missed |
| Overshoot of a 200 mV rising step with 20 uA pushed into out or drawn from it, light range | overshoot_rise_dc | at most 20 | 9.3797 mV | ff_cold cload=330p ipush=-20u | met |
| Overshoot of a 200 mV falling step with 20 uA pushed into out or drawn from it, light range | overshoot_fall_dc | at most 20 | 17.506 mV | ss_cold cload=330p ipush=-20u | met |
| Largest move against a 200 mV rising step with 20 uA pushed into out or drawn from it, light range | against_rise_dc | at most 1 | 0.003467 mV | tt cload=100p ipush=-20u | met |
| Largest move against a 200 mV falling step with 20 uA pushed into out or drawn from it, light range | against_fall_dc | at most 1 | 0.012468 mV | ss_cold cload=100p ipush=20u | met |
| Overshoot of a 200 mV rising step with 5 to 20 uA pushed into out, 80 pF | overshoot_rise_pushed | at most 20 | 0.0053609 mV | ss_cold cload=80p ipush=5u | met |
| Overshoot of a 200 mV falling step with 5 to 20 uA pushed into out, 80 pF | overshoot_fall_pushed | at most 20 | 0.0030374 mV | ss_cold cload=80p ipush=10u | met |
| Largest move against a 200 mV rising step with 5 to 20 uA pushed into out, 80 pF | against_rise_pushed | at most 1 | 0.0066483 mV | ff_cold cload=80p ipush=10u | met |
| Largest move against a 200 mV falling step with 5 to 20 uA pushed into out, 80 pF | against_fall_pushed | at most 1 | 0.028853 mV | ss_cold cload=80p ipush=20u | met |
| Overshoot of a 200 mV rising step with 20 uA pushed into out or drawn from it, heavy range | overshoot_rise_dc_heavy | at most 20 | 15.137 mV | ss_cold cload=1n heavy=1 ipush=-20u | met |
| Overshoot of a 200 mV falling step with 20 uA pushed into out or drawn from it, heavy range | overshoot_fall_dc_heavy | at most 20 | 12.935 mV | ss_hot cload=1n heavy=1 ipush=-20u | met |
| Largest move against a 200 mV rising step with 20 uA pushed into out or drawn from it, heavy range | against_rise_dc_heavy | at most 1 | 0.00051707 mV | ss_cold cload=1n heavy=1 ipush=-20u | met |
| Largest move against a 200 mV falling step with 20 uA pushed into out or drawn from it, heavy range | against_fall_dc_heavy | at most 1 | 0 mV | tt cload=1n heavy=1 ipush=20u | met |
| Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA drawn from out, light range, 100 pF | dcload_draw | at most 0.1 | 0.0020361 mV | ff_hot cload=100p | met |
| Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA pushed into out, light range, 100 pF | dcload_push | at most 0.1 | 0.0018051 mV | ff_hot cload=100p | met |
| Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA drawn from out, heavy range, 1 nF | dcload_draw_heavy | at most 0.1 | 0.0021037 mV | ff_hot cload=1n heavy=1 | met |
| Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA pushed into out, heavy range, 1 nF | dcload_push_heavy | at most 0.1 | 0.0020724 mV | ss_cold cload=1n heavy=1 | met |
| Peak sink current over the quiescent output current, inp falling from 0.9 to 0.2 V into 2 nF while out stays above 0.35 V | classab_sink | at least 5 | 6.0981 | ss_cold | met |

<!-- end of results -->

The noise row is met at every corner: 109.1 to 129.6 nV/rtHz at 1 kHz and
3.89 to 4.54 uVrms from 0.5 to 150 Hz (4.12 at tt), against 300 to 361
nV/rtHz and 15.1 uVrms before stage 1 divided its signal current (run A, and
the datasheet's Noise section). One row that the buffer met before the division
still misses, and the supply-rejection stretch row misses. Both stand in
`signoff/pending` with their attempts (doc/failures.rst), so `signoff run
signoff/adfbamp.toml` ends SIGNOFF OPEN:

- against_fall_heavy, 2.88 mV against 1 mV (ss_cold, 330 pF, run L);
- psrr (stretch), 58.05 dB against 60 dB (ss_cold, run L).

The output holds a DC load. The rising clamp has two ceilings and pulls on v1
only while M8 passes both: stage 2's fixed one, one finger of M8 against 0.7 of
a bias unit, and a tracking one in the block adfbamp_track, a second finger
against 1.24 times M8's own current low-passed over about 7 us at tt. A DC load
moves the tracking ceiling with it, while an edge from rest meets the fixed
one. With 20 uA drawn from out or pushed into it, out stays within 2.1 uV of
its unloaded level at every corner in both ranges (rows dcload_*, run L),
against 15.0 mV drawn at ss_cold into 100 pF and 28.5 mV into 1 nF before. The
low-pass copy is cut while out sits within about 145 mV of vdd at tt, so holds
of inp above the range leave the fixed ceiling in charge, but at ff_hot the
lvt gate never cuts it. Under mismatch the tracking ceiling at rest spreads
widely against M8's finger (cells/adfbamp_track.spice gives the figures), and
in a seed where it falls below the finger the clamp follows the fixed ceiling
alone again.

The loop rows are met with little to spare (run L): the gain margin is
10.43 dB at ss_cold into 80 pF and 10.30 dB into 330 pF, mid_phase_margin
55.32 deg at ss_cold into 330 pF, and the unity-gain bandwidth 204.6 kHz at
ff_cold into 100 pF.

The 200 mV step is judged at every load and DC current of
the range: 80, 100, 120, 150, 220 and 330 pF in the light range and 330 pF
and 1 nF in the heavy range, with 20 uA pushed into out or drawn from it at
100 and 330 pF and at 1 nF, and with 5, 10 and 20 uA pushed at 80 pF. Each
edge's overshoot must stay within 20 mV, and its largest move against its own
direction before out first reaches its level within 1 mV (the against rows),
because an overshoot figure alone passes an edge that chatters.

The light range's edges used to overshoot by up to 22.5 mV at the rows' loads
and 34.6 mV between them, from the closed loop's own peaking through inp's
path into the feedback block (1.71 dB at 871 kHz at ss_cold into 120 pF). Both
pairs now take inp through one low-pass, the cell adfbamp_lpf: 30 kOhm of
res_high_po into a 13.2 pF nfet MOSCAP, whose pole sits near 300 kHz with the
10 kOhm source, between the loop's crossing and the peak. Both inputs of the
block stay alike, so the loop gain is unchanged, and out over inp no longer
peaks (`make edges`, doc/edges.txt). The resistor's thermal noise shows in
.noise (the noise bench reads the resistance back as 30.7 kOhm at tt), about
22 nV/rtHz in series with the input.

![overshoot](doc/overshoot.png)

The overshoot of the 200 mV step against the load at every corner (run J of
doc/datasheet.rst, `make edges`). The same run gives the datasheet's figures
outside the rows (doc/edges.txt). In the light range out over inp peaks by at
most 0.03 dB and a 50 mV step overshoots by less than 0.1 mV, while the heavy
range's own loop peaks by 1.27 to 1.72 dB at 133 to 188 kHz and a 50 mV step
into 1 nF overshoots by up to 11.5 mV (ss_cold, falling), and a 1 pC kick
settles within 0.1 mV in 1.16 to 1.64 us into 100 pF and 1.97 to 2.73 us into
1 nF. Run J's DC sweeps describe the circuit before the tracking ceiling and
were not rerun on it (the DC-load rows above are run L's).

Stage 3's sink is the linear subtraction above a knee near 7.5 uA in M8 (two
more whole fingers of M8 against 0.3 of a unit). Below the knee the boost's
gain rises from zero as M8 falls. Twice the deficit runs down a stack of two
diodes into a weak-inversion translinear loop, so the square-law sink grows
with the square of the deficit, and once M8 is off a deep boost (five copies
of the deficit against four fingers of the knee's own reference) adds 24 times
the remainder into the mirror. The peak sink reaches 6.16 (ss_cold) to 12.90 (ff_cold) times the
quiescent current (classab_sink, run A). The linear 40x copy of the earlier
stage sat behind a dead zone whose node charged from vss each time the deficit
passed it, so with 20 uA pushed into out the fall chattered at about 2 MHz
(81 mV back against the edge at ss_cold into 100 pF, extracted). Twice the
deficit is fed into v1 (the falling clamp) and 1.7 times XM65's copy pulls v2
down past its dead zone, so the loop holds M8 below the knee while out slews.
Three dead zones keep the knee's standing current, 0.5 to 2.3 nA, out of the
v2 pull-down, v1 and the deep boost at rest, with at least 1.76, 7.68 and 17.4
times to spare in 30 seeds at ff_cold (run H of doc/datasheet.rst, op bench
on the schematic), and the square law carries at most 5.1 nA at rest in those
seeds. The boost and the clamp return
through the stage-2 hold and the supply detector, so they stay off through a
power-up and a brown-out until the supply is in range, and the heavy range's
source ceiling rises after a timer only in a long slew. In the heavy range a
further dead zone XMD2, behind a switch on heavy, widens the falling clamp's
reach, and a hold's return into 1 nF takes 17.8 us at most (hold_recovery_heavy,
ff_cold, a hold at vdd, run L). The attempts are
recorded in doc/failures.rst ("A class-AB sink of five times its quiescent
current", "Edges between the rows' loads and the closed loop's peaking" and
"The knee's hand-back with current pushed into out").

The output stage's currents from bench classab (run A):
inp falls from 0.9 to 0.2 V and then rises to 1.2 V into 2 nF in the light
range, so the stage slews both ways. The peak sink is the largest sink current
while out is above 0.35 V, the held currents are means over the last 2 us of
each slew, and the edge's peak source is the spike before the rising clamp
acts. FOM_S is the unity-gain bandwidth at 100 pF (run A) times 100 pF, and
FOM_L the mean held slew current into the load (SR CL), each over the supply
power of the function bench (run A).

| Corner | M8 at rest | Peak sink | Held source | Edge peak source | Held slew up / down | Power | FOM_S (MHz pF/mW) | FOM_L (V/us pF/mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 25.9 uA | 237.2 uA (9.17) | 70.3 uA (2.72) | 107.7 uA (4.16) | 65.0 / 40.4 uA | 75.7 uW | 406 | 696 |
| ss_cold | 21.1 uA | 130.1 uA (6.16) | 57.5 uA (2.72) | 93.3 uA (4.42) | 51.3 / 31.7 uA | 52.7 uW | 534 | 788 |
| ss_hot | 26.2 uA | 186.2 uA (7.10) | 69.4 uA (2.65) | 108.1 uA (4.12) | 62.2 / 39.7 uA | 66.4 uW | 347 | 768 |
| ff_cold | 21.0 uA | 270.9 uA (12.90) | 57.1 uA (2.72) | 98.3 uA (4.68) | 54.8 / 34.1 uA | 71.2 uW | 408 | 624 |
| ff_hot | 34.5 uA | 442.5 uA (12.81) | 93.3 uA (2.70) | 139.2 uA (4.03) | 88.1 / 55.7 uA | 116.4 uW | 280 | 618 |

The figures in parentheses are the ratios to M8's current at rest.

Supply current with the bias generator at each corner, from the function
benches of run A (inp at 0.9 V, light range into 100 pF, heavy range into
1 nF), and under mismatch at tt from the 30 seeds of bench supply_mc in the
same run. The specification holds it at tt only.

| Corner | Light range | Heavy range |
|---|---|---|
| tt | 42.06 uA | 42.05 uA |
| ss_cold | 32.51 uA | 32.51 uA |
| ss_hot | 40.99 uA | 41.06 uA |
| ff_cold | 35.98 uA | 35.93 uA |
| ff_hot | 58.77 uA | 58.62 uA |
| tt, 30 seeds: mean, sigma, mean plus 3 sigma | 42.43, 1.18, 45.96 uA | 42.46, 1.23, 46.16 uA |
| tt, 100 seeds: mean, sigma, mean plus 3 sigma | 42.45, 1.38, 46.60 uA | 42.48, 1.43, 46.76 uA |

No seed of either range passes 46.0 uA. The 100 seeds come from `make
supply-seeds` (doc/supply_seeds.txt, on the circuit of commit 7b7bf34), and
the design keeps mean plus 3 sigma of 100 seeds within 48.7 uA in both
ranges, 1.3 uA under the row, because the 30 seeds' estimate scatters by
about 0.65 uA. The spread that is left is set mostly by what every current
shares: the bias generator's lvt mirror, the two 1/1 replica fingers of M8,
which must stay whole fingers of it, and the core's bias diode
(doc/failures.rst, "Supply current under mismatch").

The supply was 43.92 uA at tt before four changes freed 1.94 uA for a larger
stage-1 tail (doc/failures.rst, "Supply current for the divided stage 1"):
the class-AB remainder mirror at half its branch current (0.66 uA), the
drop-out detector at half a unit (0.25 uA), the sink floor at ten units
instead of twelve (0.62 uA), and the feedback block's replacement current
steered off in the light range at the ramp's crossing (0.40 uA). The
quiescent current of M8 is 25.9 uA at tt (bench classab of run A), lowered
from 31.3 uA, then 27.8 uA and 26.5 uA, with the sink floor taken from
sixteen units to twelve and then ten.

The local loop also has a conditionally stable dip below its crossing, where
the phase passes -180 deg with 20.6 to 32.6 dB of loop gain (bench local,
`gain_reduction_db`, run A). What is not met stands in `signoff/pending`, which
CI prints: against_fall_heavy and the missed stretch row above. Design failures met so far are in `doc/failures.rst`, and the design review
with the run that covers each finding is in `doc/design_review.rst`.

Run A labels no row "met on the schematic" except model_ugb and
heavy_model_ugb, whose benches build the model from each stage's schematic on
purpose.

The distortion and the offset at each input level are judged by no row. They
come from `make figures` (run G of doc/datasheet.rst, on the circuit and drawing
of commit e33ada1). With inp a 1 kHz sine of 0.9 +- 0.1 V through 10 kOhm at
tt, and harmonics 2 to 7 counted:

| Range | Load | THD | H2 | H3 | Fundamental at out |
|---|---|---|---|---|---|
| Light | 100 pF | -65.9 dB | -66.6 dBc | -74.4 dBc | 100.1 mV |
| Heavy | 1 nF | -67.2 dB | -67.9 dBc | -75.6 dBc | 100.1 mV |

The second harmonic follows the bend of the offset below 0.9 V (0.2 mV from 0.9
to 0.8 V at tt), which the design review traces to the leak of stage 1's
release devices at 0.8 V. Offset as mean and 3 sigma of 30 fixed seeds, at
tt and at ff_hot, where both ranges' offset rows are worst in run A:

| Range | Corner | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|
| Light, 100 pF | tt | -0.55 +- 5.42 mV | -0.35 +- 5.37 mV | -0.34 +- 5.34 mV |
| Light, 100 pF | ff_hot | -0.80 +- 5.60 mV | -0.59 +- 5.55 mV | -0.57 +- 5.52 mV |
| Heavy, 1 nF | tt | +0.03 +- 5.51 mV | +0.20 +- 5.47 mV | +0.20 +- 5.44 mV |
| Heavy, 1 nF | ff_hot | +0.76 +- 5.70 mV | +0.92 +- 5.65 mV | +0.92 +- 5.62 mV |

## First commands

On a fresh machine with the tools below on the path, two commands cover the
project:

| Command | Prints | Time on 8 cores |
|---|---|---|
| `make` | `wrote build/layout/...` for the core, the bias generator, the macro and its LEF, then the row tables of the function, loop and step benches at tt on the extraction (supply current, output error, DC gain, unity-gain bandwidth, phase and gain margins, settling, wrong-way excursion and ring), each row met or missed | about 1 min wall, 1.9 CPU-min (`time make` at commit c7d368a) |
| `make test` | pytest's summary, the drawn cells, then each configuration's `signoff run` report ending in its verdict (SIGNOFF OPEN for signoff/adfbamp.toml, whose open row is against_fall_heavy of `signoff/pending`, and SIGNOFF PASS for the three drawn blocks), and last `signoff/pending` | about 20.8 min wall and 127 CPU-min (`.ci/run` on a clean clone of commit cf7bd0f with an empty HOME): pytest 1.2 min on every core (846 passed, 2 listed misses), `signoff run signoff/adfbamp.toml` about 17 min (spec 13.1 min, faults 3.4 min), the three drawn blocks about 2 min |

`make` exits 0 whenever every bench ran, even with a missed row. `make test`
is what `.ci/run` runs, and it fails on SIGNOFF FAIL or ERROR.

The tests run on every core through pytest-xdist (`make unit`, the first step of
`make test`). Each test works in its own temporary folder, so they can run in
any order and on any worker. On 8 cores, beside other simulations, the suite
took 1.9 min wall against 4.6 min on one core, 621 passed and 2 listed misses
both times (`time make unit` at commit 206abe8, one core at commit 0e392e6),
and 1.4 min in the clean-clone run of `.ci/run` at commit 2de9de5 (781 passed,
2 listed misses). Of the rows added with the steered heavy range, range_side
and range_side_heavy take 240 runs of supply_mc at four corners, about
8.7 CPU-min and a little over 1 min of wall on 8 cores, and the ramp's finer
steps add about 8 CPU-min. The step rows at 150 and 220 pF and under DC
current add 55 extracted step runs (10 at the two loads, 20 with 20 uA either
way at 100 and 330 pF, 15 pushed at 80 pF and 10 in the heavy range at 1 nF),
about 17.4 CPU-s each (75 such runs took 21.7 CPU-min), so about 16 CPU-min
and 2 min of wall on 8 cores; the against rows read the same runs.

## Integration

The buffer is delivered as one macro, 123.5 um by 341.05 um, with every port on
metal3 at its edge. Coordinates below are from the macro's lower-left corner, as
in its LEF.

| Port | Direction | Layer | Pin (um) | Description |
|---|---|---|---|---|
| vdd | supply | met3 | x 0 to 60.03, y 135.325 to 136.925, left edge | 1.62 to 1.98 V |
| vss | supply | met3 | x 0 to 2.14, y 84.315 to 85.515, left edge | ground, also the substrate |
| inp | input | met3 | x 0 to 7.81, y 338.125 to 338.725, left edge | 0.8 to 1.0 V through up to 10 kOhm, edges of 1 us or slower |
| inn | input | met3 | x 0 to 6.26, y 179.69 to 180.29, left edge | tie to out |
| out | output | met3 | x 118.01 to 123.5, y 78.815 to 79.815, right edge | 80 to 330 pF to ground with heavy low, 330 pF to 1 nF with heavy high |
| heavy | input | met3 | x 0 to 4.66, y 50.115 to 50.715, left edge | high selects the heavy load range; left open, it is pulled to vss by about 60 nA and selects the light range |

The macro uses li1 and metal1 to metal4. Its LEF has obstructions on nwell,
li1 and metal1 to metal4, so metal5 is free over it. vdd and vss are single
pins and must be joined to the chip's rails at the left edge.

An integrator takes:

- `build/layout/adfbamp.gds` and `build/layout/adfbamp.lef`, written by
  `make layout` (never committed), for placement and DRC/LVS at the chip level;
- `cells/adfbamp.spice` and the block netlists it instantiates
  (`cells/adfbamp_*.spice`), for transistor-level simulation with the kit's
  models;
- `model/adfbamp.sv` with `model/adfbamp_text.sv` and the two parameter files
  of a corner (`model/params/CORNER_light.txt` and `CORNER_heavy.txt`), for the
  chip's real-number simulations.

The supply may come up at any rate from 1 us to 1 ms. The bias generator
reaches its full current at about 0.9 V, and a hold in stage 2 keeps v2 at
vdd, so the output device off, while the bias is starting and while the supply
is too low for the output device to carry 100 uA. The output sits at 0 V
until inp passes the release level, vbn plus about 50 mV (0.67 V at ss_cold,
0.6 V at ff_hot). With the supply held below its range, between the stage-2
hold's release and the supply detector's level, and inp above the release
level, the loop can oscillate widely at the slow corner. The supply must pass
through that window, not sit in it. During a slow power-up inp must stay below
the release level until the supply is in its range, as inp at vdd/2 through
10 kOhm does in the ramp rows. Held inputs are run from 0 V to vdd: below the
input range the output goes to 0 V, above it the output follows inp until it
clips 23 to 41 mV below vdd, and the buffer comes back once inp returns
(figures in the results above). Input edges must be 1 us or slower, as in the specification. A
50 mV supply step in 1 us moves out by up to 14.9 mV (datasheet, Supply).

heavy is a static CMOS input, driven to vdd or vss. High selects the heavy
range (330 pF to 1 nF), low or open the light range (80 to 330 pF): a
pull-down of about 60 nA from the bias holds an open pin at vss once the bias
runs. heavy may change while the buffer runs. The change is ramped inside the
block over about 5 us, and out moves by under 10 mV and settles within 20 us
(rows range_glitch and range_recovery). In the heavy range the stage-1 tail is
0.46 of the light range's and the feedback block's replica weight half, so the
unity-gain bandwidth at a given load is about 0.5 to 0.65 of the light range's.

## Real-number model

`model/adfbamp.sv` models the buffer for the chip's real-number simulations,
with the cell's ports (`real inp, inn, out` and `logic heavy`) and the load as
its parameter `CLOAD`, which the plusarg `+adfbamp_cload=VALUE` overrides. It
refuses a load outside 80 pF to 1 nF. inp stands for a source behind the
resistance `RSOURCE` (10 kOhm, the benches' own, overridden by
`+adfbamp_rsource=VALUE`), which reaches both pairs through the input low-pass
r_lpf and c_lpf as one lag. It is the stages' small-signal network
(v1, v2, out, vf and nr), each stage's gm, output conductance and capacitances
as extracted, so the output pole, the zero and the non-dominant pair follow the
load. Stage 1's current is held by its tail and the feedback block's pair and
M8's replica by their own limits. Stage 3 follows the class-AB law, solved for
v2 at each step: M8's current follows an EKV law through its quiescent current
and gm, the sink is the subtraction above the knee and rises to its peak below
it as a power of M8's shortfall, with a deep boost from a lower onset where the
circuit has one, behind the control's pole, the falling clamp feeds v1 and the
knee pulls v2 below their own onsets, each as its own power, and the rising clamp draws v1 past its ceiling, which the heavy
range raises once its timer has run. It steps at 1 ns by backward Euler. It reads one parameter file a range,
`+adfbamp_light=model/params/tt_light.txt` and
`+adfbamp_heavy=model/params/tt_heavy.txt`, and stops with $fatal on a missing,
garbled or unphysical file, or on a file of the other range. When heavy changes,
every node keeps its voltage and moves to the new range's network. It compiles
with `model/adfbamp_text.sv`, the text parsing that it shares with its testbench
`model/tb_adfbamp.sv`.

`model/extract.py` writes those files. It runs the buffer's operating point on
the simulated netlist in the range asked for, sweeps each stage alone from its
schematic at that operating point, and adds the extraction's wire capacitance.
Each stage reduces to named elements: conductances at DC, capacitances near
1 kHz, and the lags of stage 1's mirror, stage 2 and the class-AB control.
Stage 1 is fitted up to the frequency at which the measured loop falls to a
tenth at its lightest load, and a path that one pole does not follow there
takes a second (the turnaround's node nt from inn in the heavy range). It
then sweeps v2 through stages 2 and 3 together, with the supply detector low
(the power-up ceiling) and with the heavy range's raise enabled, for M8's law,
the sink's floor, knee, peak and onset shape, the falling clamp's feed, the
knee's pull and the two ceilings, reads the timer from a transient, and drives
the stages in the power-up state for the replica's range. Each ceiling is the
straight line through the clamp's draws at half and the whole of stage 1's
limit, the span that it holds in a slew, and the raise's share at each timer
level is read against the base clamp's own curve, because the
fifth-of-the-excess mirror bends the draw. The input low-pass
alone gives r_lpf at DC and c_lpf, the MOS capacitor at the input level, at
its pole. The named network must cross
within 3% of the measured network at every load from 80 pF to 1 nF, or the
extraction fails. The model benches (`benches/model.py`, rows model_ugb and
heavy_model_ugb) run the transistors' loop and step and the model under
Verilator at the same corner, at 80, 100, 120 and 330 pF in the light range and
330 pF and 1 nF in the heavy range. model_heavy gives no figure unless the
model's heavy range crosses at most 0.75 of its light range's frequency at 1 nF.
At tt the model crosses at 247.9 kHz against the transistors' 246.4 kHz at
100 pF in the light range (0.60%) and at 131.3 against 131.6 kHz at 1 nF in the
heavy range (0.29%), and over every corner and load of both ranges within
4.78% (run C of doc/datasheet.rst, `make model-params` on the circuit of run
A). The model settles the 200 mV step 14.4% faster than the transistors at
100 pF and 10.4% faster at 1 nF at tt; no row judges settling, and before the
divided stage 1 it read within 1.4 and 4.9%.

The buffer has no logic (no enable, trim or clock), so there is no RTL beyond
the model, no reset test and no OpenROAD flow.

## Drawn blocks

![adfbamp](doc/adfbamp.png)

The macro, rendered by `make png` with `doc/layout_png.py` from the GDS that
`layout/adfbamp.tcl` writes: the core above, the bias generator below.

Every layout script draws from the kit's device generators through the shared
procedures of `layout/adfbamp_draw.tcl`, one block a file, and places the
wiring itself, with no router.

- The core (`layout/adfbamp_core.tcl`) has the gain stages in one row in
  signal order, and the feedback block and the load-range block below them,
  with a channel of metal3 tracks between. Stage 1's upper part lies over the
  row, above the vdd track, and the input low-pass over that. A p-tap ring
  surrounds the core. Its tap spans 120.67 um by 291.8 um and is tied to the left end of the lower vss
  track and the right end of the upper one, each through 2 x 2 via1 and via2.
  The low-pass's rings reach the ring's right side on metal2. The core's
  bounding box is 120.92 um by 292.15 um. v1, v2, ni, vf, nr, ramp and vmid
  are labelled in the core's top cell. heavy enters on metal3 at the core's left edge and runs on metal2
  along the core's bottom edge to the load-range block, and stage 2 takes it
  from the load-range block's pad on metal1 under the gain row, beside nl from
  stage 1 to stage 3. gh and nu run from stage 2 to stage 3 on metal2 under
  the vss track, and v1 runs on to a riser at stage 3's falling clamp. inp
  enters on metal3 at the core's top left corner, straight into the
  low-pass's resistor. ni comes down the core's left edge on metal4 to the
  height of stage 1's pad, where ni and inn run alike on metal3 from the edge
  to their pads. ni's branch to the feedback block drops on metal4 at the
  core's edge and runs on a track of its own, and the block's out riser
  stands on the far side of the block's pads from ni's, so that out keeps at
  least 2.65 um from ni on metal3 and metal4. The bias diode (`layout/adfbamp_diode.tcl`) sits left of the
  feedback block in a p-tap ring of its own. Its stack XM0 over XM0B is eight
  2.05/2 fingers on one diffusion, with XM0B on the first three and the last,
  XM0 on the four between, and d0 joined on metal2.
- The input low-pass (`layout/adfbamp_lpf.tcl`) is 118.04 um by 22.93 um.
  Its MOSCAP is two rows of eleven 8/10 fingers, gate contacts on top, whose
  p-tap rings share their middle side, so that every finger has a tap along
  both long edges (4.54 um at the farthest). Each row's gate contacts are
  joined by a metal1 bar that leaves on metal2 across the ring to the ni
  column at the left. The two 31.5 um resistor segments lie above, in a
  ring of their own, in series through a metal1 bridge at their right ends,
  with inp's and ni's heads both at the left.
- Stage 1 (`layout/adfbamp_stage1.tcl`) has two parts, joined by metal3
  columns that cross the core's vdd track on metal2. Its bounding box,
  96.59 um by 226.36 um, takes in that of stage 2 and part of stage 3's,
  where it draws nothing.
  - The upper part lies over the gain row. The diodes and copies are one
    n-tap row of 2/4 lvt fingers, each device on a diffusion of its own: a
    dummy, XM3 and XM4 as four fingers each, XM81, XM82, XM4 and XM3 again
    and a dummy. XM3 and XM4 share the row's middle as centroid, and XM81
    and XM82 stand on either side of it. Above the row a channel of metal2
    tracks carries na, nb, tail, v1, nt, the resistor chains' device ends,
    nl and vbn.
  - The input pair is four rows of sixteen 5/2.5 fingers between two
    dummies, in pairs of fingers on one drain strip that read
    A B B A A B B A in the outer rows and B A A B B A A B in the inner ones
    (A for XM1, B for XM2), so both devices have their centroid at the
    middle of the pair. The dummies have every terminal on tail, and p-tap
    strips run between the rows. The right dummy shares its outer tail
    strip with the release devices, which continue every row: eight 5/1.25
    fingers of XM26, four of XM25 and eight of XM26, with one vbn gate bar
    a row. XM26 is drawn as 64 fingers of 5 um against the schematic's 32
    of 10 um, which would leave a finger's middle more than 5 um from the
    nearest tap. nl and vbn leave the rows on metal3 columns at their right
    end.
  - The resistor array lies over the pair in two rows of 105 res_high_po
    segments of 56.75 um, each row in the generator's ring. Row A, the
    upper, holds from the left a dummy, XR83 on segments 1 to 33, XR81 on
    34 to 49, XR3 on 50 and 51, a dummy on 52, XR4 on 53 and 54, XR82 on 55
    to 70, XR84 on 71 to 103 and a dummy. Row B holds the mirror image, so
    that each chain has half its segments in each row at mirrored places
    and each pair sits cross-coupled about the array's middle, except that
    XR84's 67th segment takes row B's segment 52. Every chain has its
    centroid at the middle, and XR84's lies 0.51 um below it. The counts are
    read from the schematic. Each chain starts at its device end in row B,
    runs in series through metal1 bridges at alternate ends and reaches row
    A on a metal2 track between the rows (XR84 first reaches its odd
    segment on a track under row B). The device ends drop on metal3 columns
    over the pair to the channel, the vdd ends meet on the highest track
    between the rows, which drops on one metal3 column to the core's vdd
    track, and the vss ends and the dummies are tied to the rings.
  - The lower part sits under the vdd track, left of stage 2. The nfet row
    holds XM5, XM31, XM32 and the lvt XM83 and XM84 with their gate contacts
    on one line and a channel of metal2 tracks above them. The bypass
    capacitors XC83 and XC84 are two 7/14 fingers each, one over the other
    in an n-tap ring with a tap strip between them, and XM27 has an n-tap
    ring of its own above them.
  - Each n-tap ring reaches the core's vdd track on metal3, so stage 1 needs
    no vdd riser. The resistor rings are tied on metal1 to each other and to
    the pair's ring, and that to the nfet ring, whose vss pad meets the
    core's vss track.
- Stage 2 has its lvt row (XM20 at 0.42/4.3 and the single 5/2 finger of
  XM6, each on a diffusion of its own, with XM23 and XM24 at its left end) over the nfet ring of XM22, XM21
  and XM7. The rising clamp and the start-up hold sit above the lvt row in
  three rings of their own. Their nfets share one row in a p-tap ring, where
  the two 2/2 fingers of XM41 and the stack XM61 over XM61B are four vbn
  units on one diffusion, and XM49 (1.6/2) and the clamp mirror's XM50
  (0.42/2) and diode XM51 (1/1) each have a diffusion of their own, XM51 at
  the row's right end.
  That ring reaches into the block's left margin. XM48 and
  XM43 sit in a small n-tap ring at the v2 end, and the four 0.42/20 pull-ups
  XM40, XM45, XM46 and XM47 are stacked in an n-tap ring at the top with XM60
  (0.5/2), the lvt 1/1 XM62 and XM42 beside them. XM48 is a single 1/1 finger of M8's
  kind, with its channel along the same axis. The internal nets run on metal2
  lines between the p-tap ring and the top ring. v1 reaches the drains of
  XM50 and XM52 on 4.2 um of metal2 from the lvt row's gate line, and v2
  reaches XM43 and the gate of XM48 on about 9 um of metal2 from the row's
  drain bar. The heavy range's extra ceiling unit XM55, a 1.5/2 finger with
  XM49's length and direction, replaces XM44 in the hold row next to XM49,
  and XM44 moved up into a p-tap ring above the top ring, which holds the
  series switches XM53, XM58 and XM59 on one diffusion with XM57, XMT3 and
  XMT6. The supply detector's pull-up XM56 is a fifth 0.42/20 row in the top
  ring, XMT8 and XMT9 are two fingers sharing a vdd strip at its right end,
  and the timer's MOS capacitor XMT7 is two 3/6 fingers in a p-tap ring in
  the block's lower right corner. The block is 2.65 um taller than before.
- Stage 3 draws M8 as four rows of 1/1 fingers, 100 in all, with dummies at
  the row ends. The class-AB replicas XM30 and XM31 are two further 1/1
  fingers of the lowest row, at its left end, on a drain of their own. The
  sink is four rows of twelve 2/2 fingers in pairs, ordered B A B B A B in
  every row, with A a pair of the floor XM9 and B a pair of XM36. The diode
  XM35 is one finger of a B pair of the third row, and the pair's other
  finger is XM35D, off. The first A pair of the lowest and of the third row
  and the last of the highest are XM9D, with their gates on vss, so the floor
  is ten units and every row keeps its pattern. The mirror XM34 and its diode
  XM33 share one lvt diffusion of two 4/4 fingers. Beside them, the
  reference stack XM32 over XM32B is eight 2.3/2 fingers on one diffusion
  with a dummy finger at each end, ordered as the bias diode's. It reaches
  1.2 um past the other rings, and the out trunk stands 1.2 um further right
  for it. The knee's two fingers XM60 and XM60B are 1/1 fingers of M8's
  lowest row, beside the replicas, on a drain of their own (nk), and every M8
  row holds 26 active fingers with a dummy at each end. The knee's pull-down
  and boosts, the power-up switches, the catcher, the release mirror and the
  falling clamp sit in four rows between the control row and M8. The first
  is a p-tap row with XM67, the diode XM66, the XMG/XMH pair, the deep
  boost's dead zone XM77 as four 0.6/2 fingers beside XM61 (0.6/2), XM63/XM69
  and the dead zone XMQ (0.42/8). The second is a p-tap row with the dead
  zone XMD (1.05/8), XMB3 (0.42/16) and the follower's sink XM74 (0.42/4).
  The third is a p-tap row with the deep boost's mirror, the diode XM78 and
  the 24 fingers of XM79 on one 1/0.5 diffusion with a dummy at its right
  end, then XM75 as six 1/0.5 fingers, the lvt pair XM73 and XM71 side by
  side and the diode XM72. The n-tap row beside M8 holds the copies of the
  knee diode as fourteen 1/0.5 fingers on one diffusion: XM62 at the nk end,
  XM65 as two pairs on either side of XMF's pair, XM70 as a pair and XM76 as
  five fingers at the nd end. Then come XMR as one 1/1 finger, in the room that
  its six fingers had, XMC as two
  lvt 1/0.5 fingers, XMB2, XMB1 as two pairs of 1/0.5 fingers and the
  XMI/XMJ pair, whose v1 pad stays left of the XMJ drain, clear of the
  load-range block's heavy riser in the core. nt reaches XM71 on a metal3
  column right of the rows, and nd reaches the XM78 diode on a metal2 line
  that meets the mirror's gate bar only at the diode's own finger. Stage 3 is
  43.3 um by 50.01 um, 3.17 um taller than with the linear boost XM68, so
  the input low-pass sits 3.2 um higher in the core. Its vdd pad sits on the
  core's vdd track, which it joins without a riser.
- The feedback block keeps its pair common-centroid with dummies and its
  mirror interleaved with dummies. The replica is two 1/1 fingers below the
  reference diode, XM14 with its drain on the diode's column and XM14B across
  a break. Under them, the steering pair XM34 and XM35 shares one lvt
  diffusion of two end fingers with nr on the same column, so nr runs
  straight from the pair to the mirror. The lvt mirror XM39 and XM40 sits in
  the same well, with XM40 beside the steering row. The replacement pair XM36
  and XM37 shares its pt diffusion in the p-tap ring left of the sense pair,
  over the quarter unit XM38, and ramp and vmid drop to it on metal3 from
  their tracks over the well. The MOSCAP sits beside the mirror.
- The load-range block (`layout/adfbamp_range.tcl`) has an nfet row and a
  pfet row, each in its own tap ring, and the ramp capacitor XM53 in a third
  ring. The light clamp XM55, XM53 and XM44 are drawn as parallel fingers
  that add up to the schematic's widths, and the heavy clamp XM54 is its one
  0.42/1 finger.
- The bias generator (`layout/adfbamp_bias.tcl`, 105.2 um by 45.8 um on its
  p-tap ring, 105.62 um by 46.61 um bounding box) has its K = 4 units and xn1
  common-centroid with dummies, the four res_high_po segments side by side
  with a dummy at each end, the start-up branch beside the pfet mirror and its
  own p-tap ring. In the start-up branch the sense device xs5 continues the
  nfet row on the same gate bar as three islands of two 10/2 fingers, each an
  island of xn1's kind, three times xn1's width. The six lvt pull-ups are
  stacked right of the mirror rows, and the 1:4 pair of the diode xs7 and xs6
  sits side by side right of xs5, with the same length and orientation. The
  mirror is drawn in single 6/12 fingers, one of each device in each row: xp1
  xp3a xp3b xp2 in the lower row over xp2 xp3b xp3a xp1 in the upper one, so
  that xp1, xp2 and the output pair share one centroid. A dummy finger on its
  own diffusion ends each row. Each row has its own vp gate bar, and the two
  are joined on metal1 over the first finger. p-tap columns stand between the
  nfet units and the islands of xs5 and at the row's ends, and n-tap strips
  run under the lower mirror row, between the two gate bars, over the upper
  row, between the pull-ups xs8 and xs4 and over xs1. vr and vst are
  labelled in its top cell.
- The macro (`layout/adfbamp.tcl`) places both by their origins, carries
  ibias 20 um up on metal4 to the core's bias diode, clear of every out wire,
  and brings the ports to its edges. The same script writes the LEF.

The 27 metal4 risers (`draw::riser`) have two via3 cuts at each end, stacked
along the riser, and the nine on vdd, vss or out have 2 x 2. Every via2 has
two cuts at least (`draw::via2` draws a pair along the wire), so every signal
pad under a riser has a pair and the supply and out pads 2 x 2 or larger
arrays. Every tap ring, the generators' own rings around the resistors and
the MOSCAP included, is strapped on metal1 (`draw::strap`) with mcon over its
li and opens only where metal1 of another net crosses it. The tap strips
inside the rings (`draw::tap_strip`) are strapped the same way.

`doc/layout_counts.py` reads these counts from the GDS with KLayout's Python
module and writes them to `doc/layout_counts.txt`
(`$PYTHON_EXE doc/layout_counts.py build/layout/adfbamp.gds --out doc/layout_counts.txt`,
after `make layout`). For the drawing of commit 7a5e88e:

| Count | Figure |
|---|---|
| Bounding boxes | macro 123.5 um by 341.04 um (341.05 um in its LEF), core 120.92 by 292.15 um, stage 1 96.59 by 226.36 um (over stage 2 and part of stage 3), input low-pass 118.04 by 22.93 um, bias generator 105.62 by 46.61 um, stage 2 35.59 by 33.94 um, stage 3 43.3 by 50.01 um, feedback block 43.9 by 21.3 um, load-range block 44.21 by 18.05 um, bias diode 19.88 by 4.59 um |
| Risers | 28 on 25 metal4 shapes (the ibias riser from the bias generator continues the core's), 142 via3 cuts |
| via2 groups | 212, none a single cut: 180 of 2 cuts, 27 of 4, 2 of 18, 3 of 28 |
| Farthest point of a gate from a tap of its type | nfet 4.54 um (the low-pass's MOSCAP), pfet 4.49 um (feedback block), none of 610 gates over 5 um |
| Largest gap between contacts along a tap ring | 5.74 um on the ring of stage 1's lower resistor row, whose top side opens for the chains' metal1 between the rows, 2.43 um on the upper row's, 1.59 um on stage 2's hold row ring |
| out beside ni | 2.65 um on metal4, 2.70 um on metal3, 4.77 um on metal2 at the least |
| Empty area | 18.0% of the macro in 5 um tiles with no diffusion, tap, poly, li or metal1, 4.9% outside every tap ring |

Wiring capacitance of the extractions of commit 933c0c4 (the netlists that
`signoff run` extracts for the three configurations of kind analog, every
capacitor on the net summed, coupling included):

| Net | Extracted | Largest part |
|---|---|---|
| v1 | 53.7 fF | 16.6 fF to vdd, 14.4 fF to vss, 8.4 fF to v2 |
| v2 | 109.1 fF | 70.4 fF to vdd (the gate bars of M8), 18.3 fF to out |
| vf | 10.1 fF | 4.5 fF to vss, 3.4 fF to v1 |
| nr | 5.4 fF | 2.8 fF to vdd |
| out | 101.4 fF in the macro | 28.4 fF to vdd, 27.3 fF to vss, 18.3 fF to v2 |
| rd | 1.0 fF | 0.3 fF to vdd |
| rs | 1.4 fF | 0.7 fF to vdd |
| ramp | 28.0 fF | 13.7 fF to vss, 5.8 fF to vdd, 3.1 fF to vmid |
| vmid | 19.7 fF | 6.2 fF to vss, 4.4 fF to vdd, 3.2 fF to hb |
| vn (bias) | 60.8 fF | 23.2 fF to vss, 15.7 fF to vdd, 8.7 fF to vp |
| vp (bias) | 67.1 fF | 47.1 fF to vdd, 8.7 fF to vn |
| vr (bias) | 29.7 fF | 19.1 fF to vss, 7.0 fF to vn |

The node rs left the feedback block with its new replacement current (commit
4594465), whose nodes pr and pt are not in this table.

Run M, `signoff run` on the three configurations of kind analog in the
clean-clone CI run at commit cf7bd0f (the circuit and drawing of run L),
passes DRC (Magic and KLayout), LVS and extraction on the core, the bias
generator and the macro, and the macro's LEF, and each configuration ends
SIGNOFF PASS. The rows of each block alone read core_phase_margin 69.9 deg
(ss_cold, 120 pF), bias_startup 16.4 us (ss_hot, sample 12) and top_function
0.424 mV (ff_hot), and the three planted faults of those configurations are
caught. In the bias generator the six lvt pull-ups source 100 to 330 nA over
the corners. Once the loop runs, xs5 at three times xn1's width sinks 3.6 times
the pull-ups' current at ff_cold with vst at the bench's 0.25 V off threshold
(3.5 in the worst of 30 seeds, op on the schematic), and vst settles at
9.1 mV or less in all 150 extracted runs of bias_startup.

The knee's node nk carries 15.2 fF of wiring on this drawing, because it joins
XM60 in the M8 row, XM61 in the first knee row and the diode's copies in the
n-tap row. It slows the knee, and with the v2 pull-down XM67 at 0.84/0.5, the
size that met every edge on the schematic, the extracted 100 pF fall at
ss_cold with 20 uA pushed moved back 9.07 mV. Scaled in a copy of the netlist,
nk's capacitors at a half, a quarter and a tenth gave 4.82, 2.18 and 0.76 mV,
so XM67 went to 1.68/0.5, which met every edge of the step rows
(doc/failures.rst, "The knee's hand-back with current pushed into out"). It
is now drawn as one 2.1/0.5 finger set 0.42 um below the first knee row's
line, which meets against_fall_heavy at every corner and misses
against_fall_dc_heavy at tt (doc/failures.rst, "The v2 pull-down at 2.1 um").

## Commands

| Command | What it does |
|---|---|
| `make` | draws the blocks, then runs the function, loop and step benches at tt through `signoff sim` and prints their tables, where a missed row reads "missed"; it exits 0 unless a bench cannot run or leaves a row without a figure |
| `make test` | installs the Python packages, runs the tests of the measurement scripts, the extraction, the model and the plots on every core, draws the blocks, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make deps` | installs the Python packages of `requirements.txt` and checks that ngspice, Magic, Verilator and signoff are on the path |
| `make unit` | runs pytest on every core (pytest-xdist, `-n auto`), and fails when a test fails or none ran |
| `make layout` | draws the core, the bias generator and the macro with Magic into `build/layout/` (GDS and LEF, never committed), logs in `build/layout/CELL.log` |
| `make extracted` | draws the blocks, has signoff extract Magic's flat netlists of the core and the bias generator (through `signoff/adfbamp_core.toml`, into `build/magic/`) and writes them with each group of parallel alike fingers as one instance with m and mult (`layout/merge.py`) into `build/extracted/`, the netlists that every row of `signoff/adfbamp.toml` simulates; it stops when a drawing does not match its schematic |
| `make png` | draws the blocks and renders `doc/adfbamp_core.png` and `doc/adfbamp.png` with KLayout's Python module (`$PYTHON_EXE`) |
| `make op` | the operating-point bench at every corner on the schematic, with node voltages, saturation spare of every device and the DC budget lines (replica ratio, MOSCAP threshold and margin) |
| `make model-params` | the model benches of both ranges at every corner, copying each corner's two parameter files to `model/params/` and writing `doc/model_agreement.rst` |
| `make records` | the records too long for CI, through the model from `model/params/`: settling and slew of steps in both ranges at 80 pF, 330 pF and 1 nF, the range change, and 1 ms of the reference, into `doc/model_records.txt` |
| `make plots` | the runs behind the datasheet's plots, then `doc/plots.py`, which draws them into `doc/` |
| `make figures` | the datasheet's tables outside the rows: the thd bench at tt in both ranges, and the offset benches at 0.8, 0.9 and 1.0 V with 30 seeds at tt and each range's worst corner, into `build/figures/`, printing each run's values |
| `make edges` | the 200 mV step at every corner into 80 to 330 pF (light) and 330 pF to 1 nF (heavy), and the closed-loop gain, a 50 mV step, DC load sweeps and 1 pC kicks at every corner in both ranges, into `build/edges/`, then `doc/edges.py`, which draws `doc/overshoot.png` and writes `doc/edges.txt`; not run in CI |
| `make supply-seeds` | both supply rows, supply_spread and supply_spread_heavy, at tt on 100 seeds of the extraction (`signoff sim` with `--samples 100 -j 4`, into `build/supply_seeds/`), writing each range's mean, sample sigma, mean plus 3 sigma and largest seed against the 48.7 uA design budget into `doc/supply_seeds.txt`; not run in CI |
| `make noise` | the noise bench at every corner on the extraction (`signoff sim` with `-j 2`, into `build/noise/`), then `doc/noise.py`, which draws the input-referred spectrum at tt and ss_hot into `doc/noise.png` and writes each corner's noise at 1 kHz, its 0.5 to 150 Hz band figure and the 10 kOhm source's share of that band into `doc/noise.txt`; not run in CI |
| `python3 doc/results.py --run "run A, ... at commit X"` | after `signoff run signoff/adfbamp.toml`, writes the results tables of this README and of the datasheet from the run's `build/signoff/adfbamp/spec/table.md`, and fails on a row without a figure or a row that the configuration does not hold |

`.ci/run` calls `make test`.

## Configurations

| Configuration | Kind | Judges |
|---|---|---|
| signoff/adfbamp.toml | models | every locked row and the project's rows in both load ranges, on the extractions of the core and the bias generator, and eight planted faults |
| signoff/adfbamp_core.toml | analog | the drawn core: DRC, LVS, extraction, core_phase_margin, one planted fault |
| signoff/adfbamp_bias.toml | analog | the drawn bias generator: DRC, LVS, extraction, bias_startup, two planted faults |
| signoff/adfbamp_top.toml | analog | the drawn macro: DRC, LVS, extraction, LEF, top_function |

## Blocks

Currents at tt from run A (the whole buffer) and, for the blocks, estimates
from the device currents of the op bench (run D, commit e33ada1) less the
currents freed since (doc/failures.rst, "Supply current for the divided
stage 1").

| Block | Schematic | Layout | Current at tt |
|---|---|---|---|
| adfbamp | cells/adfbamp.spice | layout/adfbamp.tcl | 42.06 uA (light), 42.05 uA (heavy) |
| adfbamp_bias | cells/adfbamp_bias.spice | layout/adfbamp_bias.tcl | about 2.4 uA including the 1 uA delivered |
| adfbamp_core | cells/adfbamp_core.spice | layout/adfbamp_core.tcl, with the bias diode in layout/adfbamp_diode.tcl | 1 uA bias diode |
| adfbamp_stage1 | cells/adfbamp_stage1.spice | layout/adfbamp_stage1.tcl | 0.23 uA (light), 0.11 uA (heavy) |
| adfbamp_stage2 | cells/adfbamp_stage2.spice | layout/adfbamp_stage2.tcl | about 2.75 uA with the clamps, the hold and the supply detector |
| adfbamp_track | cells/adfbamp_track.spice | layout/adfbamp_track.tcl | about 0.52 uA in its two fingers of M8 (XM90 262 nA, op bench, tt, schematic) and about 20 nA in the low-pass copy and its turnaround |
| adfbamp_stage3 | cells/adfbamp_stage3.spice | layout/adfbamp_stage3.tcl | 25.9 uA in M8 and its sink, about 1.9 uA in the class-AB control and 0.53 uA in the knee's two M8 fingers |
| adfbamp_fb | cells/adfbamp_fb.spice | layout/adfbamp_fb.tcl | about 8.1 uA (light), 8.3 uA (heavy) |
| adfbamp_range | cells/adfbamp_range.spice | layout/adfbamp_range.tcl | about 0.2 uA |
| adfbamp_lpf | cells/adfbamp_lpf.spice | layout/adfbamp_lpf.tcl | none |

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/fb_outer_pair_swapped.patch | the feedback block's out and inp ports are exchanged, in the core's schematic and its layout script, so the outer loop turns positive | row function_tt, signoff/adfbamp.toml |
| tests/faults/startup_never_released.patch | the bias generator's start-up sense device is drawn with fingers of 0.42 um (1.68 um in all, against 40 um), so the start-up branch never turns off | row bias_startup (999 us in every run), signoff/adfbamp_bias.toml |
| tests/faults/stage1_tail_schematic_only.patch | both stage-1 tail segments are twice as wide in the schematic as in the drawn core | `make extracted`, which writes the netlist that the rows simulate only for a drawing that matches its schematic, and stops with "the layout does not match the schematic" (a command fault of signoff/adfbamp.toml) |
| tests/faults/release_gates_on_vss.patch | the gates of stage 1's release devices are tied to vss in the schematic and the layout, so stage 1 never gives up below the input range | row powerup_overshoot (669 mV at ss_cold, 1 us into 80 pF), signoff/adfbamp.toml |
| tests/faults/classab_sink_from_replica.patch | the class-AB control's na line across stage 3's third knee row runs on to the v2 riser, in the layout and the schematic, so the sink copies the replica's side of the subtraction and holds out near vss | row function_tt, signoff/adfbamp.toml |
| tests/faults/knee_boost_gate_on_vss.patch | the gate of the deep boost's mirror XM79 is on vss, in the layout and the schematic, so only the square-law boost reaches the sink, which peaks at 3.06 (ss_cold) to 4.99 (ff_hot) times the quiescent current | row classab_sink, signoff/adfbamp.toml |
| tests/faults/track_copy_gate_on_vdd.patch | the gate of the tracking ceiling's XM96 is on vdd instead of out, in the schematic and the layout, so the low-pass copy never reaches nfx and the fixed ceiling alone decides the rising clamp | row dcload_draw (9.80 mV at ss_cold into 100 pF with 20 uA drawn), signoff/adfbamp.toml |
| tests/faults/heavy_unconnected.patch | the range block's, stage 2's and stage 3's heavy inputs are cut from the core's heavy port, in the core's schematic and its layout script (the riser from the range block's pad to the heavy track left out), so the buffer stays in the light range whatever the pin does | row range_proof, signoff/adfbamp.toml (every heavy bench then withholds its figures) |
| tests/faults/dropout_gate_on_nh.patch | the drop-out device XM62 has its gate on nh instead of nd, in the schematic and the layout script, so the stage-2 hold stays asserted and out sits at 0 V | row function_tt, signoff/adfbamp.toml |
| tests/faults/moscap_gate_open.patch | the riser from the MOSCAP's gate pad to v1 is left out of the layout script | lvs, signoff/adfbamp_core.toml |
| tests/faults/bias_segment_bypassed.patch | a resistor bridge of the bias generator is drawn one pad too far, which bypasses a segment | lvs, signoff/adfbamp_bias.toml |

## Tools

- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic 8.3 with the kit's device generators, for the layout; `signoff` runs
  Magic's and KLayout's DRC, netgen's LVS and Magic's extraction.
- KLayout's Python module (`$PYTHON_EXE`), for the pictures of the layout and
  its counts (`doc/layout_counts.py`) only.
- Verilator 5.046 with `--binary --timing`, for the model.
- Python 3.11 with numpy, pytest, pytest-xdist and matplotlib (installed by
  `make deps`, which `make test` runs, from `requirements.txt`; pytest-xdist
  spreads the tests over every core and matplotlib draws the datasheet's
  plots). The project's own Python is one package, `src/adfbamp_sim`: the netlist
  reader and ngspice runner, the measurements, the local-loop bench, the model's
  extraction, its Verilator runs, records and agreement table, the plots, and
  the supply current's spread over seeds. Every command script puts its own
  checkout's `src/` first on the path, and `pytest.ini` does the same for
  `tests/`, so nothing is installed for it and two checkouts (or a copy that
  `signoff run` makes for a planted fault) never run each other's code. Under
  `signoff`, a bench whose package does not come from the checkout that it was
  started in stops with an error (`tests/test_checkout.py`).
- `signoff`, the project's sign-off. It runs the benches at every corner and
  with fixed-seed mismatch and holds each figure to the specification. Only a
  last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.

Develop one bench at one corner with
`signoff sim signoff/adfbamp.toml BENCH --corner tt`.

The benches that start from the operating point include
`benches/nodeset.spice`, starting guesses for the buffer's main nodes, so that
Newton converges in about 30 iterations instead of ngspice's gmin stepping; the
point found is the circuit's own, and each bench still checks it.
