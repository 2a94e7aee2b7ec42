adfbamp datasheet
=================

adfbamp is a three-stage unity-gain buffer for SKY130 that holds the
mid-supply reference and electrode bias of a wearable biopotential chip. It
drives 80 to 330 pF in its light range and 330 pF to 1 nF in its heavy range,
selected by the static input heavy, from a 1.62 to 1.98 V supply between 0 and
85 C. With its bias generator it draws 42.06 uA at tt in the light range and
42.05 uA in the heavy range (76 uW at 1.8 V). One nfet_01v8 MOSCAP of 0.85 pF,
in series with a differential feedback block, compensates all three stages.
The circuit is the reversed nested Miller variant of Multi-stage CMOS amplifier
frequency compensation using a single MOSCAP (Section 2), carried from 0.18 um
CMOS at 545 uW to SKY130 at under a sixth of that power, with a class-AB
output stage. Every block is built from the PDK's devices, there is no trim,
and the whole buffer is drawn in Magic as one macro.

Results
-------

Each figure is the worst over the five corners below and, where the row names
them, over the loads and 30 fixed mismatch seeds. Every figure is from the
C-only extraction of the drawn core and bias generator, in run L below, except
model_ugb and heavy_model_ugb, whose benches build the real-number model from
each stage's schematic and set it against that extraction. The rows under
"Rows of the project" are the project's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - FETs
     - Poly sheet and capacitors
     - vdd
     - Temperature
   * - tt
     - tt
     - typical
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss
     - high
     - 1.62 V
     - 0 C
   * - ss_hot
     - ss
     - high
     - 1.62 V
     - 85 C
   * - ff_cold
     - ff
     - high
     - 1.98 V
     - 0 C
   * - ff_hot
     - ff
     - low
     - 1.98 V
     - 85 C

