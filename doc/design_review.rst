Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases at
the worst corner with real loads. Each finding below was fixed in the plan, and
the fix was then carried into the circuit. The last column gives what the
covering run showed at tt for the circuit of commit 0daadaa, before the
low-input repair of the third round, from ``signoff run
signoff/adfbamp.toml --only spec`` on the extraction of the drawn core, and
from ``signoff sim signoff/adfbamp.toml op --corner tt --schematic`` for device
figures. The third round's table gives the circuit as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - 1
     - The vf pole sits inside both Miller loops. With a 1:1 mirror and 2.5 uA
       the inner loop crosses near 6 to 9 MHz at about -200 deg, and the
       buffer oscillates while the phase margin at the first crossing reads
       over 100 deg.
     - fatal
     - 1:4 mirror of short devices (2/0.5) into two res_high_po segments, so the
       vf and nr poles sit well above the unity crossing. The loop is swept to
       1 GHz and its phase margin is wrapped, so a phase that climbs past 0
       reads as a negative margin.
     - rows gain_margin and quiet, and the crossings figure of the loop bench
     - gain margin 26.4, 26.0 and 25.3 dB at 80, 100 and 120 pF, one unity
       crossing, quiet 0.0009 mV. The worst gain margin over corners is
       24.4 dB (ff_cold, 120 pF).
   * - 2
     - (a/b) gm8/CL is a pole of the main loop. With replica ratio x = 0.8 it
       sits at 1.24 GBW at 120 pF and the phase margin is at most 51 deg.
     - serious
     - The replica is one finger of the 50-finger output device, and the pair
       tail is seven bias units, so x is 0.38 to 0.40 over corners (0.35 to
       0.47 over 30 seeds). This is below the plan's 0.44 to 0.6, which is
       recorded in doc/failures.rst: a lower x moves the pole up.
     - row phase_margin at 80, 100 and 120 pF at every corner, replica_ratio in
       the op bench
     - phase margin 73.8, 71.3 and 68.9 deg, worst 67.9 deg (ss_cold, 120 pF),
       x = 0.39
   * - 3
     - The MOSCAP leaves strong inversion at ss_cold (v1 0.98 V, vf 0.25 V,
       margin 0.10 V) and Cc falls by about 14%.
     - serious
     - Wide lvt mirror (30/2.5) and lvt stage 2 (80/1) keep v1 at 1.14 V at
       ss_cold, and vf sits at 0.08 V there, below the plan's 0.14 V.
     - moscap_margin_mv in the op bench at every corner, vgc_min_mv (the least
       gate-channel voltage) per edge in the step bench
     - margin 0.80 V, MOSCAP 848 fF. At ss_cold the margin is 0.47 V at DC, and
       the gate-channel voltage stays at 0.99 V or more during a falling edge
       into 120 pF, 0.40 V above the 0.59 V threshold.
   * - 4
     - Falling slew at ss_cold is below the input's edge rate, so M8 cuts off,
       v1 winds down and out undershoots.
     - serious
     - 30 uA sink (60 bias units), and an anti-windup clamp on v1 in stage 2
       that was added after the windup was seen from power-up.
     - rows settling and no_reversal at every corner, overshoot_mv per edge in
       the step bench
     - settling 2.44 us, no reversal, 19.0 mV rising and 23.5 mV falling
       overshoot at 100 pF. At ss_cold into 120 pF the falling overshoot is
       83.2 mV and the settling 3.73 us.
   * - 5
     - The vf window at ss_cold is narrower than a step needs, so rising
       edges drive vf to 0 and open the outer loop.
     - serious
     - Pair tail of 3.5 uA, so the diode keeps current while the replica
       doubles on a rising edge.
     - vf_min_mv and margin_min_mv per edge in the step bench, v1 and vf per
       seed in the offset bench
     - least vf 54 mV on the rising and 88 mV on the falling edge at 100 pF.
       The least over corners and loads is 25 mV (ss_cold, 120 pF), where the
       diode keeps about 31% of its quiescent current, read as that vf over
       the 81 mV of vf at rest, because the mirror copies the diode's current
       into the load (doc/failures.rst).
   * - 6
     - The start-up bench could pass a broken generator: a release threshold
       that never releases at ff_hot, or a dead generator timed at the run's
       length.
     - serious
     - The start-up measurement prints 999 us for a final current under
       0.5 uA, for a resistor voltage over UT outside 1.5 to 2.5, or for a
       start-up device whose gate-source voltage is still above 0.25 V.
     - row startup with 30 seeds at every corner, and the tests of
       benches/measure.py for each sentinel
     - 10.6 to 10.7 us over 30 seeds, resistor voltage 1.75 to 1.86 UT,
       start-up gate at 8 to 10 mV. The worst over corners is 11.7 us
       (ss_cold). The planted fault tests/faults/startup_never_released.patch
       fails row startup.
   * - 7
     - A summed replica current makes the inner loop regenerative.
     - minor
     - The replica drain sits on the reference diode, which carries
       I_ref - I_r.
     - diode_ua against iref_minus_ir_ua in the op bench, and the planted
       fault tests/faults/fb_outer_pair_swapped.patch on the outer pair
     - 0.984 uA in the diode against 0.984 uA for I_ref - I_r. The planted
       fault fails row function_tt.

Checked and found sound in the review: the loop signs, stage-1 and pair tail
headroom at 0.8 V and ss_cold, stage-2 and M8 headroom, systematic offset, the
feedforward from inp, offset and MOSCAP area, and the CPU time of a whole run.
The runs agree: at ss_cold with inp at 0.8 V the stage-1 tail has 0.25 V and
the pair tail 0.16 V of drain voltage (op bench, ``--schematic``), and the
systematic output error is under 0.3 mV at every corner.

Second round: the first cut and the plan for its layout
-------------------------------------------------------

