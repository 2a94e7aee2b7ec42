Input noise attempts
====================

The stretch row noise holds the input noise at 1 kHz to at most 150 nV/rtHz,
with the thermal noise of the 10 kOhm source resistor included (bench noise,
figure ``vn_1k_nv``). The circuit of commit 0daadaa, before the low-input
repair, read 313 nV/rtHz at tt and 351 at ss_hot. Almost all of it comes from
the stage-1 pair, so we made three attempts on copies of those cells, each at
the sizes given below, and ran on each the binding rows that it can move. In
the tables, "committed" means the cells of that commit.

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