ff_cold pairs the fast FETs with the high poly sheet. On silicon the poly sheet
does not follow the FETs, and this pairing makes a current that a FET draws
from vdd largest against the bias current, which follows n UT ln(K)/R. The
stage-2 hold and the bias generator's start-up sense, which must tell the
running bias from its absence, have their least margin there (table in
"Outside the input range"), and the earlier circuit's stage-2 hold stayed
asserted at this corner, with out at 0 V (doc/failures.rst, "Hold and start-up
sense with fast FETs and high poly"). ff_hot keeps the highest currents and
leakage.

.. results: written by doc/results.py, do not edit by hand

Every figure below comes from run L (signoff run signoff/adfbamp.toml at commit 1a4495f, extracted).

Light range, heavy low:

.. list-table::
   :header-rows: 1

   * - Row
     - Name
     - Limit
     - Worst
     - Where
     - Status
   * - Open-loop DC gain
     - dc_gain
     - at least 90
     - 128.04 dB
     - ff_hot cload=100p
     - met
   * - Unity-gain bandwidth into 100 pF
     - ugb
     - at least 200
     - 204.6 kHz
     - ff_cold cload=100p
     - met
   * - Phase margin, 80 to 120 pF
     - phase_margin
     - at least 55
     - 69.921 deg
     - ss_cold cload=120p
     - met
   * - Gain margin of the same loop, worst phase crossing of -180 deg up to 1 GHz, 80 to 120 pF
     - gain_margin
     - at least 10
     - 10.434 dB
     - ss_cold cload=80p
     - met
   * - Supply current including bias
     - supply_current
     - at most 50
     - 43.938 uA
     - tt
     - met
   * - 200 mV step into 100 pF, settling to 0.1%
     - settling
     - at most 20
     - 5.0705 us
     - ss_hot cload=100p
     - met
   * - Wrong-way output excursion on a 200 mV step (0.1% of the step)
     - no_reversal
     - at most 0.2
     - 0 mV
     - tt cload=100p
     - met
   * - Peak-to-peak of the feedback-block output in the last 5 us before each edge (no loop left oscillating)
     - quiet
     - at most 1
     - 0.023946 mV
     - ff_hot cload=100p
     - met
   * - Phase margin with every loop cut at once at the stage-2 gate, so the Miller loops through the MOSCAP are judged too, 80 to 120 pF
     - local_phase_margin
     - at least 30
     - 33.332 deg
     - ff_hot cload=80p
     - met
   * - Gain margin of the same cut, at every phase crossing of -180 deg where the loop gain is below 1, 80 to 120 pF
     - local_gain_margin
     - at least 10
     - 21.257 dB
     - ff_hot cload=80p
     - met
   * - Untrimmed input offset, mean and 3 sigma, 0.8 to 1.0 V
     - offset
     - at least -12, at most 12
     - -2.7682 mV
     - ff_hot vin=0.8, 3sigma of 30 samples
     - met
   * - Bias start-up from a 10 us supply ramp, under mismatch
     - startup
     - at most 20
     - 16.212 us
     - ss_hot sample 7
     - met
   * - Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V, typical
     - function_tt
     - at most 12
     - 0.076185 mV
     - tt
     - met
   * - Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V
     - function
     - at most 12
     - 0.4243 mV
     - ff_hot
     - met
   * - Real-number model against transistors, unity-gain bandwidth
     - model_ugb
     - at most 15
     - 0.54566 %
     - tt
     - met on the schematic
   * - Input noise at 1 kHz, from .noise
     - noise
     - at most 150
     - 129.53 nV/rtHz
     - ss_hot
     - met (stretch)
   * - Supply rejection at DC
     - psrr
     - at least 60
     - 58.051 dB
     - ss_cold
     - missed (stretch)
   * - Phase margin in the light range, 220 and 330 pF
     - mid_phase_margin
     - at least 55
     - 55.323 deg
     - ss_cold cload=330p
     - met
   * - Gain margin in the light range, 220 and 330 pF
     - mid_gain_margin
     - at least 10
     - 10.3 dB
     - ss_cold cload=330p
     - met
   * - Local loop phase margin, cut at the stage-2 gate, light range, 220 and 330 pF
     - mid_local_phase_margin
     - at least 30
     - 61.071 deg
     - ff_hot cload=220p
     - met
   * - Local loop gain margin, same cut, light range, 220 and 330 pF
     - mid_local_gain_margin
     - at least 10
     - 21.92 dB
     - ff_hot cload=220p
     - met
   * - 200 mV step into 330 pF, light range, settling to 0.1%
     - mid_settling
     - at most 20
     - 5.2164 us
     - ss_hot cload=330p
     - met
   * - Wrong-way output excursion on a 200 mV step into 330 pF, light range
     - mid_no_reversal
     - at most 0.2
     - 2.81e-06 mV
     - ss_hot cload=330p
     - met

Heavy range, heavy high:

.. list-table::
   :header-rows: 1

   * - Row
     - Name
     - Limit
     - Worst
     - Where
     - Status
   * - Open-loop DC gain, heavy range, 1 nF
     - heavy_dc_gain
     - at least 90
     - 127.97 dB
     - ff_hot cload=1n heavy=1
     - met
   * - Phase margin, heavy range, 330 pF to 1 nF
     - heavy_phase_margin
     - at least 55
     - 60.567 deg
     - ss_cold cload=1n heavy=1
     - met
   * - Gain margin, heavy range, 330 pF to 1 nF
     - heavy_gain_margin
     - at least 10
     - 11.118 dB
     - ss_cold cload=1n heavy=1
     - met
   * - Local loop phase margin, cut at the stage-2 gate, heavy range, 330 pF to 1 nF
     - heavy_local_phase_margin
     - at least 30
     - 41.182 deg
     - ff_hot cload=330p heavy=1
     - met
   * - Local loop gain margin, same cut, heavy range, 330 pF to 1 nF
     - heavy_local_gain_margin
     - at least 10
     - 29.294 dB
     - ff_hot cload=330p heavy=1
     - met
   * - 200 mV step into 1 nF, heavy range, settling to 0.1%
     - heavy_settling
     - at most 20
     - 8.8471 us
     - ss_hot cload=1n heavy=1
     - met
   * - Wrong-way output excursion on a 200 mV step into 1 nF, heavy range
     - heavy_no_reversal
     - at most 0.2
     - 0.00012601 mV
     - ss_cold cload=1n heavy=1
     - met
   * - Peak-to-peak of the feedback-block output before each edge, heavy range, 330 pF and 1 nF
     - heavy_quiet
     - at most 1
     - 0.075326 mV
     - ss_hot cload=1n heavy=1
     - met
   * - Supply current including bias, heavy range, into 1 nF
     - heavy_supply_current
     - at most 50
     - 43.322 uA
     - tt cload=1n heavy=1
     - met
   * - Whole buffer from power-up, output error at 0.8, 0.9 and 1.0 V, heavy range, into 1 nF
     - heavy_function
     - at most 12
     - 1.5692 mV
     - ff_hot cload=1n heavy=1
     - met
   * - Untrimmed input offset, mean and 3 sigma, heavy range, 0.9 V, into 1 nF
     - heavy_offset
     - at least -12, at most 12
     - -5.3111 mV
     - ff_cold cload=1n heavy=1 vin=0.9, 3sigma of 30 samples
     - met
   * - Real-number model against transistors, unity-gain bandwidth, heavy range, 1 nF
     - heavy_model_ugb
     - at most 15
     - 0.36694 %
     - tt cload=1n heavy=1
     - met on the schematic

Rows of the project, both ranges:

.. list-table::
   :header-rows: 1

   * - Row
     - Name
     - Limit
     - Worst
     - Where
     - Status
   * - Output peak-to-peak over the last 20 us of a 50 us hold of inp below its range
     - hold_quiet
     - at most 10
     - 0.00094597 mV
     - ss_cold cload=80p vhold=0.7
     - met
   * - Time for out to come back within 0.9 mV of its level before the hold after inp returns to 0.9 V from a hold below its range
     - hold_recovery
     - at most 20
     - 4.7967 us
     - ss_cold cload=120p vhold=0.5
     - met
   * - Output peak-to-peak over the last 20 us of a 50 us hold of inp above its range, up to vdd
     - hold_high_quiet
     - at most 10
     - 3.0439 mV
     - ss_cold cload=80p vhold=1.5
     - met
   * - Time for out to come back within 0.9 mV of its level before the hold after inp returns to 0.9 V from a hold above its range
     - hold_high_recovery
     - at most 20
     - 4.0513 us
     - ff_cold cload=80p vhold=1.98
     - met
   * - Output peak-to-peak over the last 20 us of a 50 us hold of inp outside its range, heavy range
     - hold_quiet_heavy
     - at most 10
     - 0.3867 mV
     - ss_cold cload=1n heavy=1 vhold=0.5
     - met
   * - Time for out to come back within 0.9 mV of its level before the hold after a hold outside its range, heavy range
     - hold_recovery_heavy
     - at most 20
     - 17.838 us
     - ff_cold cload=1n heavy=1 vhold=1.98
     - met
   * - 1 ms supply ramp, inp at vdd/2 through 10 kOhm: total variation of out beyond its net change from vdd = 0.9 V
     - ramp_monotonic
     - at most 20
     - 9.9656 mV
     - ff_hot cload=80p
     - met
   * - 1 ms supply ramp: the largest supply current
     - ramp_current
     - at most 100
     - 79.121 uA
     - ff_hot cload=120p
     - met
   * - 1 ms supply ramp, heavy range: total variation of out beyond its net change from vdd = 0.9 V
     - ramp_monotonic_heavy
     - at most 20
     - 0.68512 mV
     - ss_cold cload=330p heavy=1
     - met
   * - 1 ms supply ramp, heavy range: the largest supply current
     - ramp_current_heavy
     - at most 100
     - 82.626 uA
     - ff_hot cload=330p heavy=1
     - met
   * - v1 and vf beyond vdd or vss through a 1 or 10 us power-up
     - powerup_rails
     - at most 300
     - 105.05 mV
     - ff_cold cload=80p tramp=1u
     - met
   * - out above inp from the supply's rise through 0.95 V, 1 or 10 us power-up
     - powerup_overshoot
     - at most 50
     - 40.744 mV
     - ss_hot cload=80p tramp=1u
     - met
   * - v1 and vf beyond the rails through a 1 or 10 us power-up, heavy range
     - powerup_rails_heavy
     - at most 300
     - 104.25 mV
     - ff_cold cload=330p heavy=1 tramp=1u
     - met
   * - out above inp after a 1 or 10 us power-up, heavy range
     - powerup_overshoot_heavy
     - at most 50
     - 19.15 mV
     - ss_cold cload=1n heavy=1 tramp=1u
     - met
   * - v1 and vf beyond the rails through a brown-out to 0.9 V for 100 us with a 10 us return, from the operating point
     - brownout_rails
     - at most 300
     - 8.9146 mV
     - ss_cold cload=80p
     - met
   * - out above inp from the supply's return through 0.95 V after a brown-out to 0.9 V
     - brownout_overshoot
     - at most 50
     - 24.772 mV
     - ss_cold cload=80p
     - met
   * - v1 and vf beyond the rails through a brown-out to 0.9 V, heavy range
     - brownout_rails_heavy
     - at most 300
     - 27.509 mV
     - ff_cold cload=1n heavy=1
     - met
   * - out above inp after a brown-out to 0.9 V, heavy range
     - brownout_overshoot_heavy
     - at most 50
     - 41.444 mV
     - ff_cold cload=1n heavy=1
     - met
   * - Unity-gain bandwidth with heavy high over that with heavy low, 1 nF
     - range_proof
     - at most 0.75
     - 0.66761
     - ss_cold cload=1n heavy=1
     - met
   * - Largest move of out from its settled level after heavy is toggled, either way, 330 pF
     - range_glitch
     - at most 10
     - 4.1306 mV
     - ff_hot cload=330p
     - met
   * - Time from each heavy edge for out to come back within 0.9 mV of its new settled level
     - range_recovery
     - at most 20
     - 12.747 us
     - ff_cold cload=330p
     - met
   * - Supply current including bias, mean plus three sigma of 30 seeds at tt, where the specification takes it, into 100 pF
     - supply_spread
     - at most 50
     - 49.225 uA
     - tt cload=100p, 3sigma of 30 samples
     - met
   * - Supply current including bias, mean plus three sigma of 30 seeds at tt, where the specification takes it, heavy range, into 1 nF
     - supply_spread_heavy
     - at most 50
     - 48.799 uA
     - tt cload=1n heavy=1, 3sigma of 30 samples
     - met
   * - Ramp of the range block past vmid on the side that heavy selects, every one of 30 seeds, light range, into 100 pF
     - range_side
     - at least 160
     - 353.32 mV
     - ss_hot cload=100p sample 4
     - met
   * - Ramp of the range block past vmid on the side that heavy selects, every one of 30 seeds, heavy range, into 1 nF
     - range_side_heavy
     - at least 160
     - 219.41 mV
     - ff_hot cload=1n heavy=1 sample 14
     - met
   * - Overshoot of a 200 mV rising step with a 1 us edge, light range
     - overshoot_rise
     - at most 20
     - 0.70015 mV
     - ff_cold cload=330p
     - met
   * - Overshoot of a 200 mV falling step with a 1 us edge, light range
     - overshoot_fall
     - at most 20
     - 8.7567 mV
     - ss_hot cload=330p
     - met
   * - Overshoot of a 200 mV rising step with a 1 us edge, heavy range
     - overshoot_rise_heavy
     - at most 20
     - 7.8833 mV
     - ff_hot cload=1n heavy=1
     - met
   * - Overshoot of a 200 mV falling step with a 1 us edge, heavy range
     - overshoot_fall_heavy
     - at most 20
     - 10.87 mV
     - ss_hot cload=1n heavy=1
     - met
   * - Largest move against the edge before out first reaches its level, 200 mV rising step, light range
     - against_rise
     - at most 1
     - 0.24235 mV
     - ss_cold cload=330p
     - met
   * - Largest move against the edge before out first reaches its level, 200 mV falling step, light range
     - against_fall
     - at most 1
     - 0.0047502 mV
     - ff_hot cload=220p
     - met
   * - Largest move against the edge before out first reaches its level, 200 mV rising step, heavy range
     - against_rise_heavy
     - at most 1
     - 0.00012601 mV
     - ss_cold cload=1n heavy=1
     - met
   * - Largest move against the edge before out first reaches its level, 200 mV falling step, heavy range
     - against_fall_heavy
     - at most 1
     - 2.8772 mV
     - ss_cold cload=330p heavy=1
     - missed
   * - Overshoot of a 200 mV rising step with 20 uA pushed into out or drawn from it, light range
     - overshoot_rise_dc
     - at most 20
     - 9.3797 mV
     - ff_cold cload=330p ipush=-20u
     - met
   * - Overshoot of a 200 mV falling step with 20 uA pushed into out or drawn from it, light range
     - overshoot_fall_dc
     - at most 20
     - 17.506 mV
     - ss_cold cload=330p ipush=-20u
     - met
   * - Largest move against a 200 mV rising step with 20 uA pushed into out or drawn from it, light range
     - against_rise_dc
     - at most 1
     - 0.003467 mV
     - tt cload=100p ipush=-20u
     - met
   * - Largest move against a 200 mV falling step with 20 uA pushed into out or drawn from it, light range
     - against_fall_dc
     - at most 1
     - 0.012468 mV
     - ss_cold cload=100p ipush=20u
     - met
   * - Overshoot of a 200 mV rising step with 5 to 20 uA pushed into out, 80 pF
     - overshoot_rise_pushed
     - at most 20
     - 0.0053609 mV
     - ss_cold cload=80p ipush=5u
     - met
   * - Overshoot of a 200 mV falling step with 5 to 20 uA pushed into out, 80 pF
     - overshoot_fall_pushed
     - at most 20
     - 0.0030374 mV
     - ss_cold cload=80p ipush=10u
     - met
   * - Largest move against a 200 mV rising step with 5 to 20 uA pushed into out, 80 pF
     - against_rise_pushed
     - at most 1
     - 0.0066483 mV
     - ff_cold cload=80p ipush=10u
     - met
   * - Largest move against a 200 mV falling step with 5 to 20 uA pushed into out, 80 pF
     - against_fall_pushed
     - at most 1
     - 0.028853 mV
     - ss_cold cload=80p ipush=20u
     - met
   * - Overshoot of a 200 mV rising step with 20 uA pushed into out or drawn from it, heavy range
     - overshoot_rise_dc_heavy
     - at most 20
     - 15.137 mV
     - ss_cold cload=1n heavy=1 ipush=-20u
     - met
   * - Overshoot of a 200 mV falling step with 20 uA pushed into out or drawn from it, heavy range
     - overshoot_fall_dc_heavy
     - at most 20
     - 12.935 mV
     - ss_hot cload=1n heavy=1 ipush=-20u
     - met
   * - Largest move against a 200 mV rising step with 20 uA pushed into out or drawn from it, heavy range
     - against_rise_dc_heavy
     - at most 1
     - 0.00051707 mV
     - ss_cold cload=1n heavy=1 ipush=-20u
     - met
   * - Largest move against a 200 mV falling step with 20 uA pushed into out or drawn from it, heavy range
     - against_fall_dc_heavy
     - at most 1
     - 0 mV
     - tt cload=1n heavy=1 ipush=20u
     - met
   * - Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA drawn from out, light range, 100 pF
     - dcload_draw
     - at most 0.1
     - 0.0020361 mV
     - ff_hot cload=100p
     - met
   * - Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA pushed into out, light range, 100 pF
     - dcload_push
     - at most 0.1
     - 0.0018051 mV
     - ff_hot cload=100p
     - met
   * - Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA drawn from out, heavy range, 1 nF
     - dcload_draw_heavy
     - at most 0.1
     - 0.0021037 mV
     - ff_hot cload=1n heavy=1
     - met
   * - Largest move of out from its unloaded level over the last 10 us of 80 us with 20 uA pushed into out, heavy range, 1 nF
     - dcload_push_heavy
     - at most 0.1
     - 0.0020724 mV
     - ss_cold cload=1n heavy=1
     - met
   * - Peak sink current over the quiescent output current, inp falling from 0.9 to 0.2 V into 2 nF while out stays above 0.35 V
     - classab_sink
     - at least 5
     - 6.0981
     - ss_cold
     - met

.. end of results

The settling rows are judged at 100 pF, 330 pF and 1 nF. At 120 pF, as an extra
figure, a 200 mV step settles in 3.53 us at worst (ss_hot, step bench of run
A).

Every row is met except against_fall_heavy (2.8772 mV against 1 mV, ss_cold
into 330 pF) and the supply-rejection stretch row psrr (58.051 dB against
60 dB, ss_cold), which stand in signoff/pending with their attempts
(doc/failures.rst, "The v2 pull-down at 2.1 um", "Range proof under mismatch"
and "Rows the drawn division still misses"). The model rows model_ugb and
heavy_model_ugb were not measured in run A, whose model benches predate the model's readings of the divided stage; run C
gives them. The step rows judge the 200 mV step at 80, 100, 120, 150, 220
and 330 pF in the light range and at 330 pF and 1 nF in the heavy range, with
20 uA pushed into out or drawn from it at 100 and 330 pF and at 1 nF, and with
5, 10 and 20 uA pushed at 80 pF. Each edge's overshoot is held to 20 mV and
its largest move against its own direction, before out first reaches its
level, to 1 mV, so that an edge that chatters cannot pass on its overshoot
alone. The light range's edges used to overshoot by up to 22.5 mV at the rows'
loads and 34.6 mV between them (extracted, commit fbf706e), from the closed
loop's own peaking through inp's path into the feedback block. The input
low-pass ahead of both pairs (Input low-pass, below) removes that path's peak
and leaves the loop gain as it was. Between the rows' points one case of the
150 runs of doc/failures.rst ("The knee's hand-back with current pushed into
out") reads over 1 mV: 1.01 mV back at ss_cold into 220 pF with 10 uA pushed.

The class-AB sink reaches 6.16 (ss_cold) to 12.90 (ff_cold) times its quiescent current (classab_sink),
where the linear subtraction alone stopped at 1.56 to 1.71. Below a knee near
7.5 uA in M8 the boost's gain rises from zero as M8 falls, a square law of the
deficit and, once M8 is off, a deep boost, while a falling clamp feeds twice
the deficit into v1 and a pull-down on v2 holds M8 below the knee as out slews
(Class-AB output and the load range, below). The recovery from a hold is taken
within 0.9 mV of out's own level over the microsecond before the hold, as
range_recovery takes its level, and into 1 nF it takes 18.6 us at most
(hold_recovery_heavy). The attempts are recorded in doc/failures.rst ("A
class-AB sink of five times its quiescent current", "Edges between the rows'
loads and the closed loop's peaking", "The knee's hand-back with current pushed
into out"), the earlier ones of the hold recovery in "Slew into 1 nF after a
hold".

Supply current with the bias generator, from the function benches of run A at
0.9 V of input (light range into 100 pF, heavy range into 1 nF), and under
mismatch at tt from the 30 seeds of bench supply_mc in the same run. The
specification holds it at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Light range
     - Heavy range
   * - tt
     - 42.06 uA
     - 42.05 uA
   * - ss_cold
     - 32.51 uA
     - 32.51 uA
   * - ss_hot
     - 40.99 uA
     - 41.06 uA
   * - ff_cold
     - 35.98 uA
     - 35.93 uA
   * - ff_hot
     - 58.77 uA
     - 58.62 uA
   * - tt, 30 seeds: mean, sigma, mean plus 3 sigma
     - 42.43, 1.18, 45.96 uA
     - 42.46, 1.23, 46.16 uA
   * - tt, 100 seeds: mean, sigma, mean plus 3 sigma (run I)
     - 42.45, 1.38, 46.60 uA
     - 42.48, 1.43, 46.76 uA

No seed passes 46.0 uA (45.67 uA at most in the light range and 45.92 uA in
the heavy range, seed 29 of both runs). Mean plus 3 sigma is held by rows
supply_spread and supply_spread_heavy against 50 uA, and the design keeps it
within 48.7 uA over 100 seeds in both ranges (run I), because the standard
error of the 30 seeds' estimate is about 0.65 uA. The spread left is set
mostly by devices that every current shares: the bias generator's lvt mirror,
the two 1/1 replica fingers of M8, which must stay whole fingers of it, and
the core's bias diode (doc/failures.rst, "Supply current under mismatch").

The supply was 43.92 uA at tt (commit e33ada1) before four changes freed
1.94 uA for a larger stage-1 tail: the class-AB remainder mirror at half its
branch current (0.66 uA), the drop-out detector at half a unit (0.25 uA), the
sink floor at ten units instead of twelve (0.62 uA) and the feedback block's
replacement current steered off in the light range at the ramp's crossing
(0.40 uA). doc/failures.rst ("Supply current for the divided stage 1") gives
each change's cost.

Harmonic distortion at tt, inp a 1 kHz sine of 0.9 +- 0.1 V through 10 kOhm
(bench thd, run G). Harmonics 2 to 7 are fitted over the second and third
periods after power-up, and the THD sums them against the fundamental. The
same fit reads -143 dB on inp itself.

.. list-table::
   :header-rows: 1

   * - Range
     - Load
     - THD
     - H2
     - H3
     - Fundamental at out
   * - Light
     - 100 pF
     - -65.9 dB
     - -66.6 dBc
     - -74.4 dBc
     - 100.1 mV
   * - Heavy
     - 1 nF
     - -67.2 dB
     - -67.9 dBc
     - -75.6 dBc
     - 100.1 mV

The second harmonic sets the THD in both ranges. It follows the bend of the
offset at the bottom of the input range, which the design review traces to the
leak of stage 1's release devices at 0.8 V. At tt the mean offset moves by
0.20 mV (light) and 0.17 mV (heavy) from 0.9 to 0.8 V but by 0.01 mV or
less from 0.9 to 1.0 V (table below). A parabola through the three mean
offsets at tt gives H2 of -66.5 dBc (light) and -67.4 dBc (heavy) on this
swing, against -66.6 and -67.9 dBc fitted, so that bend accounts for most of
the second harmonic.

Input offset at each input level, as the mean and 3 sigma about it of 30 fixed
mismatch seeds at the operating point (benches offset and offset_heavy, run G).
The light range runs into 100 pF and the heavy range into 1 nF. Besides tt,
both ranges run at ff_hot, where each range's offset row is worst in run A.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - 0.8 V
     - 0.9 V
     - 1.0 V
   * - Light, 100 pF
     - tt
     - -0.55 +- 5.42 mV
     - -0.35 +- 5.37 mV
     - -0.34 +- 5.34 mV
   * - Light, 100 pF
     - ff_hot
     - -0.80 +- 5.60 mV
     - -0.59 +- 5.55 mV
     - -0.57 +- 5.52 mV
   * - Heavy, 1 nF
     - tt
     - 0.03 +- 5.51 mV
     - 0.20 +- 5.47 mV
     - 0.20 +- 5.44 mV
   * - Heavy, 1 nF
     - ff_hot
     - 0.76 +- 5.70 mV
     - 0.92 +- 5.65 mV
     - 0.92 +- 5.62 mV

The worst of mean and 3 sigma is 6.40 mV in the light range (ff_hot, 0.8 V,
the figure of row offset in run A) and 6.58 mV in the heavy range (ff_hot,
0.9 V, the figure of row heavy_offset).

The runs:

- Run A: ``signoff run signoff/adfbamp.toml`` at commit 5266cba, whole. Its
  spec check ran every row above on the extractions of the drawn core and bias
  generator, each written with its parallel alike fingers merged (``make
  extracted``), with the top level from ``cells/adfbamp.spice``. It passed 74 of
  79 items: the three heavy-range rows and the stretch row psrr above missed,
  and model_ugb and heavy_model_ugb gave no figure, because the model's
  extraction of that commit could not yet read the divided stage (it was
  mended afterwards, and run C measures them). Its fault check caught all seven
  planted faults, the run ended SIGNOFF FAIL on the spec check, and it took
  26.5 min wall and 113 CPU-min beside trial runs on the same cores. The
  commits after it change the model's extraction and the documents, not the
  circuit or the drawing. The start-up row runs the bias generator alone into
  the core's bias diode, the offset rows read the operating point, and the
  held-input and brown-out rows start from it. The starting guesses of
  benches/nodeset.spice were compared at commit 1f19130 only, where the offset
  benches at tt read within 1.6 uV of the same benches without them on all
  120 runs of both ranges. That comparison was not repeated on this circuit.
- Run M: ``.ci/run`` on a clean clone of commit cf7bd0f (the circuit and
  drawing of run L) with an empty HOME, which exited 0 in 20.8 min wall and
  127 CPU-min. Its spec check of signoff/adfbamp.toml gave the same table as
  run L and ended SIGNOFF OPEN on against_fall_heavy, its fault check caught
  all eight faults, and signoff/adfbamp_core.toml, adfbamp_bias.toml and
  adfbamp_top.toml ended SIGNOFF PASS (core_phase_margin 69.9 deg at ss_cold,
  bias_startup 16.4 us at ss_hot, top_function 0.424 mV at ff_hot).
- Run L: ``signoff run signoff/adfbamp.toml`` at commit 1a4495f, whole, on the
  extractions of the drawn core (with the tracking block adfbamp_track and the
  heavy range's dead-zone segment XMD2) and bias generator. Its spec check
  missed against_fall_heavy and the stretch row psrr, met every other row, and
  flagged the five rows of signoff/pending under which nothing failed any more,
  which were then removed. It caught all eight planted faults and took 14.3 min
  wall and 96 CPU-min. The results tables above are
  its figures. Runs A and C to K below describe earlier circuits and were not
  rerun on this one.
- Run B: ``signoff run`` on signoff/adfbamp_core.toml, adfbamp_bias.toml and
  adfbamp_top.toml in the clean-clone run of ``.ci/run`` at commit 2de9de5,
  whose circuit and drawing are those of run A: DRC (Magic and KLayout), LVS,
  extraction and the row of each drawn block alone, the macro's LEF and the
  three planted faults of those configurations. Each ended SIGNOFF PASS, with
  core_phase_margin 69.98 deg (ss_cold, 120 pF), bias_startup 16.41 us (ss_hot,
  sample 12) and top_function 0.430 mV (ff_hot). The same CI run repeated run
  A's spec check with the same figures, and the model rows, which ended met,
  and ended SIGNOFF OPEN on the three pending rows.
- Run C: ``make model-params`` on the circuit and drawing of run A (commit
  5266cba) with the model's extraction of commit b8e03a9, the model benches of
  both ranges at every corner, with their runs in build/model (light and
  heavy).
- Run K: ``make noise`` on the circuit and drawing of run A, the noise bench
  at every corner on the extraction (doc/noise.txt and doc/noise.png).
- Run D: ``make plots`` at commit e14d820, whose circuit and drawing are those
  of commit e33ada1, the runs behind the plots of both load ranges below and
  the operating points, with its runs in build/plots, one folder a bench.
- Run E: ``make records`` with the parameter files of run C, the long records
  through the model (Real-number model, below).
- Run F: ``make figures`` at commit e14d820, on the circuit and drawing of
  commit e33ada1: bench classab at every corner (``build/figures/classab``),
  supply_step at tt, ss_cold and ff_hot (``build/figures/supply_step``), loop
  at 1 nF with heavy low at every corner (``build/figures/loop_light_1n``) and
  local_heavy at 80 pF at every corner (``build/figures/local_heavy_80p``).
- Run G: the same ``make figures`` run: the distortion at tt in both ranges
  and the offset at 0.8, 0.9 and 1.0 V at tt and ff_hot, with its runs in
  build/figures (thd_light, thd_heavy, offset and offset_heavy).
- Run H: ``signoff sim signoff/adfbamp.toml op`` on the schematic at every
  corner in both ranges, nominal (``--at heavy=0,1``) and with 30 mismatch
  seeds (``--samples 30``), on the circuit of commit 7b7bf34: the operating
  points, the steering splits and the detector margins.
- Run I: ``make supply-seeds`` at commit 7b7bf34, before the divided stage 1
  and not rerun on it (run A's supply_spread rows cover 30 seeds), both supply rows on 100
  seeds at tt on the extraction (doc/supply_seeds.txt).
- Run J: the commands of ``make edges`` at commit 7b7bf34 on the extraction,
  with their runs in build/edges: the 200 mV step at every corner into 80 to
  330 pF and 330 pF to 1 nF, and benches closed, step_small, dcload and kick
  at every corner in both ranges (doc/edges.txt, doc/overshoot.png). The
  light range's steps ran before ``--at ipush=0`` was added to the target, so
  signoff sim also ran the rows' DC currents (5, 10 and 20 uA pushed, 20 uA
  drawn) at every one of those loads, 150 runs in all.

Runs D, F and G were not repeated on the circuits of commits 47abfe2 and
7b7bf34, so their plots and tables describe the circuit of commit e33ada1,
whose supply was 1.94 uA higher and which had neither the input low-pass nor
the soft hand-back.

Application
-----------

The buffer is used in unity gain, with inn tied to out. The reference
divider drives inp through up to 10 kOhm, and out drives 80 to 330 pF to
ground with heavy low, or 330 pF to 1 nF with heavy high. The bias generator
inside the macro needs no external part. The macro's pins, layers and files
are in the README (Integration).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, any ramp from 1 us to 1 ms
   * - vss
     - supply
     - ground, also the substrate
   * - inp
     - input
     - 0.8 to 1.0 V, through up to 10 kOhm, edges of 1 us or slower
   * - inn
     - input
     - tied to out
   * - out
     - output
     - 80 to 330 pF (heavy low) or 330 pF to 1 nF (heavy high) to ground
   * - heavy
     - input
     - static CMOS level: vdd selects the heavy range, vss or open the light
       range. Once the bias runs, an open pin is held at vss by a pull-down
       of 53 nA (ss_cold) to 115 nA (ff_hot) with the pin at 0.6 V (op, run H)

The bias generator is a beta multiplier (K = 4, weak inversion, res_high_po)
with an lvt pfet mirror and a bounded start-up branch. It delivers 1.01 uA at
tt (0.80 to 1.37 uA over the corners) into one NMOS diode in the core, which
sets every tail and sink. The table gives the currents at tt that the runs
print: the supply from run A and the block currents from the op bench of run
H, on the schematic in the light range. No bench prints the shares of the
other blocks, and the estimates that were made from the device currents of the
earlier circuit were not redone, so they are left out.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Role of its current
   * - Whole buffer
     - 42.06 uA light, 42.05 uA heavy (run A, function benches)
     - the supply, bias generator included
   * - Bias generator, into the core's bias diode
     - 1.01 uA
     - sets every other current, so they follow n UT ln(K)/R
   * - Stage 1, NMOS pair into an lvt mirror
     - 0.233 uA in the tail, 0.107 uA of it in the fixed segment that the
       heavy range keeps
     - gm1, which with the block's gain sets the crossing; the heavy range
       opens the tail segment
   * - Stage 2, lvt common source, clamps and hold
     - not printed
     - places the local loop's crossing below the vf pole; the anti-windup
       and rising clamps and the start-up hold act only outside normal
       operation
   * - Stage 3, M8 and the class-AB sink
     - 25.9 uA in M8 (bench classab of run A), 0.53 uA in the knee's two M8
       fingers
     - the sink lets go as M8 pushes and reaches 6.9 to 12.2 times its
       quiescent current below the knee
   * - Feedback block
     - 1.13 uA in the reference diode, 0.256 uA in each replica finger,
       0.136 uA in the replacement's tail, sent to vdd (0.274 uA into nr in
       the heavy range)
     - its tail, two replica fingers, the replacement current and the mirror
       into the load resistor, for a fast vf node
   * - Range block
     - not printed
     - pull-down, mid level and ramp of the range change

Operating points (run H, ``op`` on the schematic, inp at 0.9 V, light range):

.. list-table::
   :header-rows: 1

   * - Corner
     - v1
     - vf
     - MOSCAP vgc
     - MOSCAP threshold
     - MOSCAP capacitance
     - Replica ratio x
   * - tt
     - 1451 mV
     - 121 mV
     - 1330 mV
     - 557 mV
     - 847 fF
     - 0.31
   * - ss_cold
     - 1144 mV
     - 100 mV
     - 1044 mV
     - 595 mV
     - 832 fF
     - 0.32
   * - ss_hot
     - 1300 mV
     - 137 mV
     - 1163 mV
     - 516 mV
     - 832 fF
     - 0.30
   * - ff_cold
     - 1670 mV
     - 117 mV
     - 1553 mV
     - 569 mV
     - 856 fF
     - 0.32
   * - ff_hot
     - 1810 mV
     - 158 mV
     - 1652 mV
     - 492 mV
     - 853 fF
     - 0.30

Class-AB output and the load range
----------------------------------

The output device M8 is 100 fingers of 1/1. Two more such fingers, gate on v2,
take their current from a vbn reference, a stack of eight 2.3/2 fingers that
carries about 1.17 times the bias diode's current by its width. The remainder
is mirrored 1:30 into the controlled sink, one lvt 4/4 finger into one vbn
unit and that unit 1:30 into the sink, which sits beside a fixed floor of
10 vbn units (16 put the supply at 49.8 uA at mean plus 3 sigma of 100 seeds,
and 12 left too little for a larger stage-1 tail, doc/failures.rst). Above a knee the sink therefore falls as M8 pushes and rises as M8
lets go, with about 0.6 of M8's gm (r = 0.6), and its quiescent current is a
ratio of vbn units at every corner, (floor + 30 Iref) / 1.6. The floor keeps the
sink alive while the bias starts, when v2 would otherwise be low and the
control's replica would take its whole reference.

The knee is two further fingers of M8 against 0.3 of a unit, about 7.5 uA in
M8. Below it their deficit flows in a pfet diode, and three copies of it act.

- The square-law boost. Twice the deficit runs down a stack of two diodes, one
  of them lvt, and an lvt follower biased by a 0.42/4 vbn device closes a
  weak-inversion translinear loop, so that six fingers sink about
  1.5 (2 I_d)^2 / I_74 from the remainder diode. Its gain against M8 grows with
  the deficit, as the bandwidth of the knee's node does, and its stack carries
  the knee's standing current, so no node waits to charge from vss. At rest
  it carries 0.16 to 1.31 nA.
- The deep boost. Five copies of the deficit against four fingers of the knee
  reference's own 0.6/2 leave one copy once the deficit passes 0.8 of that
  reference, which only a fall that turns M8 off reaches, and 24 fingers
  return it into the remainder diode. The 1:30 mirror carries both boosts,
  and the sink reaches 130 uA (ss_cold) to 443 uA (ff_hot) in bench classab (run A).
- The v2 pull-down, 2.1 times XM65's copy past the dead zone XMQ, and the
  falling clamp, twice the deficit into v1, hold M8 below the knee while out
  slews down, and keep v1 near its operating point instead of winding down
  onto the anti-windup clamp.

A catcher keeps the knee's node a few nA short of conduction above the knee,
so that the small-signal path is the subtraction alone. Three dead zones on
vbn keep the knee's standing current (0.53 to 2.3 nA) out at rest: XMQ
(0.42/8) before the v2 pull-down, XMD (1.05/8) before the falling clamp and
the deep boost's own, with 4.35, 17.7 and 42.0 times to spare at ff_cold and
1.76, 7.68 and 17.4 times in the worst of 30 seeds (run H). At rest the
square law carries at most 5.1 nA in any of the 30 seeds (ff_cold). The
boost and the clamp are off in the power-up state, while the stage-2 hold is
asserted or stage 2's supply detector reads the supply below about 1.4 to
1.5 V, and a copy of stage 1's release current cancels them below the input
range.

The rising clamp has two ceilings and pulls on v1 only while M8 passes both.
Stage 2's fixed ceiling compares one finger of M8 with 0.7 of a unit, about
35 uA in M8 at tt, and in the heavy range a further 0.75 of a unit joins it once
the clamp has held M8 there for several microseconds (a timer that the clamp's
excess charges against a 52 nA leak). The tracking ceiling, in the block
adfbamp_track, compares a second finger of M8 with 1.24 times M8's own current
low-passed with a time constant of about 7 us at tt (the model's extraction of
run L reads 6.8 us and a ratio of 1.37). A DC load moves the tracking ceiling
with it, so out holds its level within 2.1 uV with 20 uA drawn or pushed at
every corner in both ranges (rows dcload_*, run L), while an edge from rest
meets the fixed ceiling. The copy into the low-pass is cut while out sits
within about 145 mV of vdd at tt, so a hold of inp above the range leaves the
fixed ceiling in charge; at ff_hot the lvt gate never cuts it, and the holds at
1.5 V to vdd there stay within 1.3 mV. Under mismatch the tracking ceiling at
rest spreads widely against M8's finger (cells/adfbamp_track.spice), and in a
seed where it falls below the finger the clamp follows the fixed ceiling alone,
as before the tracking ceiling. Every detector's comparison and its margins at
the five corners and under mismatch are written beside its devices in
cells/adfbamp_stage2.spice, cells/adfbamp_stage3.spice and
cells/adfbamp_track.spice, from the op bench.

The output stage's currents from bench classab on the extraction (run A), in
the light range: inp falls from 0.9 to 0.2 V and then rises to 1.2 V into
2 nF, so the stage slews both ways. The peak sink is the largest sink current
while out is above 0.35 V, the held currents are means over the last 2 us of
each slew, and the edge's peak source is the spike before the rising clamp
acts. FOM_S is the unity-gain bandwidth at 100 pF (row ugb, run A) times
100 pF, and FOM_L the mean of the held slew currents into the load (SR CL),
each over the supply power of the function bench (run A). The figures in
parentheses are the ratios to M8's current at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - M8 at rest
     - Peak sink
     - Held source
     - Edge peak source
     - Held slew up / down
     - Power
     - FOM_S (MHz pF/mW)
     - FOM_L (V/us pF/mW)
   * - tt
     - 25.9 uA
     - 237.2 uA (9.17)
     - 70.3 uA (2.72)
     - 107.7 uA (4.16)
     - 65.0 / 40.4 uA
     - 75.7 uW
     - 406
     - 696
   * - ss_cold
     - 21.1 uA
     - 130.1 uA (6.16)
     - 57.5 uA (2.72)
     - 93.3 uA (4.42)
     - 51.3 / 31.7 uA
     - 52.7 uW
     - 534
     - 788
   * - ss_hot
     - 26.2 uA
     - 186.2 uA (7.10)
     - 69.4 uA (2.65)
     - 108.1 uA (4.12)
     - 62.2 / 39.7 uA
     - 66.4 uW
     - 347
     - 768
   * - ff_cold
     - 21.0 uA
     - 270.9 uA (12.90)
     - 57.1 uA (2.72)
     - 98.3 uA (4.68)
     - 54.8 / 34.1 uA
     - 71.2 uW
     - 408
     - 624
   * - ff_hot
     - 34.5 uA
     - 442.5 uA (12.81)
     - 93.3 uA (2.70)
     - 139.2 uA (4.03)
     - 88.1 / 55.7 uA
     - 116.4 uW
     - 280
     - 618

The class-AB stage by current subtraction was chosen over the other output
stages that a study on copies of the schematic tried. A quasi-floating-gate
sink kept the charge that a supply ramp left on its gate, a floating class-AB
control needs more stacked gate drive than the supply leaves at ss_cold, and a
fixed level shift from v2 cannot serve every corner, because the shift it needs
changes sign. At r = 1 the replica took its whole reference as M8 pushed, and
out rang at the hand-over of the 1 ms supply ramp, while r = 0.4 lost phase
margin at 330 pF. Those trials were made on an earlier circuit
(doc/failures.rst, "Class-AB output stage") and were not rerun.

One circuit cannot hold 200 kHz at 100 pF and 55 deg at 1 nF, because the
crossing gm1/(2 pi a Cc) does not move with the load while the output pole
falls with it. heavy therefore selects a second range:

- Stage 1's tail is a fixed segment and a switched one. heavy high opens the
  switch in series with the switched segment, so the tail falls to its fixed
  segment, 0.107 of 0.233 uA at tt (0.46 times, op of run H), and gm1 with it.
  The heavy range's parameter file of run C reads the same 0.107 uA as stage
  1's current limit at tt.
- The feedback block's replica is two whole 1/1 fingers of M8. heavy high
  steers one of them from nr to vss by an lvt pfet pair on the ramp against
  the mid level, so the replica's weight halves. A fixed current of the
  finger's quiescent size comes into nr at the same crossing, so the DC
  current into nr holds (0.274 uA against the finger's 0.252 uA at tt, 1.00
  to 1.23 times over the corners, run H). It is a quarter vbn unit steered by
  an lvt nfet pair on the same ramp against the same mid level, which sends it
  to vdd in the light range and into an lvt mirror to nr in the heavy range,
  so the light range spends no mirror current on it.
- The ramp charges an lvt nfet gate capacitor from a small current and is held
  by two clamps, so the steered currents move over a few microseconds. The
  light range's clamp holds it 0.35 to 0.45 V below the mid level, and the
  heavy range's one 0.42/1 finger 0.24 (ff_hot) to 0.65 V (ss_cold) above it.
  The change moves out by at most 7.91 mV (row range_glitch, ff_hot), and out
  is back within 0.9 mV of its new level within 12.2 us of either edge (row
  range_recovery, ff_cold, run A).
- The release devices of stage 1 stay unswitched, because their split with the
  pair depends on inp against vbn alone.

Every steering pair must give at least 95% of its current to the side that
heavy selects, which takes about 4 n UT of ramp past the mid level at 85 C.
Rows range_side and range_side_heavy hold the ramp at least 160 mV past it in
every one of 30 seeds at every corner on the extraction, and read 354.1 mV
(ss_hot, light) and 207.7 mV (ff_hot, heavy) at worst (run A). The op bench
prints each pair's split on the schematic (run H, the worst of 30 seeds in
parentheses):

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Ramp past vmid
     - Steered finger to its side
     - Replacement tail to its side
     - Replacement over the finger
   * - tt
     - light
     - 413 mV (408)
     - 99.86% (99.66)
     - 100.00% (100.00)
     - off
   * - tt
     - heavy
     - 478 mV (448)
     - 100.00% (100.00)
     - 100.00% (100.00)
     - 1.09
   * - ss_cold
     - light
     - 386 mV (382)
     - 99.91% (99.75)
     - 100.00% (100.00)
     - off
   * - ss_cold
     - heavy
     - 654 mV (622)
     - 100.00% (100.00)
     - 100.00% (100.00)
     - 1.06
   * - ss_hot
     - light
     - 355 mV (350)
     - 99.63% (99.37)
     - 99.99% (99.98)
     - off
   * - ss_hot
     - heavy
     - 467 mV (437)
     - 99.99% (99.98)
     - 100.00% (100.00)
     - 1.00
   * - ff_cold
     - light
     - 451 mV (446)
     - 99.85% (99.56)
     - 100.00% (100.00)
     - off
   * - ff_cold
     - heavy
     - 409 mV (379)
     - 100.00% (99.99)
     - 100.00% (100.00)
     - 1.16
   * - ff_hot
     - light
     - 417 mV (411)
     - 99.67% (99.39)
     - 100.00% (100.00)
     - off
   * - ff_hot
     - heavy
     - 241 mV (212)
     - 98.74% (97.67)
     - 99.72% (99.30)
     - 1.23

Before the heavy clamp was one short finger, the heavy ramp settled 7 mV
above the mid level at ff_hot and the steered finger split 130/206 nA
(doc/failures.rst, "The heavy range part-steered at ff_hot").

In the heavy range the unity-gain bandwidth at 1 nF is 0.60 to 0.65 of the
light range's at the same load (row range_proof, run A), and every bench of the
heavy range withholds its figures unless that ratio is at most 0.75.

No row judges a load in the wrong range. With heavy high into 80 pF the local
loop keeps only 6.6 to 8.5 deg at tt, ss_cold, ss_hot and ff_cold and 20.8 deg
at ff_hot (bench local_heavy at 80 pF, run F). On the circuit of commit
5a00f2b, whose local loop read 7.6 to 21.3 deg there, the transistors on the
extraction still settled a 200 mV step in 5.4 us (tt) and 6.9 us (ss_cold)
(bench step_heavy at 80 pF); that step was not rerun on this circuit. Row
heavy_local_phase_margin asks for 30 deg, and the heavy range holds 52.6 deg
at worst at its own loads (run A). The light range into 1 nF (heavy low),
bench loop at 1 nF (run F), keeps 36.3 deg of phase margin at ss_cold (38.2
to 42.4 deg at the other corners) and 14.5 to 16.6 dB of gain margin, against
the 55 deg of the heavy range's rows.

.. figure:: range.png

   heavy toggled high at 60 us and low at 120 us (1 us edges through 1 kOhm),
   inp at 0.9 V through 10 kOhm into 330 pF, extracted, at tt and at ss_hot,
   where row range_glitch is worst in run A. out is drawn against its level
   over the 5 us before the first edge. Run D: ``signoff sim
   signoff/adfbamp.toml range --corner tt,ss_hot --at cload=330p -j 2 --out
   build/plots/range``. out moves by at most 6.93 mV (tt) and 7.49 mV
   (ss_hot), both on the falling edge, and is back within 0.9 mV of its new
   level 2.84 us (tt) and 3.94 us (ss_hot) after the rising edge. In the
   heavy range out settles 0.54 mV (tt) and 0.68 mV (ss_hot) above its level
   in the light range.

Input low-pass
--------------

Both input pairs, stage 1's and the feedback block's, take inp through one RC
low-pass (cells/adfbamp_lpf.spice): two 31.5 um res_high_po segments, 30 kOhm,
into the node ni, which a 13.2 pF nfet_01v8 MOSCAP (22 fingers of 8/10, gate
on ni, channel at vss) loads. With the 10 kOhm source its pole is near
300 kHz, between the loop's crossing (230 to 326 kHz at 100 pF, run A) and the
peak that the closed loop made through inp's path into the block (1.71 dB at
871 kHz at ss_cold into 120 pF, before the low-pass). Because both pairs take
the same node, the block's two inputs stay alike and the loop gain is that of
the buffer without it, which a low-pass in the block's input alone was not
(doc/failures.rst, attempt 6 of "A class-AB sink of five times its quiescent
current"). The MOSCAP stays inverted over the input range above about 0.6 V;
below it the pole only moves up. The resistor's thermal noise is in series
with the input: the noise bench reads the resistance back from the noise at
ni as 30.7 kOhm at tt and 35.5 kOhm at ss_hot (schematic), about 22 nV/rtHz
beside 300 to 361 nV/rtHz of input noise (row noise, run A).

In the light range out over inp no longer peaks, by at most 0.03 dB at
106 kHz (ss_hot, 220 pF), and a 50 mV step overshoots by less than 0.1 mV at
every corner into 100 and 220 pF. The heavy range's own loop, with 63.1 deg of
phase margin at worst (heavy_phase_margin), still peaks by 1.27 to 1.72 dB at 133 to 188 kHz, where
the low-pass takes little, and a 50 mV step into 1 nF overshoots by 3.4 to
5.0 mV rising and 6.5 to 11.5 mV falling (ss_cold), 7 to 23% of the step;
the 200 mV rows of the heavy range stay met (Results). A DC load of 20 uA moves out by
at most 2.1 uV either way in both ranges (rows dcload_*, run L); run J's DC
sweeps to the largest currents describe the circuit before the tracking
ceiling and were not rerun on it. A 1 pC kick in 10 ns settles within 0.1 mV in 1.16 to 1.64 us into
100 pF and 1.97 to 2.73 us into 1 nF (run J).

.. figure:: overshoot.png

   Overshoot of the 200 mV step with 1 us edges against the load at every
   corner, on the extraction: the light range from 80 to 330 pF (solid) and
   the heavy range from 330 pF to 1 nF (dashed), with the rows' 20 mV limit.
   Run J, drawn by ``doc/edges.py``.

The tables of run J, written by ``doc/edges.py``:

.. literalinclude:: edges.txt
   :language: none


Noise
-----

Stage 1 divides its signal current after the pair, so that the pair's gm sets
the noise and B = 1/8 of it sets Gm1 (doc/noise_attempts.rst, attempt 5). The
pair is 160/2.5 a device on a 1.5 uA tail. Its drain currents feed PMOS diodes
on 227 um of high poly, and one-finger copies on eight times that resistor
carry 1/8 of each to v1, one of them through a 1:1 lvt turnaround on 0.4 V of
degeneration. The degeneration turns each copy's shot noise into the thermal
noise of its resistor, and every resistor is res_high_po, whose body makes its
thermal noise in ngspice (res_xhigh_po makes none there).

The noise bench gives the input-referred noise at 1 kHz (row noise), its
integral from 0.5 to 150 Hz and the 10 kOhm source resistor's share of that
band, with the source included in every figure. The table is from run A (row
noise and the same bench's band figures) and the plot from run K (``make
noise``, the noise bench at every corner on the extraction, which writes
doc/noise.txt and doc/noise.png).

.. list-table::
   :header-rows: 1

   * - Corner
     - At 1 kHz (nV/rtHz)
     - 0.5 to 150 Hz (uVrms)
     - Source resistor in the band (uVrms)
   * - tt
     - 111.86
     - 4.12
     - 0.157
   * - ss_cold
     - 112.32
     - 4.04
     - 0.150
   * - ss_hot
     - 129.58
     - 4.54
     - 0.172
   * - ff_cold
     - 109.09
     - 3.89
     - 0.150
   * - ff_hot
     - 116.47
     - 4.37
     - 0.172

.. image:: noise.png

The band is almost all flicker noise of the pair and of the copies. The
source resistor's share is 0.14 to 0.16% of the band's power (doc/noise.txt). Before the
division the same band read 15.1 uVrms at tt and 16.6 at ss_hot (design
review, finding 46), and 1 kHz read 300 to 361 nV/rtHz.

The division costs area and phase. Its 205 segments of 56.75 um of high poly,
11.6 mm and about 11.7 MOhm at tt, fill two rows over the input pair, and the macro grew
from 123.5 x 162.14 um to 123.5 x 341.05 um. The division's mirrors and the
narrower stage-2 device M6 (5/2, which leaves the v1-side copy its
degeneration) took the loop's margins close to their rows: see the results
tables and doc/failures.rst.

Frequency response
------------------

.. figure:: loop.png

   Loop gain T = -v(out)/v(inn), broken at inn, of the extracted buffer at tt
   (100 pF) and at ss_cold (100 and 120 pF). The curves are of an earlier
   circuit, that of commit e33ada1 (run D: ``signoff sim
   signoff/adfbamp.toml loop --corner tt,ss_cold --at cload=100p,120p -j 2
   --out build/plots/loop``), and were not redrawn. The present circuit
   crosses unity at 246.4 kHz at tt into 100 pF (run C), and its worst figures
   in run L are 204.6 kHz into 100 pF (row ugb, ff_cold) and 69.9 deg from 80
   to 120 pF (row phase_margin, ss_cold, 120 pF).

Every loop of the buffer passes v1, so the local bench cuts v1 between the
stage-1 side and the stage-2 gates and finds the loop that the main-loop figures
cannot see: v1, v2, the replica, nr, the mirror, vf and back through the
MOSCAP. In the light range its loop gain also passes -180 deg below its
crossing, with 21.7 to 33.2 dB of gain to spare from 80 to 330 pF (a
conditionally stable dip, bench local, ``gain_reduction_db``, run A). The
heavy range's local loop shows no such dip at 330 pF to 1 nF (bench
local_heavy, run A).

.. figure:: local.png

   Local loop, every loop cut at the stage-2 gate, on the extraction at tt
   (100 pF) and at ff_hot (80 pF). The curves are of an earlier circuit, that
   of commit e33ada1 (run D: ``signoff sim signoff/adfbamp.toml local
   --corner tt,ff_hot --at cload=80p,100p -j 2 --out build/plots/local``), and
   were not redrawn. On the present circuit the rows' worst figures are
   33.3 deg of phase margin and 21.3 dB of gain margin, both at ff_hot into
   80 pF (rows local_phase_margin and local_gain_margin, run L).

.. figure:: loop_ranges.png

   Loop gain of both load ranges on the extraction: the light range at 100 pF
   (tt and ss_cold) and the heavy range at 1 nF (tt and ff_cold). The curves
   are of an earlier circuit, that of commit e33ada1 (run D: ``signoff sim
   signoff/adfbamp.toml loop --corner tt,ss_cold --at cload=100p,120p -j 2
   --out build/plots/loop`` and ``signoff sim signoff/adfbamp.toml loop_heavy
   --corner tt,ff_cold --at cload=1n -j 2 --out build/plots/loop_heavy``), and
   were not redrawn. On the present circuit the light range crosses unity at
   246.4 kHz at tt into 100 pF (run C). In the heavy range the worst phase
   margin is 60.6 deg (row heavy_phase_margin) and the crossing at 1 nF is at
   most 0.668 of the light range's (row range_proof), both at ss_cold into
   1 nF (run L).

Large signals
-------------

.. figure:: step.png

   The 200 mV step of the step bench (0.8 to 1.0 to 0.8 V through 10 kOhm, 1 us
   edges) into 80 and 120 pF at tt and ss_cold, extracted. Run D:
   ``signoff sim signoff/adfbamp.toml step --corner tt,ss_cold --at
   cload=80p,100p,120p -j 2 --out build/plots/step``. Settling to 0.1% takes
   2.75 to 2.79 us at tt and 2.91 to 2.93 us at ss_cold. At ss_cold the rising
   edge overshoots by 21.6 mV into 120 pF and the falling edge undershoots by
   24.0 mV into 100 pF.

.. figure:: step_ranges.png

   The 200 mV step of the step benches in both load ranges on the
   extraction, into 100 pF in the light range and 1 nF in the heavy range,
   at tt and ss_cold. Run D: ``signoff sim signoff/adfbamp.toml step
   --corner tt,ss_cold --at cload=80p,100p,120p -j 2 --out build/plots/step``
   and ``signoff sim signoff/adfbamp.toml step_heavy --corner tt,ss_cold --at
   cload=1n -j 2 --out build/plots/step_heavy``. Settling to 0.1% takes
   2.79 us (tt) and 2.93 us (ss_cold) at 100 pF, and 6.77 and 9.09 us at
   1 nF, where the falling edge slews on the knee-boosted sink and
   undershoots by 1.98 mV (tt) and 4.18 mV (ss_cold). The rising edge into
   1 nF overshoots by at most 1.21 mV.

.. figure:: powerup.png

   Power-up with the 10 us supply ramp of the function bench, inp at 0.9 V,
   into 100 pF, extracted, at tt and ff_cold. Run D: ``signoff sim
   signoff/adfbamp.toml function --corner tt,ff_cold -j 2 --out
   build/plots/function``. Before the first input level, out peaks at
   900.3 mV at tt, 0.33 mV above 0.9 V, 13.3 us after the ramp starts. At
   ff_cold its highest point is 899.8 mV, so it comes up without passing
   inp.

Where the small-signal analysis stops holding:

- Both pairs run in weak inversion, so their current reaches three quarters of
  the tail once inp - out passes ilim/gm1, 73 to 97 mV over the corners in the
  light range (the model's parameter files of run C). On the 200 mV steps
  into 80 to 120 pF the block's feedforward through the MOSCAP carries the
  edge, so both pairs stay close to small signal.
- The falling edge into 80 to 120 pF needs 16 to 24 uA at 0.2 V/us, which
  the subtraction gives above the knee, so those edges stay near the closed
  loop's own response (24.0 mV of undershoot at worst, ss_cold, 100 pF, run
  A). Into 330 pF and 1 nF M8 falls below its knee and the boosted sink takes
  the edge: the 1 nF step settles in 9.0 us at worst (ss_cold, row
  heavy_settling, run A).
- The rising edge is held by the stage-2 rising clamp once M8 passes about
  50 uA above its quiescent current, so that neither replica takes its whole
  reference and vf keeps its range. Into 1 nF out then rises at the rate that
  the clamp leaves.
- On the rising edge at ss_cold into 120 pF, vf falls to 59.2 mV (step bench,
  run A) because the replica draws the reference diode's current while M8
  charges the load.

Outside the input range
-----------------------

Below the input range the stage-1 pair hands its tail to two release devices
whose gates sit on vbn. Stage 1 therefore gives up before the feedback block
does, the release device on v1 holds stage 2 on, and out goes to 0 V and stays
there. With inp held at 0.7 V out follows it (694.8 to 697.9 mV over the
corners and loads), and with inp held at 0.5 V or 0 V out sits within 1 uV of
0 V (bench hold, run A), so the hand-over lies between those levels, near
vbn (566 to 626 mV over the corners, op of run D). Above the range the lvt
devices of the block keep it working, and out follows inp up to where M8
leaves saturation. With inp held at vdd, out clips 14.6 to 21.4 mV below
vdd in the light range and 18.8 to 24.5 mV below it in the heavy range (run
A).
The feedback block's replica is two whole fingers of M8 and the class-AB
control's replica keeps part of its reference there, so vf keeps its range and
the class-A buffer's limit cycle at 1.6 V is gone.

Held for 50 us at 0, 0.5, 0.7, 1.5, 1.6 or 1.7 V or at vdd, out moves by at
most 2.5 uV over the last 20 us of each hold in the light range (80 and
120 pF) and 4.36 mV in the heavy range (330 pF and 1 nF, worst at ss_cold
into 330 pF from vdd). In the light range it is back within 0.9 mV of its
level before the hold 3.7 us at most after inp returns to 0.9 V, and in the
heavy range 9.4 us at most into 330 pF and 17.3 us into 1 nF, where the
swing back slews on the boosted sink or at the raised ceiling (rows
hold_quiet to hold_recovery_heavy, run A).

.. figure:: ramp.png

   Power-up by a supply ramp with inp at vdd/2 through 10 kOhm into 120 pF,
   extracted, at tt and ss_cold. Above, the supply ramps in 1 us; below, in
   1 ms, against the supply. Run D: ``signoff sim signoff/adfbamp.toml ramp
   --corner tt,ss_cold --at tramp=1u,1m -j 2 --out build/plots/ramp``. On
   both ramps out comes up to inp without passing it. Its highest point is
   899.9 mV at tt and 809.8 mV at ss_cold, where vdd/2 is 0.81 V. The 1 us
   ramp draws up to 201.7 uA at tt and 301.0 uA at ss_cold.

The bias generator's start-up device is a 1:4 mirror of a diode on the start-up
node, so it can never pull more than four times the pull-up current. From a
10 us supply ramp the drawn bias generator settles within 16.41 us at worst
under mismatch (ss_hot, sample 12, row startup of run A and bias_startup of run
B). At 0.9 V of supply, the bottom of the brown-out bench, the bias still
carries 0.69 uA (ss_cold) to 1.20 uA (ff_hot) into the core's diode (run D,
op). A hold in stage 2 keeps v2 at vdd, and so M8 off, while vbn is low and
while the supply is too low for M8 to carry 100 uA, which also covers a
brown-out. On the 1 ms ramp the total variation of out beyond its net change,
from 0.9 V of supply on, is at most 11.65 mV in the light range (ss_cold,
80 pF) and 0.13 mV in the heavy range, and the supply current reaches at most
79.9 uA (light) and 89.0 uA (heavy) (rows ramp_monotonic to ramp_current_heavy,
run A). Through 1 and 10 us power-ups and a brown-out to 0.9 V for 100 us, v1
and vf go at most 47.4 mV beyond the rails, and out rises at most 3.21 mV above
inp once the supply rises back through 0.95 V, in both ranges (rows
powerup_rails to brownout_overshoot_heavy, run A).