The landed first cut and the plan for drawing the core were read again, with
short simulations at the worst corners, and one more reading of the plan worked
the local loop by hand. Each case below holds. The results come from
``signoff run signoff/adfbamp.toml --only spec`` at commit 0daadaa on the C-only
extraction of the drawn core with the bias generator as schematic, unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 8
     - The local Miller loop v1, v2, replica, nr, mirror, vf, MOSCAP, v1 is
       lightly damped, and the main-loop rows cannot see it. Cut at the
       stage-2 gate, the first cut crossed unity at 15 MHz with 12.9 deg and
       5.7 dB at ff_hot into 80 pF.
     - serious
     - Half the load resistor and half the stage-1 tail, so Af and gm1 fall
       together, and a 1.5 uA stage-2 sink, which puts the local crossing near
       7 MHz, well below the vf pole. The attempts are in doc/failures.rst.
     - rows local_phase_margin and local_gain_margin at 80, 100 and 120 pF at
       every corner (bench local)
     - 49.2 deg and 19.2 dB at ff_hot, 80 pF, the worst of 15 runs (48.7 deg
       and 17.4 dB on the schematic). The main loop keeps 67.9 deg.
   * - 9
     - The obvious repairs make the local loop worse: a series resistor, another
       replica ratio or more capacitance on v2.
     - fatal to the repair
     - None of them is used. The replica ratio stays at 0.39, and no capacitor
       is added; the loop is repaired by its gains and the vf pole.
     - bench local; rows settling, no_reversal and quiet at ss_cold, 120 pF;
       supply_current; vf_min_mv of each edge in bench step
     - settling 3.73 us, no reversal, quiet 0.0016 mV at ss_cold, 120 pF;
       42.5 uA at tt. The least vf on a rising edge is 25 mV there (see
       doc/failures.rst).
   * - 10
     - nr is the node that extraction hurts most: 15 fF more costs 3 to 4 deg.
     - serious
     - The replica is its own 2/1 finger beside the reference diode, and nr is
       about 7 um of narrow wire with the generators' metal1 trimmed off its
       strips. The repair was sized with 15 fF more on nr (45.8 deg, 15.4 dB).
     - bench local on the extracted core; ``signoff extract
       signoff/adfbamp_core.toml``
     - nr carries 3.4 fF of wiring against the 3 fF estimate.
   * - 11
     - Benches that probe devices or nets two levels down void their runs on
       the extracted core.
     - serious
     - v1, v2, vf and nr are nets of the core's schematic and labelled in the
       drawn cell's top level. The step bench writes the gate-channel voltage
       of the MOSCAP from node voltages, and device figures come from the op
       bench with ``--schematic``.
     - every row run with the core extracted
     - all 17 rows with a bench ran on the extraction.
   * - 12
     - A deck cannot cut v1 inside a flat extracted core.
     - serious
     - Bench local is a command bench that moves the pfet_01v8_lvt gates on v1
       to a new node of its copy of the netlist and refuses a netlist with no
       such gate.
     - tests/test_local.py; bench local
     - 17 gates are moved in the extraction (16 fingers of XM6 and XM20), 2 in
       the schematic.
   * - 13
     - An ideal bias source in the core-alone bench biases the core off-corner.
     - serious
     - The core-alone bench takes its bias from the bias generator's schematic.
     - row core_phase_margin in signoff/adfbamp_core.toml
     - 67.9 deg at ss_cold, 120 pF, the worst of 15 runs. The row stays on
       signoff/pending, because the sign-off passes no row of kind analog whose
       bench holds an undrawn cell.
   * - 14
     - Worked by hand from the plan's pole positions, the local loop has an
       integrator, a zero at (a/b) gm8/CL and a pole at vf. With the zero at
       3 to 4.5 GBW and the vf pole at 4 GBW its margin is near zero at any
       crossing, and resizing inside those targets cannot cure it.
     - serious
     - The same repair as finding 8. The local loop is budgeted on its own at
       80 to 120 pF, and its crossing is placed by gm6 and the v2 capacitance
       between the zero and the vf pole.
     - as finding 8
     - as finding 8

Third round: outside the input range, the drawn macro and the load range
------------------------------------------------------------------------

