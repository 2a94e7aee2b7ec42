Input noise attempts
====================

The stretch row noise holds the input noise at 1 kHz to at most 150 nV/rtHz,
with the thermal noise of the 10 kOhm source resistor included (bench noise,
figure ``vn_1k_nv``). The circuit of commit 0daadaa, before the low-input
repair, read 313 nV/rtHz at tt and 351 at ss_hot. Almost all of it comes from
the stage-1 pair, so we made three attempts on copies of those cells, each at
the sizes given below, and ran on each the binding rows that it can move. In
the tables, "committed" means the cells of that commit. Attempt 4 repeats
attempt 3 on the class-AB buffer in both load ranges and has its own section
at the end, where "committed" means the cells of commit 07d80e7.

Every figure in this note comes from the schematic netlists (``cells/*.spice``
with no wire loads). None of the attempts has been drawn, so none has an
extracted figure.

Runs
----

Each run is named by its output folder. A run RUN holds

::

   signoff sim signoff/adfbamp.toml noise loop local step function --schematic -j 2 --samples 0 --out RUN

on the cells of its attempt, RUN_offset holds the offset bench with its 30
fixed seeds, and RUN_model holds the model and psrr benches. Runs base and
attempt3 include the model and psrr benches themselves, and attempt3_mismatch
holds attempt 3's offset and start-up rows. The split of the noise by device
comes from the noise bench's circuit run through ngspice's noise analysis with
device contributions (runs breakdown_RUN_tt and breakdown_RUN_ss_hot). Device
operating points come from the op bench (runs RUN_op).

Where the noise comes from
--------------------------

Input-referred noise at 1 kHz in nV/rtHz, with both devices of a pair summed.
The mirror is the stage-1 load (XM3, XM4), and the degeneration is attempt 3's
res_high_po under the mirror's sources.

.. list-table::
   :header-rows: 1

   * - Part
     - Committed, tt
     - Committed, ss_hot
     - Attempt 1, tt
     - Attempt 1, ss_hot
     - Attempt 2, tt
     - Attempt 2, ss_hot
     - Attempt 3, tt
     - Attempt 3, ss_hot
   * - Pair, thermal
     - 123.0
     - 149.7
     - 119.7
     - 145.9
     - 83.0
     - 99.8
     - 83.0
     - 99.8
   * - Pair, flicker
     - 275.5
     - 299.9
     - 87.6
     - 95.3
     - 69.6
     - 75.7
     - 69.7
     - 75.7
   * - Mirror, thermal
     - 67.1
     - 87.2
     - 64.2
     - 83.8
     - 45.3
     - 58.1
     - 30.5
     - 37.8
   * - Mirror, flicker
     - 47.7
     - 52.2
     - 45.7
     - 50.2
     - 43.3
     - 47.9
     - 36.7
     - 40.1
   * - Degeneration
     -
     -
     -
     -
     -
     -
     - 32.2
     - 40.7
   * - Source resistor
     - 12.9
     - 14.1
     - 12.9
     - 14.1
     - 12.9
     - 14.1
     - 12.9
     - 14.1
   * - Everything else
     - 9.9
     - 11.3
     - 8.7
     - 10.0
     - 6.1
     - 6.8
     - 5.3
     - 6.1
   * - Total
     - 313.1
     - 350.8
     - 168.7
     - 200.5
     - 126.0
     - 147.0
     - 123.6
     - 143.6

The input pair works in weak inversion, so its thermal noise falls only with
its current and its flicker noise only with its gate area. GBW is about
gm1 / (2 pi Af Cc), so more current in the pair needs a larger Af Cc to hold
the unity-gain bandwidth and the margins.

Attempt 1: a larger pair at 0.25 uA
-----------------------------------

The tail stays at half a bias unit (0.25 uA) and the pair grows.

.. list-table::
   :header-rows: 1

   * - Pair (each device)
     - Run
     - Noise, tt
     - Noise, ss_hot
     - gm/(2 pi Cgg), tt
     - Phase margin
     - Gain margin
   * - 10/2.5 (committed)
     - base
     - 313.1
     - 350.8
     - 4.8 MHz
     - 67.7 deg
     - 25.0 dB
   * - 40/5
     - attempt1_200um2
     - 175.2
     - 207.1
     - 0.67 MHz
     - 58.6 deg
     - 13.6 dB
   * - 50/5
     - attempt1
     - 168.7
     - 200.5
     - 0.55 MHz
     - 56.2 deg
     - 12.2 dB
   * - 60/5
     - attempt1_300um2
     - 164.2
     - 195.9
     - 0.47 MHz
     - 54.0 deg
     - 11.1 dB

The worst margins are at ff_cold into 120 pF in every case. Run
attempt1_300um2 holds the loop bench only, and its noise comes from the
breakdown runs. The 60/5 pair misses the phase margin row, so 50/5 (250 um2 a
device) is the largest pair that holds every binding row. Its noise of 169 and
200 nV/rtHz misses the stretch row at every corner.

Attempt 2: twice the tail, with Af Cc raised
--------------------------------------------

The stage-1 tail is one whole bias unit (0.5 uA) and the pair is 80/5 (400 um2
a device). Af Cc rises by about 1.7 in two parts:

- The MOSCAP grows from 11/10 to 12.5/10, which reads 0.94 to 0.97 pF over the
  corners (run attempt2_op), as much as stays under the specification's 1 pF.
- The feedback block's load resistor grows from one 48 um segment to 72 um
  (about 35 kOhm), which raises vf from 97 to 145 mV at tt and leaves the
  MOSCAP 424 mV over threshold at ss_cold, against 475 mV before.

Raising Af through the load alone was tried first. Four times the tail (1 uA)
with a 50/5 pair and four load segments kept the unity-gain bandwidth at 329
kHz at ss_hot and read 137.0 nV/rtHz there, but its local loop kept 6.9 deg
and 4.8 dB at ss_hot into 80 pF (run attempt2_r4). At attempt 2's sizes the
load length trades the main loop against the local loop:

.. list-table::
   :header-rows: 1

   * - Load
     - Run
     - Unity-gain bandwidth, ss_hot
     - Phase margin, ss_cold, 120 pF
     - Local phase margin, ss_hot, 80 pF
   * - 72 um
     - attempt2
     - 348 kHz
     - 58.3 deg
     - 35.9 deg
   * - 84 um
     - attempt2_r84
     - 303 kHz
     - 63.1 deg
     - 30.2 deg

We kept 72 um. A stage-2 sink of two units in place of three (run
attempt2_sink2, with 84 um) brings the local loop back to 35.1 deg with 63.0
deg in the main loop, but it lowers the DC gain to 101.2 dB at ff_hot and moves
the anti-windup clamp's threshold from 5.3 to 8 times the quiescent current, so
it was not pursued.

Attempt 3: a quieter load
-------------------------

The load was made quieter on attempt 2's sizes.

- A strongly inverted lvt mirror of 2/10 (run attempt3_strong) lowers the
  mirror's gm from 4.3 to 1.8 uS at ss_hot. It needs more source-drain voltage
  than XM4 gets at ff_hot, where v1 sits 0.17 V under vdd because the stage-2
  lvt device works in weak inversion. XM4 is 131 mV into triode there, the DC
  gain falls to 87.7 dB, the output error reaches 15.0 mV, and the noise rises
  to 164.3 nV/rtHz at ff_hot. It misses the DC gain and output error rows.
- Four res_high_po segments (93 kOhm) under each source of the 30/2.5 mirror
  (run attempt3_wide) give 121.3 and 141.2 nV/rtHz, but the degeneration lowers
  the mirror pole and the phase margin falls to 56.5 deg.
- Eight segments (run attempt3_r8) give 118.6 and 137.9 nV/rtHz and hold every
  binding row, with 55.09 deg of phase margin and 44 mV of spare on XM4 at
  ff_hot (run attempt3_r8_op).
- Four segments with the mirror halved to 15/2.5 (run attempt3) give 123.6 and
  143.6 nV/rtHz. The offset row still holds at half the mirror's area, because
  the resistors suppress part of its threshold mismatch, and the smaller gate
  brings the mirror pole and the phase margin back (58.9 deg). XM4 keeps 60 mV
  of spare at ff_hot, the least of any device (run attempt3_op). We took this
  as attempt 3.

Results
-------

Worst figure over the five corners and, where the row names them, the loads,
for the committed cells and the three attempts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Committed (base)
     - Attempt 1 (attempt1)
     - Attempt 2 (attempt2)
     - Attempt 3 (attempt3)
   * - Input noise at 1 kHz, tt (stretch)
     - at most 150 nV/rtHz
     - 313.1
     - 168.7
     - 126.0
     - 123.6
   * - Input noise at 1 kHz, ss_hot (stretch)
     - at most 150 nV/rtHz
     - 350.8
     - 200.5
     - 147.0
     - 143.6
   * - Unity-gain bandwidth, 100 pF
     - at least 200 kHz
     - 255.0 kHz, ss_hot
     - 269.0 kHz, ss_hot
     - 348.4 kHz, ss_hot
     - 348.9 kHz, ss_hot
   * - Phase margin, 80 to 120 pF
     - at least 55 deg
     - 67.7, ff_cold, 120 pF
     - 56.2, ff_cold, 120 pF
     - 58.3, ss_cold, 120 pF
     - 58.9, ss_cold, 120 pF
   * - Gain margin, 80 to 120 pF
     - at least 10 dB
     - 25.0, ff_cold, 120 pF
     - 12.2, ff_cold, 120 pF
     - 12.6, ff_cold, 80 pF
     - 12.4, ff_cold, 80 pF
   * - Local phase margin, 80 to 120 pF
     - at least 30 deg
     - 48.7, ff_hot, 80 pF
     - 50.6, ss_hot, 80 pF
     - 35.9, ss_hot, 80 pF
     - 36.1, ss_hot, 80 pF
   * - Local gain margin, 80 to 120 pF
     - at least 10 dB
     - 17.4, ff_hot, 80 pF
     - 18.2, ff_hot, 80 pF
     - 14.5, ff_hot, 80 pF
     - 14.5, ff_hot, 80 pF
   * - DC gain, 100 pF
     - at least 90 dB
     - 104.1, ff_hot
     - 104.8, ff_hot
     - 104.3, ff_hot
     - 102.7, ff_hot
   * - Settling, 100 pF
     - at most 20 us
     - 2.89, ss_hot
     - 3.55, ss_cold
     - 2.81, ss_cold
     - 2.76, ss_cold
   * - Supply current, tt
     - at most 50 uA
     - 42.50
     - 42.50
     - 42.77
     - 42.79
   * - Offset, 3 sigma of 30 seeds
     - within 12 mV
     - 5.60, ss_hot, 0.8 V
     - 4.32, ss_hot, 0.8 V
     - 4.68, ff_hot, 0.8 V
     - 5.22, ff_hot, 0.8 V
   * - Quiet, 80 to 120 pF
     - at most 1 mV
     - 0.0026, ss_cold, 80 pF
     - 0.0019, ss_cold, 80 pF
     - 0.0026, ss_cold, 120 pF
     - 0.0061, ss_cold, 120 pF
   * - Output error, every corner
     - at most 12 mV
     - 0.25, ff_hot
     - 0.24, ff_hot
     - 1.00, ff_hot
     - 2.06, ff_hot
   * - Model against transistors, tt
     - within 15%
     - 0.42%
     - 0.06%
     - 0.98%
     - 1.06%
   * - Supply rejection at DC (stretch)
     - at least 60 dB
     - 74.8, ff_hot
     - 75.5, ff_hot
     - 73.0, ff_hot
     - 71.4, ff_hot

No reversal stays at 0 mV in every run. Attempt 3's bias start-up reads 11.7
us at ss_cold (run attempt3_mismatch), as before. The light-range row
mid_phase_margin at 330 pF, which the committed cells already miss with 48.8
deg, falls to 38.6 deg with attempt 1, 39.9 with attempt 2 and 40.5 with
attempt 3.

Analysis
--------

Attempt 1 cannot reach the limit at any area. At 0.25 uA the pair's thermal
noise is 146 nV/rtHz at ss_hot and the mirror's 84, so with the source resistor
and no flicker noise at all the floor is 169 nV/rtHz. More area removes flicker
noise only, and the pair's gm/(2 pi Cgg) falls with it from 4.8 MHz to 0.55 MHz
at 250 um2, close enough to the 0.3 MHz crossing that the phase margin drops
from 67.7 to 56.2 deg and the gain margin from 25 to 12 dB.

Attempt 2 works because the pair's gm doubles (2.9 to 6.4 uS at tt, a little
more than the current, since the wide pair sits deeper in weak inversion), so
its thermal noise falls to 100 nV/rtHz at ss_hot, and 400 um2 at twice the
current keeps gm/(2 pi Cgg) at 0.7 MHz. It cannot hold GBW, because Af cannot
rise with gm1. The MOSCAP can grow by only about 15% before it reaches 1 pF, and
the load resistor sets the local loop's margin. Above the vf pole, vf is
capacitive and the local loop v1, v2, replica, nr, mirror, vf, MOSCAP has two
integrators, so a longer resistor lowers that pole under a crossing that it does
not lower. The four segments of run attempt2_r4 leave 6.9 deg. At 1.5 segments
Af Cc rises by about 1.7 against gm1's 2.2, the unity-gain bandwidth rises from
309 to 412 kHz at tt, and the extra bandwidth is paid in main-loop phase margin
at 120 pF and in the light range at 330 pF. The noise limit is met with 3
nV/rtHz to spare at ss_hot.

Attempt 3 gains less than the mirror's 26% share in attempt 2 suggests. A
strongly inverted mirror is quiet but needs about 0.25 V of source-drain
voltage, and v1 leaves XM4 only 0.17 V at ff_hot. Degeneration is held to about
23 mV at tt by the same headroom, which is a gm Rs of only 0.4, so the
resistors' own thermal noise (41 nV/rtHz at ss_hot) replaces much of what they
take from the devices, and the load falls only from 75 to 69 nV/rtHz. The best
figure that held every binding row was 137.9 nV/rtHz at ss_hot with eight
segments (run attempt3_r8), at 0.09 deg of phase margin to spare. After attempt
3 the pair sets three quarters of the noise power, its thermal part alone half.

Status
------

Attempts 2 and 3 each hold every row of 80 to 120 pF at every corner on the
schematic of commit 0daadaa, and each meets the stretch row. They were then
applied to the circuit with the low-input repair and run at 220 pF with the
loop bench (``--schematic``, every corner). Every attempt takes the light-range
row mid_phase_margin under its 55 deg there: 47.1 to 53.5 deg for attempt 1,
48.7 to 53.4 deg for attempt 2 and 49.2 to 53.9 deg for attempt 3, against
58.0 to 63.2 deg for the circuit. That row is binding and met, so no attempt is
adopted, and the cells keep the pair of 10/2.5 at 0.25 uA. The edits of attempt
3 are kept below as its record.

Cell edits of attempt 3, against the cells of commit 0daadaa:

.. code-block:: diff

   diff --git a/cells/adfbamp_fb.spice b/cells/adfbamp_fb.spice
   index 0cba7fa..493c94b 100644
   --- a/cells/adfbamp_fb.spice
   +++ b/cells/adfbamp_fb.spice
   @@ -25,11 +25,13 @@ XM18 vf nr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=
    XM19 vf nr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

    * LOAD
   -* one segment of the bias resistor (a quarter of its 92.7 kOhm), so vf and Af follow
   -* ratios; half of the first cut's two segments, which doubled the vf pole
   -XR1 vf vss vss sky130_fd_pr__res_high_po w=0.69 l=48
   +* one and a half segments of the bias resistor (about 35 kOhm), so vf and Af follow
   +* ratios. Above the vf pole the local loop has two integrators, and a longer resistor
   +* raises its crossing as it lowers that pole, so the local margin sets this length.
   +XR1 vf vss vss sky130_fd_pr__res_high_po w=0.69 l=72

    * MOSCAP
   -* gate on the high node v1, channel on the low node vf, so it stays inverted
   -XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
   +* gate on the high node v1, channel on the low node vf, so it stays inverted;
   +* 0.94 to 0.97 pF over corners, as much as stays under 1 pF
   +XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=12.5 l=10 ad=3.63 as=3.63 pd=25.58 ps=25.58
    .ends adfbamp_fb
   diff --git a/cells/adfbamp_stage1.spice b/cells/adfbamp_stage1.spice
   index 4ddd082..81fe8a0 100644
   --- a/cells/adfbamp_stage1.spice
   +++ b/cells/adfbamp_stage1.spice
   @@ -1,16 +1,29 @@
    .subckt adfbamp_stage1 vdd vss inp inn v1 vbn

    * INPUT PAIR
   -* 25 um2 each for the offset budget, deep weak inversion at 0.25 uA
   -XM1 nd inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
   -XM2 v1 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
   +* 400 um2 each, so that flicker noise stays under the thermal floor of the 0.5 uA
   +* tail; gm/(2 pi Cgg) is 0.7 MHz at tt, and a larger pair costs phase margin
   +XM1 nd inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
   +XM2 v1 inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

    * MIRROR LOAD
   -* lvt, 75 um2 for matching, wide so that v1 stays high at ss_cold
   -XM3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
   -XM4 v1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
   +* lvt. Four res_high_po segments under each source (93 kOhm, 23 mV at tt) trim the
   +* load's noise and suppress its threshold mismatch, so half the former area still
   +* meets the offset budget, and the smaller gate keeps the mirror pole up. More
   +* resistance eats the spare of XM4 at ff_hot, where v1 sits 0.17 V under vdd.
   +XM3 nd nd s3 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
   +XM4 v1 nd s4 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
   +XR3A s3 r3a vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR3B r3a r3b vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR3C r3b r3c vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR3D r3c vdd vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR4A s4 r4a vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR4B r4a r4b vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR4C r4b r4c vss sky130_fd_pr__res_high_po w=0.69 l=48
   +XR4D r4c vdd vss sky130_fd_pr__res_high_po w=0.69 l=48

    * TAIL
   -* half a 0.5 uA unit, so gm1 came down with the feedback block's gain and GBW held
   -XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +* one 0.5 uA unit; Af Cc rose by only about 1.7 with it, held down by the local loop,
   +* so GBW is about a third higher than at 0.25 uA
   +XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
    .ends adfbamp_stage1

Attempt 4: attempt 3 on the class-AB buffer
-------------------------------------------

The class-AB output of commit 07d80e7 holds the light range at 220 and 330 pF
with margin (63.0 deg at tt into 330 pF, run base), so attempt 3 was applied
to its cells. Its light-range tail (XM5 and XM31, 1.70/4 together) carries
0.23 uA at tt and 0.20 uA at ss_hot, a little under half a unit, and the heavy
range keeps 0.45 of it in XM5. Every figure in this section is on the
schematic at tt and ss_hot, and each figure is the worst over those two
corners and over the loads that the row names.

Runs
~~~~

Each run is named by its folder under ``build/noise``. Runs base, attempt4,
attempt4_r60 and attempt4_t44_r66 hold

::

   signoff sim signoff/adfbamp.toml noise loop local step function loop_heavy local_heavy step_heavy function_heavy --corner tt,ss_hot --schematic --samples 0 --out RUN

Runs attempt4_r60 and attempt4_t44_r66 leave out the step and function
benches. RUN_rows holds hold, ramp, powerup, brownout and range at the same
corners (attempt4_t44_r66_rows adds step and function in both ranges), and
RUN_offset holds offset and offset_heavy with their 30 fixed seeds. Run
base_noise holds the committed cells' noise bench. The noise split comes from
the noise bench's circuit run through ngspice's noise analysis with device
contributions (runs breakdown_base_tt, breakdown_base_ss_hot,
breakdown_attempt4_tt and breakdown_attempt4_ss_hot). Tail currents and gm1
come from an operating point of the same circuit in those folders and in
breakdown_attempt4_t44_r66_tt and breakdown_attempt4_t44_r66_ss_hot.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Committed
     - Attempt 4
     - attempt4_r60
     - attempt4_t44_r66
   * - Pair XM1, XM2
     - 10/2.5
     - 80/5
     - 80/5
     - 80/5
   * - Mirror XM3, XM4 (lvt)
     - 20/2.5
     - 40/2.5
     - 40/2.5
     - 40/2.5
   * - Fixed tail segment XM5
     - 0.77/4
     - 1.84/4, 2 fingers
     - 1.84/4, 2 fingers
     - 1.62/4, 2 fingers
   * - Switched tail segment XM31
     - 0.93/4
     - 2.24/4, 2 fingers
     - 2.24/4, 2 fingers
     - 1.96/4, 2 fingers
   * - Tail switch XM32
     - 1/0.5
     - 2/0.5
     - 2/0.5
     - 2/0.5
   * - Release device XM25
     - 10/2.5
     - 80/5
     - 80/5
     - 80/5
   * - Release device XM26
     - 20/1.25
     - 80/1.25
     - 80/1.25
     - 80/1.25
   * - Feedback load XR1 (res_high_po, 0.69 wide)
     - 48 um
     - 72 um
     - 60 um
     - 66 um
   * - MOSCAP XMC
     - 11/10
     - 12.5/10
     - 12.5/10
     - 12.5/10
   * - Light tail current, tt and ss_hot
     - 0.23, 0.20 uA
     - 0.56, 0.51 uA
     - 0.56, 0.51 uA
     - 0.49, 0.44 uA

The device lines of attempt 4, with every other line as in commit 07d80e7:

::

   XM1 nd inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
   XM2 v1 inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
   XM3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
   XM4 v1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
   XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=4 nf=2 ad=0.27 as=0.53 pd=2.38 ps=4.76
   XM31 seg vbn vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=4 nf=2 ad=0.32 as=0.65 pd=2.78 ps=5.56
   XM32 tail hb seg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XM25 v1 vbn tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
   XM26 vdd vbn tail vss sky130_fd_pr__nfet_01v8 w=80 l=1.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
   XR1 vf vss vss sky130_fd_pr__res_high_po w=0.69 l=72
   XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=12.5 l=10 ad=3.63 as=3.63 pd=25.58 ps=25.58

Both tail segments keep their committed finger widths in proportion, so the
heavy tail stays at 0.45 of the light tail (0.226 against 0.506 uA at
ss_hot, against 0.092 and 0.201 uA committed). Twice the committed widths
give only 0.42 uA at ss_hot and 151.5 nV/rtHz there (run a4_noise), so both
segments were widened to a whole unit. XM25 is a copy of a pair device and
XM26 keeps four times its W/L, so the split of the tail between the pair and
the release devices still depends on inp against vbn alone, as before.

The mirror
~~~~~~~~~~

Attempt 3's mirror (15/2.5 on four 48 um res_high_po segments a side) was run
first. At one whole unit of tail it reads 118.6 nV/rtHz at tt and 141.8 at
ss_hot (run a4b_noise), but out sits 0.96 and 1.05 mV under inp in the light
range. Twice the current and the 26 mV across the degeneration both add to
the diode's drop, so the diode node sits well under v1, which stage 2's wide
lvt device holds high. Widening the degenerated mirror barely helps (op
bench, five corners, runs a4_op_m20, a4_op_m25 and a4_op_m30). At tt the
diode node sits 104 mV under v1 at 20 um and 82 mV at 30 um, against 24 mV
for the committed mirror, and at 30 um out still sits 0.70 mV under inp at tt
and 1.54 mV under it at ff_hot in the light range. The hold rows judge
recovery within 0.9 mV of inp, so an offset of that size fails them.

A plain lvt mirror of 40/2.5 runs near the committed mirror's current density
and keeps its centring (run a4_m40). Its diode node sits 34 mV under v1 at
tt, and out is 0.39, 0.34 and 0.76 mV under inp at tt, ss_hot and ff_hot in
the light range and 0.08, 0.21 and 0.30 mV over it in the heavy range. It reads 120.1 and 143.6 nV/rtHz, within 2 nV/rtHz of
the degenerated mirror, because at a gm R of about 0.4 the resistors' own
noise replaces most of what they remove (see attempt 3). Attempt 4 uses it.

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

Input-referred noise at 1 kHz in nV/rtHz, light range, both devices of a pair
summed.

.. list-table::
   :header-rows: 1

   * - Part
     - Committed, tt
     - Committed, ss_hot
     - Attempt 4, tt
     - Attempt 4, ss_hot
   * - Pair, thermal
     - 123.2
     - 158.0
     - 78.0
     - 98.1
   * - Pair, flicker
     - 275.5
     - 299.7
     - 69.8
     - 75.7
   * - Mirror, thermal
     - 67.4
     - 92.0
     - 42.5
     - 56.9
   * - Mirror, flicker
     - 56.6
     - 62.5
     - 38.3
     - 42.5
   * - Source resistor
     - 12.9
     - 14.1
     - 12.9
     - 14.1
   * - Everything else
     - 6.6
     - 8.3
     - 4.5
     - 5.4
   * - Total
     - 314.7
     - 357.0
     - 120.1
     - 143.6

Results
~~~~~~~

Worst figure over tt and ss_hot and over the row's loads and levels. Bold
figures miss their row. Run attempt4_r60 holds the small-signal benches and
the noise only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Committed
     - Attempt 4
     - attempt4_r60
     - attempt4_t44_r66
   * - noise (stretch)
     - at most 150 nV/rtHz
     - 356.9, ss_hot
     - 143.6, ss_hot
     - 143.6, ss_hot
     - 149.8, ss_hot
   * - ugb, 100 pF
     - at least 200 kHz
     - 224.1, ss_hot
     - 356.2, ss_hot
     - 422.2, ss_hot
     - 336.0, ss_hot
   * - dc_gain, 100 pF
     - at least 90 dB
     - 113.4, ss_hot
     - 114.8, ss_hot
     - 114.8, ss_hot
     - 114.8, ss_hot
   * - phase_margin, 80 to 120 pF
     - at least 55 deg
     - 77.4, tt, 120 pF
     - 65.7, tt, 120 pF
     - 60.0, tt, 120 pF
     - 64.6, tt, 120 pF
   * - gain_margin, 80 to 120 pF
     - at least 10 dB
     - 21.5, tt, 80 pF
     - **9.77**, tt, 80 pF
     - **8.60**, tt, 80 pF
     - **9.86**, tt, 80 pF
   * - local_phase_margin, 80 to 120 pF
     - at least 30 deg
     - 36.5, ss_hot, 80 pF
     - **27.6**, ss_hot, 80 pF
     - 32.9, ss_hot, 80 pF
     - 30.1, ss_hot, 80 pF
   * - local_gain_margin, 80 to 120 pF
     - at least 10 dB
     - 15.2, ss_hot, 80 pF
     - 11.4, ss_hot, 80 pF
     - 13.3, ss_hot, 80 pF
     - 12.3, ss_hot, 80 pF
   * - mid_phase_margin, 220 and 330 pF
     - at least 55 deg
     - 63.0, tt, 330 pF
     - **48.3**, tt, 330 pF
     - **41.5**, tt, 330 pF
     - **47.7**, tt, 330 pF
   * - mid_gain_margin, 220 and 330 pF
     - at least 10 dB
     - 21.1, tt, 330 pF
     - 11.8, tt, 220 pF
     - **9.84**, tt, 330 pF
     - 11.4, tt, 330 pF
   * - mid_local_phase_margin
     - at least 30 deg
     - 53.3, ss_hot, 220 pF
     - 37.6, ss_hot, 220 pF
     - 45.5, ss_hot, 220 pF
     - 41.3, ss_hot, 220 pF
   * - mid_local_gain_margin
     - at least 10 dB
     - 15.9, ss_hot, 220 pF
     - 11.9, ss_hot, 220 pF
     - 13.7, ss_hot, 220 pF
     - 12.7, ss_hot, 220 pF
   * - heavy_dc_gain, 1 nF
     - at least 90 dB
     - 112.8, ss_hot
     - 114.4, ss_hot
     - 114.4, ss_hot
     - 114.3, ss_hot
   * - heavy_phase_margin, 330 pF to 1 nF
     - at least 55 deg
     - 66.8, tt, 1 nF
     - **53.5**, tt, 1 nF
     - **47.3**, tt, 1 nF
     - **52.6**, tt, 1 nF
   * - heavy_gain_margin, 330 pF to 1 nF
     - at least 10 dB
     - 21.8, tt, 1 nF
     - 13.1, tt, 1 nF
     - 11.1, tt, 1 nF
     - 12.6, tt, 1 nF
   * - heavy_local_phase_margin
     - at least 30 deg
     - 51.7, ss_hot, 330 pF
     - 46.9, ss_hot, 330 pF
     - 50.6, ss_hot, 330 pF
     - 48.8, ss_hot, 330 pF
   * - heavy_local_gain_margin
     - at least 10 dB
     - 23.2, ss_hot, 330 pF
     - 19.0, ss_hot, 330 pF
     - 20.7, ss_hot, 330 pF
     - 19.8, ss_hot, 330 pF
   * - range_proof, 1 nF
     - at most 0.75
     - 0.634, tt
     - 0.680, tt
     - 0.710, tt
     - 0.687, tt
   * - supply_current, tt
     - at most 50 uA
     - 48.03
     - 48.33
     -
     - 48.26
   * - heavy_supply_current, tt, 1 nF
     - at most 50 uA
     - 47.88
     - 48.00
     -
     - 47.98
   * - settling, 100 pF
     - at most 20 us
     - 3.57, ss_hot
     - 2.34, ss_hot
     -
     - 2.45, ss_hot
   * - mid_settling, 330 pF
     - at most 20 us
     - 5.06, ss_hot
     - 5.16, tt
     -
     - 5.38, tt
   * - heavy_settling, 1 nF
     - at most 20 us
     - 10.18, tt
     - 11.25, ss_hot
     -
     - 11.75, ss_hot
   * - no_reversal, mid_no_reversal, heavy_no_reversal
     - at most 0.2 mV
     - 0
     - 0
     -
     - 0
   * - quiet, 80 to 120 pF
     - at most 1 mV
     - 0.0008, ss_hot
     - 0.0005, ss_hot
     -
     - 0.0005, ss_hot
   * - heavy_quiet, 330 pF and 1 nF
     - at most 1 mV
     - 0.0018, ss_hot
     - 0.0015, ss_hot
     -
     - 0.0018, ss_hot
   * - function and function_tt
     - at most 12 mV
     - 0.52, tt
     - 0.61, ss_hot
     -
     - 0.51, ss_hot
   * - heavy_function, 1 nF
     - at most 12 mV
     - 0.42, ss_hot
     - 0.22, ss_hot
     -
     - 0.31, ss_hot
   * - offset, 3 sigma of 30 seeds
     - within 12 mV
     - -5.82, ss_hot, 0.8 V
     - -3.92, ss_hot, 0.8 V
     -
     - -3.83, ss_hot, 0.8 V
   * - heavy_offset, 3 sigma of 30 seeds
     - within 12 mV
     - 6.01, ss_hot
     - 3.66, ss_hot
     -
     - 3.75, ss_hot
   * - hold_quiet, hold_high_quiet
     - at most 10 mV
     - 0.0004, ss_hot
     - 0.00015, ss_hot
     -
     - 0.00017, ss_hot
   * - hold_recovery, hold_high_recovery
     - at most 20 us
     - 3.94, ss_hot, 0.5 V
     - 2.34, ss_hot, 1.7 V
     -
     - 2.42, ss_hot, 1.7 V
   * - hold_quiet_heavy
     - at most 10 mV
     - 0.077, tt, 1.98 V
     - 0.0094, ss_hot, 0.5 V
     -
     - 0.0093, ss_hot, 0.5 V
   * - hold_recovery_heavy
     - at most 20 us
     - **22.56**, ss_hot, 1 nF, 0.5 V
     - **20.82**, tt, 1 nF, 1.98 V
     -
     - **21.15**, tt, 1 nF, 1.98 V
   * - ramp_monotonic, 80 and 120 pF
     - at most 20 mV
     - 0.018, tt, 80 pF
     - **38.4**, ss_hot, 80 pF
     -
     - **33.2**, ss_hot, 80 pF
   * - ramp_current
     - at most 100 uA
     - 65.2, tt
     - 69.7, ss_hot
     -
     - 70.0, ss_hot
   * - ramp_monotonic_heavy
     - at most 20 mV
     - 0.061, tt
     - 0.262, tt
     -
     - 0.294, tt
   * - ramp_current_heavy
     - at most 100 uA
     - 67.8, ss_hot
     - 68.6, ss_hot
     -
     - 68.5, ss_hot
   * - powerup_rails
     - at most 300 mV
     - 212.9, tt, 1 us
     - 54.0, tt, 1 us
     -
     - 49.3, tt, 1 us
   * - powerup_overshoot
     - at most 50 mV
     - -0.06, ss_hot
     - 1.97, ss_hot
     -
     - -0.25, ss_hot
   * - powerup_rails_heavy
     - at most 300 mV
     - 218.0, tt, 1 us
     - 54.1, tt, 1 us
     -
     - 49.4, tt, 1 us
   * - powerup_overshoot_heavy
     - at most 50 mV
     - 0.97, tt
     - 3.52, tt
     -
     - 3.84, tt
   * - brownout_rails
     - at most 300 mV
     - 127.2, tt
     - 18.8, tt
     -
     - 18.0, tt
   * - brownout_overshoot
     - at most 50 mV
     - -0.21, ss_hot
     - 27.8, ss_hot, 80 pF
     -
     - 17.9, ss_hot, 80 pF
   * - brownout_rails_heavy
     - at most 300 mV
     - 129.0, tt
     - 18.8, tt
     -
     - 18.0, tt
   * - brownout_overshoot_heavy
     - at most 50 mV
     - 0.98, tt
     - 3.53, tt
     -
     - 3.84, tt
   * - range_glitch, 330 pF
     - at most 10 mV
     - 6.00, ss_hot
     - 7.35, ss_hot
     -
     - 7.29, ss_hot
   * - range_recovery, 330 pF
     - at most 20 us
     - 4.02, ss_hot
     - 3.00, ss_hot
     -
     - 3.16, ss_hot

Analysis
~~~~~~~~

The noise row is met. The pair's gm rises 2.47 times at tt (2.92 to 7.23 uS),
so its thermal noise falls from 123 to 78 nV/rtHz, and 400 um2 takes its
flicker noise from 276 to 70. The larger pair and mirror also lower the offset
(5.82 to 3.92 mV in the light range, 6.01 to 3.66 mV in the heavy range).

The loop is not. Af Cc rises 1.62 times against gm1's 2.47, so the unity-gain
bandwidth rises from 306 to 468 kHz at tt (224 to 356 kHz at ss_hot). The
class-AB output holds 330 pF and 1 nF at the committed bandwidth with 8 to 12
deg to spare, but at half as much again the phase margin at 330 pF falls to
48.3 deg, that at 1 nF in the heavy range to 53.5 deg, and the main loop's gain
margin at 80 pF to 9.77 dB, all at tt. The 72 um load also takes the local
loop at 80 pF to 27.6 deg at ss_hot, against 36.5 deg committed. The class-AB
gain costs local margin at light load, so the load length that attempt 2 held
at 35.9 deg on the class-A buffer no longer fits.

The two variants trade the same quantities. A 60 um load (attempt4_r60)
brings the local loop back to 32.9 deg, but the bandwidth rises to 557 kHz at
tt and every main-loop row gets worse. Lowering the tail to the least that
meets the noise row and setting the load to 66 um (attempt4_t44_r66) meets the
noise row with 0.2 nV/rtHz and the local loop with 0.15 deg to spare, and
still leaves 442 kHz at tt, 9.86 dB of gain margin at 80 pF, 47.7 deg at
330 pF and 52.6 deg at 1 nF.

The bound is the same as in attempt 2. In weak inversion the pair's thermal
noise power goes as 1/gm1 and GBW as gm1/(Af Cc). The noise row needs gm1
about 2.2 times the committed value (6.3 uS at tt in attempt4_t44_r66), so
holding the committed bandwidth would need Af Cc 2.2 times higher. The MOSCAP
gives 1.14 before it reaches 1 pF, and the local loop at 80 pF allows the load
about 66 um, 1.38 times the committed length. Their product is about 1.6, so
the bandwidth stays about 1.4 times the committed one (442 kHz at tt in
attempt4_t44_r66), which the class-AB buffer does not hold at 80 pF (gain
margin), 330 pF or 1 nF.

Two large-signal rows move as well. On the 1 ms supply ramp at ss_hot, out
jumps at the hand-back near 1.17 V of supply to about 50 mV under inp and
falls back 13 to 19 mV before it follows inp, so ramp_monotonic reads 38.4 mV
(33.2 mV in attempt4_t44_r66). The committed cells hand back without a fall.
The cause was not isolated. The larger bandwidth and the release devices,
which now share the tail with an 80 um pair, may both take part. The brown-out
overshoot rises from -0.2 to 27.8 mV, under its 50 mV limit.
hold_recovery_heavy misses in every run, as the committed cells already do
(signoff/pending).

Status of attempt 4
~~~~~~~~~~~~~~~~~~~

Attempt 4 and both variants miss binding rows at tt (gain_margin,
mid_phase_margin, heavy_phase_margin), and attempt 4 and attempt4_t44_r66
also miss the project's row ramp_monotonic at ss_hot, so none is adopted and
the cells keep the committed sizes. The other
three corners were not run, nothing was drawn, and no figure here is
extracted. The model, psrr and start-up benches were not run on the attempt.

Attempt 5: stage 1 with its signal current divided
--------------------------------------------------

Attempts 1 to 4 show that the pair's gm must part from Gm1. Stage 1 now
divides its signal current after the pair, so that Gm1 is B times the pair's gm
with B = 1/8 (cells/adfbamp_stage1.spice):

- The pair is 160/2.5 a device (400 um2) on a 1.5 uA tail, 6.7 times the
  former 0.21 uA.
- Each pair drain feeds a PMOS diode of eight lvt 2/4 fingers on 227 um of
  res_high_po. A one-finger copy on eight times the resistor carries 1/8 of the
  drain current at the same 0.17 V of degeneration.
- The inp side's copy (XM81) sources into v1. The inn side's copy (XM82) feeds
  a 1:1 lvt turnaround (XM83, XM84) degenerated by 0.4 V and bypassed above
  about 10 kHz, which sinks from v1.
- Stage 2's M6 is 5/2 in place of 80/1. vdd - v1 at ff_hot grows from
  0.17 V to 0.47 V, which leaves XM81 its degeneration with 129 mV of
  saturation spare. At 80/1 XM81 was in triode at ff_hot even with 0.05 V of
  degeneration.

Degeneration turns a copy's shot noise into about 4kT/R, which is 2 UT / (I R)
of it, so each degenerated device refers to the input at 0.3 (copies) to 0.13
(turnaround) of a pair device at the same Gm1. The pair itself refers B times
smaller.

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

Input-referred noise at 1 kHz in nV/rtHz from ngspice's noise analysis with
device contributions, on the schematic of the committed cells against the
cells of commit 90fcdcd, before the division. Devices of a pair are summed.

.. list-table::
   :header-rows: 1

   * - Part
     - Before, tt
     - Before, ss_hot
     - Divided, tt
     - Divided, ss_hot
   * - Pair, flicker
     - 279.0
     - 305.5
     - 68.8
     - 75.3
   * - Pair, thermal
     - 121.9
     - 157.2
     - 47.8
     - 57.7
   * - Mirror load XM3, XM4 (before) or diodes XM3, XM4
     - 85.6
     - 108.2
     - 9.9
     - 11.8
   * - Copies XM81, XM82
     -
     -
     - 29.5
     - 34.8
   * - Turnaround XM83, XM84
     -
     -
     - 15.0
     - 18.6
   * - Diode resistors
     -
     -
     - 14.9
     - 18.6
   * - Copy resistors
     -
     -
     - 44.2
     - 55.3
   * - Turnaround resistors
     -
     -
     - 37.2
     - 46.1
   * - Input low-pass resistor
     - 22.6
     - 26.5
     - 22.6
     - 26.5
   * - 10 kOhm source resistor
     - 12.9
     - 14.1
     - 12.9
     - 14.1
   * - Everything else
     - 6.5
     - 8.0
     - 8.2
     - 8.0
   * - Total
     - 317.4
     - 361.5
     - 111.9
     - 131.1

The degeneration resistors now set a third of the noise power at ss_hot. The
first cut of the division used res_xhigh_po for them, seven times denser, and
read 121 nV/rtHz at ss_hot. The kit's res_xhigh_po body is a
voltage-dependent expression in ngspice, which makes no thermal noise: its
split showed only the end contacts, 1 nV/rtHz for a 1.46 MOhm chain. In
stage 1 alone, with v1 held at its level, the same resistances read 141.6
nV/rtHz at ss_hot on res_high_po, whose body is a plain resistor, against
122.7 on res_xhigh_po. The resistors are therefore on high poly, and the
design was redone around their noise. That cut also found a false operating point with
a resistor node at -8.6e8 V, which the nodesets of benches/nodeset.spice now
steer clear of.