The detectors that decide the hold, the start-up and the range pin are sized
by the ratio of the current that decides their state to the current it must
beat, with the detector's node held at its threshold. Bench op prints these
margins. The nominal figures and the worst of 30 seeds at each corner are
from run H (op on the schematic, light range).

.. list-table::
   :header-rows: 1

   * - Margin (bench op)
     - Held node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - hold_margin: stage 2's XM41 (two vbn units) over its four pull-ups
     - nh at 0.3 V
     - 7.17 (6.82)
     - 9.81 (9.27)
     - 12.59 (12.04)
     - 3.59 (3.39)
     - 6.31 (5.99)
   * - dropout_margin: XM60 over the half unit of XM61 and XM61B
     - nd 0.3 V below vdd
     - 15.30 (14.51)
     - 13.81 (12.98)
     - 10.49 (9.98)
     - 24.77 (23.49)
     - 13.35 (12.78)
   * - dropout_hold_margin: XM62 and the pull-ups over XM41, vdd at 0.9 V
     - nh at 0.45 V
     - 6.32 (5.80)
     - 4.81 (4.18)
     - 5.18 (4.80)
     - 9.94 (9.24)
     - 6.48 (6.19)
   * - startup_margin: the bias generator's xs5 over its six pull-ups
     - vst at 0.25 V
     - 7.63 (7.32)
     - 10.66 (10.17)
     - 14.52 (14.01)
     - 3.58 (3.43)
     - 7.20 (6.96)
   * - heavy_pulldown_na: the range block's pull-down on heavy
     - heavy at 0.6 V
     - 77.4 nA (65.0)
     - 52.9 nA (43.4)
     - 62.3 nA (53.2)
     - 79.9 nA (66.5)
     - 115.2 nA (99.7)