The landed buffer was run outside its small-signal range on its extracted core,
its documents were read against a clean CI run, and the plan for the drawn
macro and the class-AB output was broken with short simulations. The results
below come from run A of the README, ``signoff run signoff/adfbamp.toml`` on the
extractions of the drawn core and bias generator, and from ``signoff run`` on
the three configurations of kind analog, unless a row names another run.
Findings 19, 20, 22 and 23 belong to the heavy range, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 15
     - Below the input range the buffer oscillates instead of clipping: inp
       held at 0.6 V (ss_cold, 120 pF) or 0.5 V (ff_hot, 80 pF) gives 1.3 to
       1.9 V peak-to-peak, because the feedback block's tail leaves saturation
       before stage 1's does.
     - serious
     - The block's pair is lvt, so its tail keeps 0.35 V at 0.9 V. Two release
       devices on stage 1's tail, gates on vbn, take the tail from the pair
       below the input range, so stage 1 gives up first, and the one on v1 then
       holds the output at 0 V. The block's diode and mirror are lvt, which
       keeps the block alive above the range too (doc/failures.rst).
     - project rows hold_quiet and hold_recovery, inp held at 0, 0.3, 0.5,
       0.7, 1.2 and 1.5 V at 80 and 120 pF at every corner; the planted fault
       tests/faults/release_gates_on_vss.patch
     - out moves by at most 0.0018 mV in any hold (ss_cold, 120 pF, inp at 0.7 V) and is back within 0.9 mV in at most 6.3 us. Below about 0.6 to 0.67 V out sits at 0 V. The planted fault with the release devices' gates on vss swings 941 mV peak-to-peak (ss_cold, 120 pF, inp at 0.5 V), and row hold_quiet fails.
   * - 16
     - Every slow power-up passes through that state: a 1 ms supply ramp with
       inp at vdd/2 oscillates 0.54 to 0.95 V peak-to-peak for about 200 us,
       and a 1 us ramp overshoots out to 1.61 V at ss_cold.
     - serious
     - The same repair, and an lvt mirror in the bias generator, so that it
       reaches its full current at 0.92 V, before stage 3 can drive. The
       release device is split in two, so the hand-back is gentle.
     - project rows ramp_monotonic and ramp_current at 120 pF at every corner;
       bench ramp at tramp = 1 us for the datasheet
     - 8.5 mV at worst (ff_cold) and at most 84.3 uA (ff_hot). The 1 us ramp peaks at 1.10 V at ss_cold, against 1.61 V before (run D of the datasheet).
   * - 17
     - core_phase_margin's pending row blames the sign-off for the undrawn
       bias generator.
     - minor
     - The bias generator is drawn, so the row runs on both extractions.
     - ``signoff run signoff/adfbamp_core.toml``
     - core_phase_margin 69.2 deg (ss_cold, 120 pF) on both extractions, SIGNOFF PASS, and the row left signoff/pending.
   * - 18
     - More input area cannot reach 150 nV/rtHz at 0.25 uA of tail.
     - serious for the stretch row
     - Three attempts: a larger pair, twice the tail with Af Cc raised, a
       degenerated mirror. The second and third reach the figure on the
       schematic but each breaks the light-range phase margin at 220 pF, so
       none is adopted.
     - bench noise at tt and ss_hot with every binding row of each attempt,
       doc/failures.rst and doc/noise_attempts.rst
     - 294 to 355 nV/rtHz on the extraction. The attempts read 143.6 to 200.5 nV/rtHz at ss_hot on the schematic and 47.1 to 53.9 deg at 220 pF.
   * - 19
     - The class-A buffer cannot serve 1 nF at a GBW that meets 200 kHz at
       100 pF.
     - serious
     - Class AB by current subtraction in stage 3 (two 1/1 fingers of M8 take
       a 1.34 uA reference, the remainder mirrored 1:30 into the sink above a
       vbn floor of 16 units, r = 0.6), and a static heavy input that halves
       the stage-1 tail and the feedback block's replica weight.
     - locked mid_* and heavy_* rows, run A of the README
     - mid_phase_margin 60.1 deg (ss_cold, 330 pF) and every mid_* row met;
       heavy_phase_margin 63.6 deg, heavy_gain_margin 19.3 dB, heavy_settling
       13.1 us and every heavy_* row met; heavy_model_ugb 0.605% once the
       model knows both ranges
   * - 20
     - Toggling heavy while running glitches out by 19 to 25 mV.
     - serious
     - A fixed vbn-derived current replaces the removed finger's quiescent
       share, so the DC current into nr is the same in both ranges (finding
       34 for the instants of the change).
     - project rows range_glitch and range_recovery at 330 pF, run A
     - 6.82 mV at worst (ss_hot), back within 0.9 mV in 7.9 us at worst (tt)
   * - 21
     - Drawing the bias voids the start-up row and its fault, because benches
       read @m probes inside it.
     - serious
     - vr and vst are labelled in the bias generator's top cell and the
       benches read them. The start-up fault edits the bias generator's layout
       script.
     - rows startup and bias_startup on the extraction; the fault
       tests/faults/startup_never_released.patch
     - startup 11.6 us at worst (run A), bias_startup the same bench in run B.
       The start-up fault reads 999 us in all 150 runs of run B.
   * - 22
     - Several heavy rows would pass on a circuit whose heavy input does
       nothing.
     - minor
     - Each *_heavy bench sweeps the loop gain again with heavy low and
       withholds its figures unless the unity-gain bandwidth with heavy high
       is at most 0.75 of it; row range_proof reads that ratio.
     - the planted fault tests/faults/heavy_unconnected.patch, caught by row
       range_proof
     - range_proof 0.661 at worst (ff_cold, 1 nF, run A); with the fault every
       ratio reads 1.000 and every heavy bench withholds its figures
   * - 23
     - In heavy the stage-1 pair works 23 to 32 mV lower, against the block's
       drop-out.
     - minor
     - The release devices set where stage 1 gives up, 0.6 to 0.67 V, against
       the block's drop-out near 0.45 V at ss_cold, which leaves more than the
       32 mV.
     - the held-input rows in both ranges, run A
     - every hold at 0, 0.5 and 0.7 V is quiet in both ranges (0.55 mV at
       most); the recovery in the heavy range is missed for the reasons of
       finding 26's row
   * - 24
     - The documents hide supply current at the extreme corners, the load of
       the settling row and the meaning of the "schematic" label.
     - minor
     - The datasheet gives the supply current at every corner, names the
       settling row at 100 pF with 120 pF as an extra figure, and the README
       explains the label.
     - doc/datasheet.rst and README.md
     - supply current 33.7 uA (ss_cold) to 59.7 uA (ff_hot), 43.1 uA at tt; settling 3.12 us at 100 pF and 3.78 us at 120 pF.
   * - 25
     - A fast supply step drives out to the rail.
     - minor
     - Supply rejection against frequency and a 50 mV step in 1 us are plotted
       in the datasheet.
     - bench supply at tt, ss_cold and ff_hot (no row)
     - the 50 mV step in 1 us moves out by 10.9 to 16.1 mV for about 1 us; rejection is 80.7 dB at 10 Hz and 14.9 dB at 100 kHz at tt.

Fourth round: the drawn macro outside its range, its layout and its CI
----------------------------------------------------------------------