The figure in parentheses is the least of the 30 seeds. The stage-2 hold and
the start-up sense have their least margin at ff_cold, where the pull-ups,
which must conduct without the bias, are strongest against the bias current.
The reasons for each size are in the comments of cells/adfbamp_stage2.spice,
cells/adfbamp_bias.spice and cells/adfbamp_range.spice.

Supply
------

.. figure:: supply.png

   Supply rejection from 10 Hz to 10 MHz, and out - inp after a 50 mV supply
   step in 1 us, inp at 0.9 V through 10 kOhm into 100 pF, extracted, at tt,
   ss_cold and ff_hot. Run D: ``signoff sim signoff/adfbamp.toml supply
   --corner tt,ss_cold,ff_hot -j 2 --out build/plots/supply``. At tt the
   rejection is 81.0 dB at 10 Hz, 54.6 dB at 1 kHz and 15.0 dB at 100 kHz,
   and its least over the sweep is 2.7 dB at tt, 1.9 dB at ss_cold and
   3.5 dB at ff_hot. The 50 mV step pulls out down by 13.1 mV at tt,
   15.1 mV at ss_cold and 11.6 mV at ff_hot.

A supply that steps across its whole range moves out much further. Bench
supply_step (run F) takes the supply from its corner's level to the other end
of the 1.62 to 1.98 V range in 1 us and back 30 us later, inp at 0.9 V through
10 kOhm into 120 pF, extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - out - inp on the first edge
     - out - inp on the edge back
   * - ss_cold
     - 1.62 to 1.98 V and back
     - -221 mV
     - +331 mV, then -38 mV
   * - tt
     - 1.8 to 1.62 V and back
     - +57.4 mV
     - -51.4 mV
   * - ff_hot
     - 1.98 to 1.62 V and back
     - +239 mV
     - -106 mV

v2 follows vdd through the gate capacitance of M8 and stage 2, so a fast supply
edge reaches out before the loop can answer. At 100 kHz the rejection is
already 13.6 to 16.1 dB at these corners, so a supply that can step fast should
reach the buffer through a filter.

The MOSCAP
----------

.. figure:: moscap.png

   Gate-to-channel capacitance of the kit's nfet_01v8 at the MOSCAP's size
   (11/10) against its gate-channel voltage, channel at 90 mV, one curve a
   corner, with each corner's operating point. Run D: ``signoff sim
   signoff/adfbamp.toml moscap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
   --out build/plots/moscap`` for the curves and ``signoff sim
   signoff/adfbamp.toml op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
   --schematic -j 2 --out build/plots/op`` for the points. The points sit at
   835 to 861 fF on the curves, within 3% of their tops, and 0.45 V (ss_cold)
   to 1.16 V (ff_hot) above the device's threshold.

The curves fall to half their height at 0.36 to 0.46 V of gate-channel
voltage, and in accumulation the gate-channel capacitance is only 5.3 to
7.1 fF, so the compensation would be lost (moscap bench, run D). The design
therefore puts the gate on v1, the high node, and the channel on vf, the low
node, and holds vf near 0.1 V with the block's load resistor. On the steps the
gate-channel voltage never falls below 926 mV (ss_cold, 1 nF, heavy range) and
930 mV in the light range (ss_cold, 330 pF) (``vgc_min_mv`` of the step
benches, run A), so the MOSCAP stays in inversion.