The drawn buffer was run on its extraction in cases that its own benches did
not run, its layout and LEF were read and rendered, its CI was timed on a
clean clone, and the plan for the class-AB output and the heavy range was broken
with short simulations on copies (findings 34 to 37). The results below come
from run A of the README (``signoff run signoff/adfbamp.toml`` at commit
b89ab78) and run B (the three configurations of kind analog at the same
commit), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 26
     - Held at 1.6 V at ss_cold (vdd 1.62 V, 120 pF) the class-A buffer
       limit-cycled at 17.4 mV peak-to-peak, because M8 left saturation while
       its replica did not and vf collapsed.
     - serious
     - The feedback block's replica is two 1/1 fingers of M8, the class-AB
       control's replica keeps part of its reference near the rail, and the
       stage-2 rising clamp holds M8 near 50 uA above the sink.
     - rows hold_high_quiet and hold_high_recovery (inp at 1.5, 1.6, 1.7 V and
       vdd), and hold_quiet_heavy and hold_recovery_heavy
     - light range quiet within 0.000002 mV and back in 3.56 us at worst; heavy
       range quiet within 0.264 mV; the heavy recovery is missed (see the
       README's results and signoff/pending)
   * - 27
     - Every power-up lifted v1 above vdd, by 0.49 V at ss_cold and 0.70 V
       at ff_hot on a 1 us ramp.
     - serious
     - The cause was the bias generator's start-up kick (doc/failures.rst).
       The start-up device is a 1:4 mirror of a diode on vst, so it can never
       pull more than four times the pull-up current; stage 2 holds v2 at vdd
       while the bias starts. Every tap ring is strapped (finding 29).
     - rows powerup_rails and powerup_rails_heavy (1 and 10 us ramps)
     - v1 and vf within 238.2 mV of the rails at worst (ff_cold, 330 pF, 1 us)
   * - 28
     - A brown-out to 0.9 V with a 10 us return overshot out 447 mV above inp
       (ss_cold, 120 pF).
     - serious
     - The stage-2 hold also rises while M8 at full gate drive could not carry
       100 uA, so v2 stays at vdd through the dip and M8 comes back off.
     - rows brownout_rails, brownout_overshoot and their heavy rows
     - out at most 2.75 mV above inp after the return (ff_hot, 1 nF), v1 and
       vf within 2.54 mV of the rails
   * - 29
     - Single via3 cuts on every metal4 riser, a bias mirror whose matching
       claim was untrue, tap rings tied at one to three contacts, a wrong core
       size.
     - serious
     - Two cuts at each end of every riser and 2 x 2 on the supply and out
       risers, with the vias under them; the bias mirror in single 4/8
       fingers, xp1 xp3a xp3b xp2 over xp2 xp3b xp3a xp1; every tap ring
       strapped on metal1; the sizes from the drawing.
     - DRC, LVS and pex of every drawn configuration (run B); the README's
       "Drawn blocks"
     - drc, lvs and pex pass on the core, the bias generator and the macro
       (run B)
   * - 30
     - CI took 48 min on 8 cores, most of it the start-up fault rerunning the
       whole buffer's 30-seed row.
     - serious
     - The start-up row and its fault run the bias generator into the core's
       bias diode with a 100 ns step limit, and the fault moved to
       signoff/adfbamp_bias.toml.
     - .ci/run on a clean clone under ``time``
     - run A took 12.7 min and 80.6 CPU-minutes with every row of both ranges;
       the CI time is in the closing note of the change
   * - 31
     - The release device on v1 leaks 0.3 mV of offset at 0.8 V, -65.9 dB of
       THD for 0.9 +/- 0.1 V at 1 kHz.
     - minor
     - none in the circuit
     - row offset at 0.8, 0.9 and 1.0 V; heavy_offset at 0.9 V
     - offset 6.27 mV at worst (ff_hot, 0.8 V), heavy 5.97 mV; the THD figure
       is not run yet
   * - 32
     - The class-A sink undershot 75 mV on the falling step into 120 pF at
       ss_cold.
     - minor
     - class AB
     - bench step, run A (``overshoot_mv_2``)
     - 23.1 mV at ss_cold, 120 pF
   * - 33
     - A 0.36 V supply fall in 1 us drives out 767 mV high.
     - minor
     - none in the circuit; the datasheet advises a filtered supply
     - bench supply
     - as in the third round's finding 25
   * - 34
     - A slow gate ramp alone leaves about 11 mV of range-change glitch at
       ss_cold.
     - serious
     - The removed finger and its replacement move by steering pairs on one
       ramp against one mid level, with their sources at one potential, so
       their sum into nr holds through the change. The ramp is 30 nA into an
       lvt nfet gate, and the steered current moves in 5.4 us (10 to 90%, tt).
     - rows range_glitch and range_recovery
     - 6.82 mV at worst (ss_hot), 7.9 us at worst (tt)
   * - 35
     - A class-AB sink that follows v2 gets nothing while the bias starts.
     - serious
     - a vbn floor of 16 units in the sink (8.3 uA at tt), which the control
       only adds to, and the stage-2 hold of v2
     - the power-up and 1 ms ramp rows in both ranges
     - 1 ms ramp 3.86 mV (light) and 0.127 mV (heavy) of variation, 89.3 uA at
       most
   * - 36
     - The CI budget does not close with the levers first named.
     - serious
     - as finding 30; each heavy-low proof is a second .ac sweep of the same
       run; holds run at three and four levels a row; every fault aims at a
       short row
     - .ci/run on a clean clone under ``time``
     - given in the closing note of the change
   * - 37
     - Switching the release devices with the tail would move the hand-over
       toward the block's drop-out.
     - minor
     - the release devices stay unswitched
     - offset at 0.8 V and the held-input rows in both ranges
     - offset met in both ranges; every hold below the range quiet in both

Fifth round: process pairings, mismatch, the drawing and the checkouts
----------------------------------------------------------------------

The class-AB buffer of both ranges was run on its extraction in cases that its
benches did not judge, at process pairings that the five corners left out,
under mismatch of the supply current, and with its layout measured from the
GDS. The locked corner ff_cold now pairs the fast FETs with the high poly
sheet. The rows below cover the findings that the circuit, the drawing and the
scripts answer now. Findings 40 to 48 and 50 to 53 and 55 belong to the
class-AB, noise and power-down work that follows. Results come from run A of
the README (``signoff run signoff/adfbamp.toml`` at commit 5a00f2b) and run B (the three configurations of kind analog at the
same commit), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 38
     - With fast FETs and high poly (0 C, 1.98 V) the stage-2 hold stays
       asserted and out sits at 0 V (bench function, error 1000 mV, 26 uA of
       supply), because four 0.42/20 pull-ups from vdd outdraw half a bias
       unit whose current falls with the poly sheet.
     - fatal
     - XM41 is two whole bias units, so the hold lets go 3.6 times clear of
       its pull-ups at ff_cold (3.3 in the worst of 30 seeds). The drop-out
       device XM62 is wider so that it still asserts the hold at 0.9 V. The
       bias generator's own start-up sense, 1.6 times before, has six
       pull-ups and a sense device three times xn1 (3.6 times). The op bench
       prints every margin.
     - ff_cold on the high poly sheet in every row; bench op; the planted
       fault dropout_gate_on_nh on row function_tt
     - function 0.34 mV at ff_cold (run A); hold margin 3.59 at ff_cold and 3.43 in the worst of 30 seeds there, start-up sense 3.61 and 3.45 (op, schematic); the fault is caught (run A, faults 6 of 6)
   * - 39
     - The supply current at tt passes 50 uA under mismatch (30 seeds,
       extracted, 48.45 uA mean, 2.17 uA sigma, 55.0 uA at three sigma).
     - serious
     - the matching devices behind the common part grown (finding 54) and
       M8's quiescent current lowered from 31.3 to 27.8 uA through the
       class-AB reference, with the replacement current XM40 following it
     - project rows supply_spread and supply_spread_heavy (bench supply_mc,
       30 seeds at tt, mean plus three sigma at most 50 uA); range_glitch
     - supply_spread 49.05 uA and supply_spread_heavy 48.89 uA (run A), no seed over 48.34 uA; 44.28 uA nominal at tt; range_glitch 7.23 mV (ss_hot)
   * - 49
     - The drawing's claims and taps: a 4.32 um gap in the bias n-tap ring,
       38 of 356 gates over 5 um from a tap, the core guard ring on one via1
       and one via2, inp 0.3 um beside out for 15.3 um, 45 of 68 via2 groups
       a single cut, stale counts in the datasheet.
     - serious
     - tap columns and strips in the bias generator and stage 1, the guard
       ring tied at both ends on 2 x 2 cuts, inp brought in at its stage-1
       pad like inn and out moved away, at least two cuts in every via2 group,
       and every count in the documents generated from the GDS by
       ``doc/layout_counts.py``
     - DRC, LVS and extraction of every drawn configuration;
       ``doc/layout_counts.txt``
     - run B: DRC, LVS and extraction clean on the core, the bias generator and the macro; 0 of 373 gates over 5 um from a tap (4.20 um nfet, 4.56 um pfet), 69 via2 groups and none single, out 2.65 um from inp on metal4, bias n-tap ring gaps at most 1.51 um (layout counts of commit 933c0c4)
   * - 54
     - 71% of the supply's spread is common to every current (ibias 1.14 uA,
       the core diode XM0's threshold 1.03 uA, the rest 1.03 uA of sigma), so
       growing the class-AB devices alone cannot close it.
     - serious
     - XM0 and the class-AB reference XM32 as stacks of two halves of 2 um
       long fingers (four times the area at the units' own length, since a
       4/4 device would feed 0.71 times the current into every 2/2 mirror),
       the bias generator's lvt mirror at 12/12, the remainder mirror at 4 um
       length; the start-up chain's overhead down from 0.29 to 0.19 uA
     - the same rows; by threshold sensitivities at the operating point, the
       sigma left is set by the bias mirror (0.71 uA), the replica fingers
       (0.64 uA) and XM0 (0.48 uA)
     - supply sigma at tt 1.43 uA in the light range against 2.17 uA before (run A, 30 seeds)
   * - 56
     - Each checkout ran another checkout's Python, through a path file that
       ``make deps`` wrote into the interpreter's site-packages.
     - serious
     - every command script puts its own checkout's ``src`` first,
       ``pytest.ini`` does the same for the tests, ``make deps`` writes
       nothing outside the checkout, and a bench under signoff stops if its
       package is not the checkout's that it was started in
     - ``tests/test_checkout.py``: a bench run in a copy whose offset
       measurement adds 500 mV prints the copy's figure
     - passed in CI (three tests of ``tests/test_checkout.py``)

The class-AB findings of the same round are answered by the knee boost of
attempt 6 in doc/failures.rst ("A class-AB sink of five times its quiescent
current"). Results come from run A of the README and the datasheet (commit
e33ada1) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 40
     - The class-AB output gives only 1.6 times its quiescent current, because
       the sink is the floor plus 30 times the reference less M8's replica.
     - serious
     - a knee boost: two M8 fingers against 0.3 of a unit, the deficit
       mirrored 40 times into the remainder diode, a falling clamp into v1,
       dead zones on the boost and the feed, all held off in the power-up
       state (six attempts in doc/failures.rst)
     - bench classab on the whole buffer, on the extraction, and project row
       classab_sink (at least 5); planted fault
       tests/faults/knee_boost_gate_on_vss.patch
     - sink 6.71 (ss_cold) to 12.35 (ff_cold) times the quiescent current;
       the fault reads about 1.6 and fails the row
   * - 41
     - Falling steps overshoot by up to 47%, and no row judges the overshoot.
     - serious
     - rows on the step benches' own figures; the sink of finding 40
     - project rows overshoot_rise, overshoot_fall, overshoot_rise_heavy and
       overshoot_fall_heavy (each edge at most 20 mV at every load of the step
       benches)
     - overshoot_rise_heavy 2.05 mV and overshoot_fall_heavy 4.18 mV met, and
       330 pF within 9.9 mV; overshoot_rise 21.6 mV and overshoot_fall
       24.0 mV missed at 80 to 120 pF, the closed loop's own response (a
       1.71 dB peak of out over inp at 871 kHz through inp's path into the
       feedback block), in signoff/pending
   * - 42
     - A hold's return into 1 nF misses 20 us, and the band was taken about inp,
       so the heavy range's systematic offset at ff_hot read 999.
     - serious
     - the band about out's own level over the microsecond before the hold;
       the 20 us kept; the boosted sink and the heavy range's raised ceiling
     - rows hold_recovery, hold_high_recovery and hold_recovery_heavy;
       tests of ``measure.py hold`` in ``tests/test_measure.py``
     - hold_recovery_heavy 17.3 us at most (ss_cold, 1 nF, from 0.5 V), 9.4 us
       at most into 330 pF; hold_recovery 3.7 us, hold_high_recovery met
   * - 43
     - The rising clamp conducts in an in-range step (ss_cold, 120 pF).
     - minor
     - open: the step benches print the clamp's peak excess on every edge; the
       ceiling was not moved, because the 80 to 120 pF rises are the closed
       loop's own response (finding 41)
     - benches step and step_heavy (clamp_peak_na_N, from a sense copy of
       the clamp's finger and unit outside the buffer); tests of
       ``measure.py step`` in ``tests/test_measure.py``
     - the clamp conducts on the rising edge at ss_cold into 100 and 120 pF
       (7.3 and 31.0 nA) and at ff_cold into 120 pF (22.2 nA), and on every
       rising edge into 330 pF and 1 nF; it stays off on the rising edge at
       tt, ss_hot and ff_hot up to 120 pF (run A)
   * - 44
     - The heavy range at a light load barely holds its local loop, and the
       light range at 1 nF was not run.
     - minor (outside the ranges)
     - none in the circuit; the datasheet gives both
     - benches local_heavy at 80 pF and loop at 1 nF with heavy low
     - heavy high at 80 pF: 6.6 to 20.8 deg; heavy low at 1 nF: 36.3 to
       42.4 deg of phase margin (run F of doc/datasheet.rst)
   * - 45
     - A fast supply step still moves out by 0.3 V.
     - minor
     - none in the circuit; the datasheet gives the figures
     - bench supply_step (the supply to the other end of its range in 1 us
       and back)
     - ss_cold, 120 pF: -221 mV on the rise to 1.98 V and +331 mV on the fall
       back (run F of doc/datasheet.rst)
   * - 51
     - A source past about 2.6 times the quiescent current starves the
       feedback block's reference diode.
     - serious
     - the source ceiling stays at 50 uA on a step; the heavy range's raise to
       about 87 uA waits for a timer, so only a long slew gets it; the benches
       print the least nr diode current and the least vf on every edge, from a
       sense copy of the diode outside the buffer
     - benches step, step_heavy, hold and brownout
     - least nr diode current on a light-range edge 448 nA (ss_cold, 330 pF,
       falling, run A); on the heavy range's falling edge into 1 nF it reads
       -1.6 to 7.1 nA at every corner but ff_hot (288 nA), as out slews down
       and the block's pair steers its tail away from nr, with the fall's
       overshoot 4.2 mV at most
   * - 53
     - A raised source ceiling breaks the ramp and brown-out rows.
     - serious
     - power-up and brown-out are a state of their own: the boost, the clamp
       and the heavy range's raise return through the stage-2 hold and the
       supply detector, so the ceiling stays at 50 uA until the supply is in
       range; the ramp and brown-out benches print M8's peak current
     - rows ramp_current, ramp_current_heavy and the brown-out rows; benches
       ramp and brownout (m8_peak_ua)
     - ramp_current 79.3 uA and ramp_current_heavy 89.8 uA at most, M8 at
       63.1 uA at most in the 1 ms ramp and 106.7 uA in a brown-out's return
       (ff_hot, 1 nF); ramp_monotonic 18.6 mV (run A)

Seventh round: the output between its loads, the heavy range and the budget
---------------------------------------------------------------------------

The drawn class-AB buffer was run at loads and DC currents between the rows'
points, with trial switches for the power-down mode in a copy of the
schematic, and the current budget of the noise and power-down work was
recounted. Rows 62 to 65 belong to the power-down mode and 71 to 73 to the divided
stage 1. Those are still open and name the work that will cover them. Rows 66
to 68 and 75 to 77, the class-AB output's hand-back and the closed loop's
peaking, are closed by the input low-pass and the soft hand-back, and their
results come from runs A and J of the README and the datasheet as they now
stand. The results of rows 65, 69, 70, 74 and 78 come from run A at commit
47abfe2 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 62
     - A wake from a held out pulls it far below inp, because the sinks come
       back while M8 is still off.
     - fatal
     - a wake state in which the sinks follow M8 in
     - open: the held-wake and 1 us pulse rows of the power-down mode
     - not built
   * - 63
     - The class-AB power-up state is not re-entered on a wake.
     - serious
     - the state ends on a delay started by gh
     - open: the wake benches of the power-down mode, with M8's peak
     - not built
   * - 64
     - The planted hold fault of the power-down plan cannot fail the off
       current.
     - serious
     - the fault is aimed at the en-falling row at tt into 100 pF
     - open: the power-down mode's [[fault]] entry
     - not built
   * - 65
     - The power-down rows would cost about 5.6 min of CI wall on a 23.4 min
       run, with pytest on one core for 5 min.
     - minor
     - pytest on every core; the power-down runs counted and timed on a clean
       clone before the set is fixed
     - ``make unit`` (pytest-xdist, ``-n auto``); the power-down rows remain
       open
     - pytest 4:36 on one core, 1:42 on eight (640 passed, 2 xfailed)
   * - 66
     - The knee boost acts in light-range falls between the rows' loads, and
       its hand-back overshoots.
     - serious
     - a hand-back whose gain rises gradually below the knee; rows at 150 and
       220 pF
     - rows overshoot_rise, overshoot_fall, against_rise and against_fall at
       80 to 330 pF; ``make edges`` (doc/overshoot.png)
     - the input low-pass, a square-law boost below the knee and a deep boost
       once M8 is off; every edge met at every load and corner (run A)
   * - 67
     - A few uA pushed into out put the fall at the knee.
     - serious
     - the soft hand-back of 66, with DC-load rows
     - rows overshoot_*_dc, against_*_dc, overshoot_*_pushed,
       against_*_pushed and their heavy rows
     - met at every corner (run A); 1.01 mV back at ss_cold, 220 pF, 10 uA
       pushed, a point between the rows (doc/failures.rst)
   * - 68
     - Small steps overshoot 14 to 20%.
     - minor
     - the datasheet gives the closed loop's peaking and a 50 mV step
     - ``make edges`` (run J, doc/edges.txt): benches closed and step_small
     - see the datasheet's Input low-pass
   * - 69
     - The divided stage 1 does not fit under the supply rows.
     - serious
     - at least 1.6 uA freed at tt: the remainder mirror halved, the drop-out
       pair at half a unit, the sink floor at ten units and the replacement
       current off in the light range (doc/failures.rst, "Supply current for
       the divided stage 1")
     - rows supply_current, heavy_supply_current, supply_spread and
       supply_spread_heavy
     - 41.98 uA at tt (1.94 uA freed) and 41.97 uA in the heavy range; 46.63
       and 46.85 uA at mean plus 3 sigma of 30 seeds
   * - 70
     - The supply rows' margin is below the 30-seed estimate's own scatter.
     - serious
     - design to 48.7 uA at mean plus 3 sigma of 100 seeds
     - ``make supply-seeds`` (doc/supply_seeds.txt)
     - 46.40 uA (light) and 46.57 uA (heavy) over 100 seeds at tt
   * - 71
     - The noise budget of the divided stage 1 is optimistic at ss_hot, and
       its degenerated v1-side device leaves saturation at ff_hot.
     - serious
     - a plain v1-side device and a 1.3 uA tail, paid for by row 69's current
     - the noise row and the op bench's saturation spare (see "The divided
       stage 1" below)
     - closed below
   * - 72
     - The systematic offset misses 0.5 mV in the heavy range, and the
       division adds to it.
     - minor
     - a cascode on the turnaround output
     - the op bench's offsets (see "The divided stage 1" below)
     - closed below
   * - 73
     - Stage 3's release copy follows stage 1's tail.
     - minor
     - XMR rescaled or fed from the moved release device
     - the hold and ramp rows (see "The divided stage 1" below)
     - closed below
   * - 74
     - The heavy range is only part-steered at ff_hot: the ramp settles 7 mV
       above vmid and XM14B splits 130/206 nA.
     - serious
     - the heavy clamp XM54 as one 0.42/1 finger; the op bench prints each
       steering pair's split; supply_mc prints the ramp's distance past vmid
       and runs at every corner in both ranges
     - rows range_side and range_side_heavy (every one of 30 seeds at every
       corner, at least 160 mV), range_glitch, range_recovery and
       range_proof; bench op
     - 354.1 mV (light) and 207.7 mV (heavy, ff_hot) in the worst seed;
       steered finger 97.7% and replacement 99.3% to their sides in the worst
       of 30 seeds (op, schematic); range_glitch 7.91 mV, range_recovery
       12.17 us, range_proof 0.652
   * - 75
     - The rising edge at 150 to 220 pF misses through the closed loop's own
       peaking.
     - serious
     - a low-pass ahead of both pairs, the seventh attempt at the pending
       overshoot rows
     - overshoot_rise at every load of the step benches, 150 and 220 pF added
     - met at every load and corner (run A); off the pending list
   * - 76
     - With current pushed into out the fall chatters, and an overshoot row
       passes it.
     - serious
     - the step benches print the largest move against the edge; pushed rows
       at 80 pF
     - the against rows of every step case, and the pushed rows at 80 pF
     - met at every corner (run A)
   * - 77
     - No knee position clears every case, and a one-finger knee replica
       makes it worse.
     - serious
     - the knee and its two-finger replica stay, with a continuous onset
       below the knee
     - the pushed rows at ss_cold; the knee replica keeps two fingers
     - a continuous onset (square law) wholly below the knee, with a deep
       boost once M8 is off (doc/failures.rst)
   * - 78
     - The listed candidates cannot free 1.6 uA without breaking rows.
     - serious
     - the replacement current switched at the ramp's crossing, the mirror,
       the drop-out pair and a lower floor
     - the range rows at every corner; both supply rows on 100 seeds
     - the replacement moves with XM14B at the crossing by its own lvt pair;
       range_recovery 12.17 us at most; 1.94 uA freed

The divided stage 1
-------------------

Work order 8 divided stage 1's signal current after a larger pair
(doc/noise_attempts.rst, attempt 5). These rows close the findings of the
plan's noise reviews. Results come from run A of the README (``signoff run
signoff/adfbamp.toml`` at commit 5266cba, extracted), and device figures from
``signoff sim signoff/adfbamp.toml op --schematic`` at every corner on the same
cells, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 46
     - Flicker noise dominates the biopotential band: 15.1 uVrms from 0.5 to
       150 Hz at tt.
     - serious
     - a 400 um2 pair on a 1.5 uA tail, its signal current divided by 8
     - the noise bench's band figure at every corner (datasheet, Noise)
     - 4.12 uVrms at tt, 3.89 to 4.54 uVrms over the corners
   * - 47
     - A divided stage 1 without degeneration is noisier than the undivided
       one.
     - serious
     - every division device degenerated, the diodes and copies by 0.17 V and
       the turnaround by 0.4 V, all on res_high_po, whose body makes its
       thermal noise in ngspice (res_xhigh_po makes none there)
     - row noise at every corner
     - 111.86 nV/rtHz at tt, 109.09 to 129.58 over the corners (ss_hot)
   * - 52
     - v1 has 0.17 V of headroom at ff_hot, too little for a degenerated
       v1-side device.
     - serious
     - stage 2's M6 at 5/2 in place of 80/1, so vdd - v1 is 0.47 V at ff_hot
     - the op bench's saturation spare of every division device
     - at least 115 mV (XM81, ff_hot); XM82 547 mV and XM84 630 mV at worst
       (op, schematic of commit 247fefd, the same stage 1)
   * - 55
     - The estimate left out the turnaround, its doublet and its area.
     - serious
     - an lvt turnaround whose degeneration is bypassed above about 10 kHz,
       which keeps the nt pole near 10 MHz; the area in the datasheet
     - mid_phase_margin at every corner; the macro's LEF
     - 55.47 deg at ss_cold into 330 pF; the macro is 123.5 x 341.05 um (was
       123.5 x 162.14)
   * - 71
     - The noise table was optimistic at ss_hot, and a degenerated v1-side
       device left saturation at ff_hot.
     - serious
     - the v1-side device degenerated after all, with M6 narrowed (row 52),
       and a 1.5 uA tail
     - row noise at ss_hot; the op bench's saturation spare
     - 129.58 nV/rtHz at ss_hot; XM81's spare as in row 52
   * - 72
     - The division adds to the systematic offset.
     - minor
     - the turnaround's output segment count one above its input's (1.5%),
       which centres the light range over the corners
     - the op bench's out_dc_mv, light range, every corner
     - -0.27 to +0.34 mV (op, schematic of commit 247fefd); the heavy range
       was not read here
   * - 73
     - Stage 3's release copy follows stage 1's tail.
     - minor
     - XMR at one finger, the tail's growth against its six
     - hold and ramp rows at every corner, both ranges
     - hold_quiet and hold_recovery met; ramp_monotonic 2.83 mV and
       ramp_monotonic_heavy met; hold_recovery_heavy misses by 0.29 us
       (signoff/pending)

The rising clamp and the heavy rows
-----------------------------------

Work order 11's first part: the rising clamp tells a DC load from a slew, the
DC-load rows, and the three heavy-range rows that the division cost. Results
come from run L of the README (``signoff run signoff/adfbamp.toml``, extracted),
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 79
     - The rising clamp's fixed ceiling caps the DC current that out can
       source: 20 uA drawn moves out 15.0 mV at ss_cold into 100 pF and
       28.5 mV at ff_cold into 1 nF.
     - serious
     - a second ceiling at 1.24 times M8's own current low-passed over about
       7 us (the block adfbamp_track), with the clamp's pull on v1 through
       both
     - rows dcload_draw, dcload_push, dcload_draw_heavy and dcload_push_heavy
       at every corner (bench dcstep); the planted fault
       track_copy_gate_on_vdd
     - dcload_draw 2.04 uV and dcload_push 1.81 uV (ff_hot), dcload_draw_heavy
       2.10 uV and dcload_push_heavy 2.07 uV; the fault moves dcload_draw to
       9.80 mV at ss_cold and is caught
   * - 82
     - Three rows that the buffer met before the division stood in
       signoff/pending: hold_recovery_heavy, against_fall_heavy and
       overshoot_rise_dc_heavy.
     - serious
     - the tracking ceiling for the rise with 20 uA drawn; a heavy-only
       dead-zone segment XMD2 (0.45/8) behind a switch on nv for the return
       from a hold at vdd; XM67 at 2.1 um met against_fall_heavy but took the
       light 330 pF fall with 20 uA drawn to 23.5 mV, so it stays at 1.68
     - the three rows at every corner
     - hold_recovery_heavy 17.84 us (ff_cold, a hold at vdd) and
       overshoot_rise_dc_heavy 15.14 mV (ss_cold) met; against_fall_heavy
       misses 2.88 mV at ss_cold into 330 pF (signoff/pending)
   * - 84
     - The release fault reran the 1 ms supply ramp at every corner.
     - minor
     - the fault aimed at powerup_overshoot (20 runs of about 8 CPU-s)
     - the fault entry of signoff/adfbamp.toml
     - caught, powerup_overshoot 669 mV at ss_cold with the fault against
       19.3 mV without (bench powerup, extracted); 8 of 8 faults caught
   * - 86
     - A ceiling on M8 less the sink cannot tell a DC load from a slew.
     - fatal
     - the tracking ceiling follows M8's average, so a load moves it and a
       slew of a few microseconds does not; the copy is cut while out sits
       within about 145 mV of vdd at tt, where M8 is in triode and its copies
       read more than it carries (not at ff_hot, where the lvt gate never cuts
       it)
     - ramp_monotonic, hold_high_quiet and the DC-load rows together
     - ramp_monotonic 9.97 mV (ff_hot, 80 pF), hold_high_quiet 3.04 mV
       (ss_cold, 80 pF) and the four DC-load rows within 2.1 uV, all met
   * - 87
     - The DC-load rows on the 200 uA sweep would cost more than CI has left.
     - fatal
     - a 200 us transient with 20 uA drawn and then pushed (benches dcstep and
       dcstep_heavy, 200 ns steps); the sweep stays in make edges
     - CI time on a clean clone
     - the ten runs cost about 1 to 1.5 CPU-min (single-corner runs timed
       with ``time``); run L's whole spec check took 14.3 min and 96 CPU-min