What changed from the published design
--------------------------------------

The published circuit (Multi-stage CMOS amplifier frequency compensation using
a single MOSCAP, Section 3 and Table 2) runs at 545 uW in 0.18 um CMOS with a
GBW of 18 MHz. We hold 200 kHz at 80 uW, and the changes follow from the lower
current, from the SKY130 devices, and from a 100 pF load that the reference
must drive at every corner.

- Lengths. The input pair is 10/2.5 and its lvt mirror 20/2.5, against 1.44 um
  in the paper, because 25 um2 per input device and 50 um2 per mirror device
  hold the untrimmed offset. The bias sinks are 2 um long for output
  resistance and matching. The feedback block's mirror is 2/1 because its node
  nr sits inside both Miller loops (doc/failures.rst, the mirror pole), and
  1 um rather than 0.5 um keeps its lvt devices at 1:4. The MOSCAP is 11/10:
  the paper's 7.8/1.44 um device holds only about 0.1 pF of oxide, not the
  0.9 pF it states.
- Current split. Stage 3 takes most of the supply in M8 (25.9 uA at tt by
  design, see Class-AB output and the load range), with a class-AB sink that
  reaches 6.9 to 12.2 times its quiescent current as M8 lets go below its knee,
  because the falling slew into the load is set by the sink. Stage 1 takes 0.23 uA at tt: the
  crossing is gm1/(2 pi a Cc), and with the block's gain a in series with
  0.85 pF a small gm1 is enough. The feedback block's reference diode carries
  1.13 uA at tt (op, run H), mirrored 1:4 into the load resistor, so that its
  vf node stays well above the crossing and the diode keeps current on a
  rising edge.
- Output stage and load range. The paper's output stage is class A with a
  fixed load. Here it is class AB by current subtraction, and a static input
  halves gm1 and the inner loop's weight for loads from 330 pF to 1 nF, which
  one circuit cannot serve at a GBW that meets 200 kHz at 100 pF.
- Split senses of the feedback block. The paper's block is a plain pair with v2
  and out on its gates. On SKY130 v2 sits a PMOS source-gate drop below vdd and
  out sits at the input level. With inp at 0.9 V, v2 - out runs from -322 mV
  (ss_cold) to +174 mV (ff_hot) (op, run D) and moves further with the input
  level, while a weak-inversion pair switches fully at 0.1 V. The block
  therefore senses out against inp with its pair (both equal at DC, so it
  stays balanced) and senses v2 with one finger of the output device, whose
  current is subtracted from the pair's reference diode. In closed loop inp
  adds a feedforward through the MOSCAP, which the model carries as tau_ff.
- An anti-windup clamp in stage 2 holds v1 while the output slews down, and a
  rising clamp keeps M8 near 50 uA above the sink while it slews up, so that
  neither replica takes its whole reference; the paper's circuit needs neither
  at 18 MHz and 2 V/us (doc/failures.rst, the limit cycle at 120 pF).
- The block's lvt devices, stage 1's release devices, the bias generator's
  lvt mirror and bounded start-up, and the stage-2 hold make the loop fail safe
  outside the input range and through the power-ups and brown-outs of the rows,
  but not with the supply held between the stage-2 hold's release and the
  supply detector's level. The paper treats none of these conditions.
- The crossing is gm1/(2 pi a Cc). The paper's equation 6, GBW = gm1/CC,
  leaves out the gain of the block in series with the capacitor.

Real-number model
-----------------

``model/adfbamp.sv`` is a real-number SystemVerilog model of the buffer for
the chip's simulations, run under Verilator 5 with ``--timing`` and compiled
with the package ``model/adfbamp_text.sv``. Its ports are the cell's
(``real inp, inn, out`` and ``logic heavy``), and the integrator ties inn to
out. Its parameter ``CLOAD`` is the load, 80 pF to 1 nF, and the plusarg
``+adfbamp_cload=VALUE`` overrides it. inp stands for a source behind
``RSOURCE``, 10 kOhm like the benches' source, which ``+adfbamp_rsource=VALUE``
overrides. Both pairs take ni, which follows inp through one lag of
(RSOURCE + r_lpf) c_lpf, so the low-pass delays the step and leaves the loop
gain as it is.

The model is the stages' small-signal network over v1, v2, out, vf and nr:

.. list-table::
   :header-rows: 1

   * - Node
     - Elements
   * - v1
     - stage 1, gm1 (1 - s theta1) / (1 + s tau1) from each input, fitted
       up to 3 MHz, limited to ilim_up into v1 and ilim_down out of it; g_v1
       and c_v1; the MOSCAP cc to vf and cgd2 to v2
   * - v2
     - stage 2, gm2 with the lag tau2; g_v2, c_v2 and cgd3 to out
   * - out
     - stage 3, the class-AB law solved for v2 each step: M8 by an EKV law
       through its quiescent current iq and gm, the sink as the subtraction
       above the knee iknee, rising below it to its peak ipeak with M8 off as
       a soft onset x^knee_power, x = 1 - i8/iknee, and a deep boost ideep
       rising the same way from ideep_on, behind the control's pole; g_out,
       c_out and the load
   * - nr
     - the block's pair, ga_p from inp and ga_n from out, limited like stage
       1's; M8's replica gb from v2, held within its range; g_nr and c_nr
   * - vf
     - the block's mirror gf from nr into g_vf and c_vf; the MOSCAP

Each step solves (C/STEP + G) x = C/STEP x_before + J by backward Euler at
1 ns, which lags each pole by w STEP / 2 (0.05 deg at a 300 kHz crossing).
The limited currents enter J, and stage 3's current is solved with the network
by a bracketed Newton step on v2. Below their onsets the falling clamp feeds
ifeed (1 - i8/ifeed_on)^feed_power into v1 and the knee draws
ipull (1 - i8/ipull_on)^pull_power from v2, and past the ceiling iceil the
rising clamp draws gceil (i8 - iceil) from v1. In the heavy range a timer charges while the clamp draws more than
timer_hold and empties when it lets go, and the ceiling rises to iceil_raised
between timer_on and timer_full. Every node is held between the rails.

The model reads one parameter file a range, ``+adfbamp_light=PATH`` and
``+adfbamp_heavy=PATH``, both required, and stops with $fatal on a missing,
garbled, repeated, unknown or unphysical value, on a file of the other range, on
two files of different supplies and on a load outside 80 pF to 1 nF.
``model/params/CORNER_light.txt`` and ``CORNER_heavy.txt`` hold the files of
each corner, written by ``make model-params`` (run C) from the extracted buffer.
When heavy changes, every node keeps its voltage and moves to the other range's
network at once, so the model's range change is the difference of the two
operating points (records below), not the ramp of the range block.

``model/extract.py`` writes these files. It runs the whole buffer's operating
point on the simulated netlist (the extraction) in the range asked for, then
each stage alone from its schematic with every port held at that operating
point, and sweeps each port from 1 mHz to 1 GHz for the stage's admittances. It
adds the extraction's wire capacitors on v1, v2, out, vf and nr and names the
elements above from the admittances at DC and near 1 kHz. It then sweeps v2
through stages 2 and 3 together, once with the supply detector low, where the
ceiling is the power-up state's, and once with the heavy range's raise enabled,
for M8's law, the sink's floor, knee and peak, the falling clamp's feed, the
knee's pull and both ceilings. The feed, the pull and the boost are each read
from their value with M8 off and the M8 currents at which they are a half and
a quarter of it, which fix the onset and the power exactly for a power law. The
boost is also read as a soft onset above a deep boost, the soft part above the
deep boost's start and the deep boost from the rest, with the start searched
between 4% and 60% of the boost with M8 off. The pair is kept only where it cuts
the single law's largest departure by three times and that departure exceeds
2%. The extraction fails if the law kept departs from its curve by more than
10% of its value with M8 off. The stepped knee of commit 00b992e reads a single
power of 1.03 and departs by 6.0% at tt, in its own rounded corner. The input low-pass alone,
held at the input level, gives r_lpf from ni to inp at DC and c_lpf, the MOS
capacitor with the wire capacitance on ni, at the pole of the two. A transient reads the timer's fall after the
clamp lets go, and stages 2 and 3 with the block, driven in the power-up state
by stage 1's whole tail current, give the replica's range at nr. The measured and the named
network must cross within 3% of each other at every load from 80 pF to 1 nF,
or the extraction fails. Each file's header lists both crossings, and in the
files of run C they lie within 0.30% of each other at tt and 1.01% at worst. Because the stages come from their schematics, a
schematic edit that never reached the layout moves the model and not the
transistors, which is how the planted model fault is caught. The model does not
carry the behaviour outside the input range.

The model benches run the transistors' loop and step on the extraction and the
model under Verilator at the same corner. model (row model_ugb) runs the light
range at 80, 100, 120 and 330 pF, and model_heavy (row heavy_model_ugb) the
heavy range at 330 pF and 1 nF. model_heavy gives no figure unless the model's
heavy range crosses at most 0.75 of its light range's frequency at 1 nF.
At tt the model crosses at 247.9 kHz against the transistors' 246.4 kHz at
100 pF in the light range (0.60%, row model_ugb) and at 131.3 against
131.6 kHz at 1 nF in the heavy range (0.29%, row heavy_model_ugb), against the
15% of the specification (run C). Over every corner and load of both ranges
the largest difference is -4.78% (heavy range, ss_cold, 330 pF) and the phase
margins agree within 6.4 deg (run C).

Model against the extracted transistors at every corner and load, and the
settling of the 200 mV step at each range's row load (run C):

.. include:: model_agreement.rst

Settling is held to no limit in the model. At tt the model settles 14.4%
faster than the transistors in the light range (3.81 against 4.46 us, 100 pF)
and 10.4% faster in the heavy range (7.43 against 8.29 us, 1 nF); over the
other corners it reads -16.9 to +17.4% (run C). Before the divided stage 1 it
read within -1.4 and -4.9% at tt. The model's rising clamp is a straight line
through the clamp's draw at half and the whole of stage 1's limit, while the
drawn clamp's draw bends, which is the likely cause.

The buffer has no logic (no enable, trim or clock), so there is no RTL beyond
the model, no reset test and no OpenROAD flow.

Drawn blocks
------------

.. figure:: adfbamp.png

   The macro, 123.5 by 341.05 um, rendered by ``make png`` from the GDS that
   ``layout/adfbamp.tcl`` writes, with the core above and the bias generator
   below. Run B, ``signoff run`` of the three configurations of kind analog,
   passes DRC, LVS, extraction and the LEF, and each configuration ends
   SIGNOFF PASS on the drawing of commit 7b7bf34, with the input low-pass
   and stage 3's square-law and deep boosts.

Every block is drawn from the kit's device generators, with no router. The
blocks are joined by 27 metal4 risers between metal3 pads and tracks, with
these via3 cuts at each end:

.. list-table::
   :header-rows: 1

   * - Risers
     - Nets
     - via3 cuts at each end
     - Stack under a pad end
   * - 9 (5 vdd, 2 vss, 2 out)
     - vdd, vss, out
     - 4 (2 x 2)
     - via2 2 x 2, and via1 2 x 2 where the pad has one, or two rows of 14
       via2 and 18 via1 cuts on the stage-2 vdd pad
   * - 18 (7 ibias and vbn, 2 inp, 3 v1, 2 v2, 2 hb, 2 heavy)
     - other nets
     - 2 (1 x 2, along the riser)
     - a via2 pair at least

The ibias riser from the bias generator continues the core's riser from its
bias diode, so that the two share one via site, and 140 via3 cuts are drawn
in all. No via2 is a single cut. Stage 3's vdd pad, with the same two rows of
cuts, lies on the core's vdd track and needs no riser, and so do stage 1's
n-tap rings, which reach the track on metal3.

The bias generator's pfet mirror (xp1, xp2, xp3a and xp3b, each 12/12) is
drawn as single 6/12 fingers, one of each device in each row. The lower row
reads xp1 xp3a xp3b xp2 and the upper row xp2 xp3b xp3a xp1, so that all four
devices share one centroid, and each device's two fingers carry current in
opposite directions. A dummy finger with every terminal on vdd ends each row
on its own diffusion, because the row's end strips are drains. The start-up
sense device xs5 is three islands of two 10/2 fingers, each of xn1's kind,
beside the K = 4 units.

The core's bias diode XM0 over XM0B and stage 3's reference XM32 over XM32B
are each eight fingers on one diffusion, 2.05/2 and 2.3/2, with the lower half
on the first three fingers and the last and the upper half on the four
between. The reference has a dummy finger at each end. Stage 2's two 2/2
fingers of XM41 and XM61 share one diffusion of vbn units.

Stage 1's resistor array is two rows of 105 res_high_po segments of 56.75 um.
The lower row holds the mirror image of the upper, so each chain has half its
segments in each row at mirrored places, and XR83 and XR84, XR81 and XR82,
and XR3 and XR4 each sit cross-coupled about the array's middle. XR84's 67th
segment takes the middle of the lower row, so its centroid lies 0.51 um below
the others'. A dummy on vss ends each row and fills the middle of the upper
one. The input pair is four rows of sixteen 5/2.5 fingers common-centroid
between dummies, and the release devices continue its rows, XM26 as 64
fingers of 5 um, so that no gate lies more than 5 um from a tap.

Every gate lies within 5 um of a tap of its type (an nfet of a p-tap on vss, a
pfet of an n-tap on vdd). In the bias generator, p-tap columns stand between
the nfet units and the islands of xs5, and n-tap strips run along both mirror
rows, between their gate bars, between the start-up pull-ups xs8 and xs4 and
over xs1. In stage 1 p-tap strips run between the rows of the input pair and
an n-tap strip between the two bypass capacitors of the turnaround. Every tap ring is strapped on metal1 with mcon over its li, and
opens only where metal1 of another net crosses it. The core's guard ring is
tied to both vss tracks, one at each end, through 2 x 2 via1 and via2.

inp enters the input low-pass at the macro's top left corner. The low-pass
lies over stage 1's input pair and resistor array, which lie over the gain
row above the vdd track, with its MOSCAP as two rows of
eleven 8/10 fingers whose tap rings share their middle side. ni comes down
the core's left edge on metal4, and ni and inn reach stage 1 alike, on metal3
from the core's edge to their pads. ni's branch to the feedback block leaves
at the core's edge, and the block's out riser stands on the far side of its
pad, so that out stays at least 2.65 um from ni on metal2 to metal4.

``doc/layout_counts.py`` reads the counts below from the GDS with KLayout's
Python module and writes ``doc/layout_counts.txt``. They are for the drawing
of commit 7a5e88e.

.. list-table::
   :header-rows: 1

   * - Count
     - Figure
   * - Bounding boxes
     - macro 123.5 by 341.04 um (341.05 um in its LEF), core 120.92 by
       292.15 um, stage 1 96.59 by 226.36 um (over stage 2 and part of
       stage 3), input low-pass 118.04 by 22.93 um, bias generator 105.62 by
       46.61 um, load-range block 44.21 by 18.05 um
   * - Farthest point of a gate from a tap of its type
     - nfet 4.54 um (the low-pass's MOSCAP), pfet 4.49 um (feedback block),
       of 610 gates
   * - Largest gap between contacts along a tap ring
     - 5.74 um (the ring of stage 1's lower resistor row, open for the
       chains between the rows), 1.59 um on stage 2's hold row ring
   * - via2 groups
     - 212: 180 of 2 cuts, 27 of 4, 2 of 18, 3 of 28
   * - Least spacing of out to ni
     - 2.65 um on metal4, 2.70 um on metal3, 4.77 um on metal2
   * - Empty area
     - 18.0% of the macro in 5 um tiles with no diffusion, tap, poly, li or
       metal1, 4.9% outside every tap ring

Not covered
-----------

- In run L against_fall_heavy misses (2.8772 mV at ss_cold into 330 pF
  against 1 mV), and the supply rejection misses its stretch figure (psrr,
  58.051 dB at ss_cold against 60 dB). Both stand in signoff/pending with their
  attempts in doc/failures.rst.
- The loop rows are met with little to spare on the extraction (run L): gain
  margin 10.43 dB at ss_cold into 80 pF and 10.30 dB into 330 pF,
  mid_phase_margin 55.32 deg at ss_cold into 330 pF, and the unity-gain
  bandwidth 204.6 kHz at ff_cold into 100 pF.
- There is no power-down and no figure above 85 C or below 0 C.
- Mismatch is judged on 30 fixed seeds at each corner, not on a yield run.
- The model has no supply or temperature input (each corner is its own pair of
  files), no offset, noise, supply rejection or behaviour outside the input
  range, and its range change is a step between the two ranges' networks.
