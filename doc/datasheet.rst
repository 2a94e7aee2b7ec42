adfbamp datasheet
=================

adfbamp is a three-stage unity-gain buffer for SKY130 that holds the
mid-supply reference and electrode bias of a wearable biopotential chip. It
drives 80 to 120 pF from a 1.62 to 1.98 V supply between 0 and 85 C and draws
43.1 uA at tt with its bias generator (78 uW at 1.8 V). One nfet_01v8
MOSCAP of 0.85 pF, in series with a differential feedback block, compensates
all three stages. The circuit is the reversed nested Miller variant of
Multi-stage CMOS amplifier frequency compensation using a single MOSCAP
(Section 2), carried from 0.18 um CMOS at 545 uW to SKY130 at a seventh of that
power. Every block is built from the PDK's devices, there is no trim, and the
whole buffer is drawn in Magic as one macro.

Results
-------

Each figure is the worst over the five corners (tt at 1.8 V and 27 C; ss and ff
at 1.62 and 1.98 V, each at 0 and 85 C) and, where the row names them, over
the loads and 30 fixed mismatch seeds. Every figure is from the C-only
extraction of the drawn core and bias generator, in run A below, except
model_ugb, which sets the real-number model against that extraction. The rows
marked "project" are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Open-loop DC gain
     - at least 90 dB
     - 103.8 dB
     - ff_hot, 100 pF
     - met
   * - Unity-gain bandwidth into 100 pF
     - at least 200 kHz
     - 244.5 kHz
     - ss_hot, 100 pF
     - met
   * - Phase margin, 80 to 120 pF
     - at least 55 deg
     - 69.2 deg
     - ss_cold, 120 pF
     - met
   * - Gain margin, 80 to 120 pF
     - at least 10 dB
     - 24.6 dB
     - ff_cold, 120 pF
     - met
   * - Supply current with bias, tt
     - at most 50 uA
     - 43.1 uA
     - tt
     - met
   * - Settling of a 200 mV step into 100 pF to 0.1%
     - at most 20 us
     - 3.11 us
     - ss_hot, 100 pF
     - met
   * - Wrong-way excursion on a step
     - at most 0.2 mV
     - 0 mV
     - every corner
     - met
   * - vf peak-to-peak before each edge, 80 to 120 pF
     - at most 1 mV
     - 0.0011 mV
     - ss_cold, 120 pF
     - met
   * - Local loop phase margin, cut at the stage-2 gate, 80 to 120 pF
     - at least 30 deg
     - 43.9 deg
     - ff_hot, 80 pF
     - met
   * - Local loop gain margin, same cut
     - at least 10 dB
     - 15.4 dB
     - ff_hot, 80 pF
     - met
   * - Input offset, 3 sigma of 30 seeds
     - within 12 mV
     - 6.52 mV
     - ss_hot, inp at 0.9 V
     - met
   * - Bias start-up after a 10 us ramp, 30 seeds
     - at most 20 us
     - 11.1 us
     - ss_cold
     - met
   * - Output error at 0.8, 0.9 and 1.0 V, tt
     - at most 12 mV
     - 0.281 mV
     - tt
     - met
   * - Output error at 0.8, 0.9 and 1.0 V
     - at most 12 mV
     - 0.496 mV
     - ff_hot
     - met
   * - Model against transistors, unity-gain bandwidth, tt
     - at most 15%
     - 0.506%
     - tt
     - met
   * - Input noise at 1 kHz (stretch)
     - at most 150 nV/rtHz
     - 355.1 nV/rtHz
     - ss_hot
     - missed (stretch)
   * - Supply rejection at DC (stretch)
     - at least 60 dB
     - 75.2 dB
     - ff_hot
     - met (stretch)
   * - Phase margin, 220 and 330 pF
     - at least 55 deg
     - 50.8 deg
     - ff_cold, 330 pF
     - missed
   * - Gain margin, 220 and 330 pF
     - at least 10 dB
     - 19.8 dB
     - ss_cold, 330 pF
     - met
   * - Local loop phase margin, 220 and 330 pF
     - at least 30 deg
     - 55.3 deg
     - ff_hot, 220 pF
     - met
   * - Local loop gain margin, 220 and 330 pF
     - at least 10 dB
     - 16.2 dB
     - ff_hot, 220 pF
     - met
   * - Settling of a 200 mV step into 330 pF
     - at most 20 us
     - 12.1 us
     - ss_cold, 330 pF
     - met
   * - Wrong-way excursion into 330 pF
     - at most 0.2 mV
     - 0 mV
     - every corner
     - met
   * - Output peak-to-peak with inp held outside its range
     - at most 10 mV
     - 0.0018 mV
     - ss_cold, 120 pF, inp at 0.7 V
     - met, project
   * - Recovery from a held input to within 0.9 mV
     - at most 20 us
     - 6.30 us
     - ss_cold, 120 pF, inp at 0.5 V
     - met, project
   * - Total variation beyond the net change on a 1 ms supply ramp
     - at most 20 mV
     - 9.63 mV
     - ff_cold, 120 pF
     - met, project
   * - Largest supply current on a 1 ms supply ramp
     - at most 100 uA
     - 84.3 uA
     - ff_hot, 120 pF
     - met, project
   * - Every heavy_* row, 330 pF to 1 nF
     - 
     - 
     - 
     - not built yet

The settling row is judged at 100 pF. At 120 pF, as an extra figure, a 200 mV
step settles in 3.78 us at worst (ss_cold, run A, run D).

Supply current with the bias generator, from the function bench of run A at
0.9 V of input. The specification holds it at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current
   * - tt
     - 43.1 uA
   * - ss_cold
     - 33.7 uA
   * - ss_hot
     - 42.6 uA
   * - ff_cold
     - 48.2 uA
   * - ff_hot
     - 59.7 uA

The runs:

- Run A: ``signoff run signoff/adfbamp.toml`` at commit b4fcde6, whole. Its
  spec check ran every row above on the extractions of the drawn core and
  bias generator, with the top level from ``cells/adfbamp.spice``, and its
  fault check caught all three planted faults of that configuration. The
  start-up row runs the bias generator alone into the core's bias diode.
- Run B: ``signoff run`` on signoff/adfbamp_core.toml, adfbamp_bias.toml and
  adfbamp_top.toml on the same drawing (commit 4d8f872 for the core and the
  macro, b4fcde6 for the bias generator): DRC (Magic and KLayout), LVS,
  extraction and the row of each drawn block alone, the macro's LEF and the
  three planted faults of those configurations.
- Run C: ``make model-params``, the model bench at every corner.
- Run D: ``make plots``, the runs behind the plots below and the operating
  points.
- Run E: ``make records``, the long records through the model.

Runs C to E were made on the drawing of commit 4680e7c, before every riser had
two or four cuts and every tap ring its metal1 strap. Those repairs added 2.7 fF
to v1 and under 1 fF to v2, vf and nr. Against the same configuration's run at
4680e7c they moved the 1 ms ramp's variation from 8.53 to 9.63 mV, and every
other figure of run A by under 0.1 kHz, 0.01 us or 0.04 of a percent.

Application
-----------

The buffer is used in unity gain, with inn tied to out. The reference
divider drives inp through up to 10 kOhm, and out drives 80 to 120 pF to
ground. The bias generator inside the macro needs no external part. The
macro's pins, layers and files are in the README (Integration).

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
     - 80 to 120 pF to ground

The bias generator is a beta multiplier (K = 4, weak inversion, res_high_po)
with an lvt pfet mirror and a start-up branch. It delivers 1.0 uA at tt
(0.80 uA at ss_cold, 1.38 uA at ff_hot) into one NMOS diode in the core, which
sets every tail and sink. The current splits as follows at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Role of its current
   * - Bias generator
     - 2.2 uA, the 1 uA delivered included
     - sets every other current, so they follow n UT ln(K)/R
   * - Stage 1, NMOS pair into an lvt mirror
     - 0.25 uA
     - gm1 = 2.9 uS, which with the block's gain sets the crossing
   * - Stage 2, lvt common source and anti-windup clamp
     - 1.6 uA
     - places the local loop's crossing below the vf pole
   * - Stage 3, PMOS output device and sink
     - 30 uA
     - the sink slews the falling edge (0.31 V/us into 100 pF at tt)
   * - Feedback block
     - 8.3 uA
     - its tail, replica and mirror into the load resistor, for a fast vf node

Operating points (run D, ``op`` on the schematic, inp at 0.9 V):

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
     - 1452 mV
     - 111 mV
     - 1341 mV
     - 554 mV
     - 847 fF
     - 0.37
   * - ss_cold
     - 1144 mV
     - 93 mV
     - 1051 mV
     - 592 mV
     - 833 fF
     - 0.38
   * - ss_hot
     - 1301 mV
     - 128 mV
     - 1173 mV
     - 514 mV
     - 833 fF
     - 0.37
   * - ff_cold
     - 1657 mV
     - 106 mV
     - 1550 mV
     - 566 mV
     - 857 fF
     - 0.38
   * - ff_hot
     - 1812 mV
     - 143 mV
     - 1669 mV
     - 489 mV
     - 854 fF
     - 0.36

Frequency response
------------------

.. figure:: loop.png

   Loop gain T = -v(out)/v(inn), broken at inn, of the extracted buffer at tt
   (100 pF) and at ss_cold (100 and 120 pF). Run D: ``signoff sim
   signoff/adfbamp.toml loop --corner tt,ss_cold --at cload=100p,120p``.
   Unity gain at 294.7 kHz with 72.5 deg at tt, and at 250.1 kHz with 69.2 deg at ss_cold, 120 pF.

Every loop of the buffer passes v1, so the local bench cuts v1 between the
stage-1 side and the stage-2 gates and finds the loop that the main-loop figures
cannot see: v1, v2, the replica, nr, the mirror, vf and back through the
MOSCAP. Its loop gain also passes -180 deg below its crossing with
25.9 to 33.8 dB of gain to spare (a conditionally stable dip, bench local,
``gain_reduction_db``, run A).

.. figure:: local.png

   Local loop, every loop cut at the stage-2 gate, on the extraction at tt
   (100 pF) and at ff_hot (80 pF), its worst case. Run D: ``signoff sim
   signoff/adfbamp.toml local --corner tt,ff_hot --at cload=80p,100p``.
   Phase margin 51.2 deg at tt and 43.9 deg at ff_hot, gain margin 17.8 and 15.4 dB.

Large signals
-------------

.. figure:: step.png

   The 200 mV step of the step bench (0.8 to 1.0 to 0.8 V through 10 kOhm, 1 us
   edges) into 80 and 120 pF at tt and ss_cold, extracted. Run D:
   ``signoff sim signoff/adfbamp.toml step --corner tt,ss_cold --at
   cload=80p,120p``. Settling to 0.1% takes 2.73 to 2.90 us at tt and 3.00 to 3.78 us at ss_cold. The falling edge at ss_cold into 120 pF undershoots by 74.8 mV, because the sink (25.6 uA at ss_cold) then slews the load at 0.21 V/us, about the input's own rate.

.. figure:: powerup.png

   Power-up with the 10 us supply ramp of the function bench, inp at 0.9 V,
   into 100 pF, extracted, at tt and ff_cold. Run D: ``signoff sim
   signoff/adfbamp.toml function --corner tt,ff_cold``. The output peaks at 0.93 V at tt and at 0.92 V at ff_cold, 8.6 and 7.8 us after the ramp starts.

Where the small-signal analysis stops holding:

- Both pairs run in weak inversion, so their current reaches three quarters of
  the tail once inp - out passes ilim/gm1, which is 73 mV at ss_cold, 80 mV at
  tt and 97 mV at ff_hot. On the 200 mV steps the largest inp - out is 20 to
  32 mV at tt, because the block's feedforward through the MOSCAP carries the
  edge, so both pairs stay close to small signal. The exception is the
  falling edge at ss_cold into 120 pF, below.
- The falling edge slews on the output sink whenever the load times the edge
  rate exceeds it: 25.6 uA at ss_cold against 0.2 V/us into 120 pF (24 uA),
  which undershoots by 74.8 mV there. The rising edge never slews on the
  output device, but stage 1 (0.17 to 0.36 uA of tail) limits how fast v1 can
  follow.
- On a rising edge at ss_cold into 120 pF, vf falls to 36.5 mV because the
  replica draws the reference diode's current while M8 charges the load.

Outside the input range
-----------------------

Below the input range the stage-1 pair hands its tail to two release devices
whose gates sit on vbn. Stage 1 therefore gives up before the feedback block
does, the release device on v1 holds stage 2 on, and out goes to 0 V and stays
there. The hand-over is near vbn plus 50 mV, 0.67 V at ss_cold and 0.6 V at
ff_hot, so out follows inp down to about 0.7 V at every corner. Above the range
the lvt devices of the block keep it working, and out follows inp up to 1.5 V
at every corner, the highest level run (inputs between 1.5 V and vdd are not
run). With inp held at 0, 0.3, 0.5, 0.7, 1.2 or 1.5 V for 30 us, at 80 and 120 pF, out moves by
at most 0.0018 mV over the last 20 us of each hold, and it is back within
0.9 mV of inp 6.3 us after inp returns to 0.9 V (rows hold_quiet and
hold_recovery, run A).

.. figure:: ramp.png

   Power-up by a supply ramp with inp at vdd/2 through 10 kOhm into 120 pF,
   extracted, at tt and ss_cold. Above, the supply ramps in 1 us; below, in
   1 ms, against the supply. Run D: ``signoff sim signoff/adfbamp.toml ramp
   --corner tt,ss_cold --at tramp=1u,1m``. On the 1 us ramp the output peaks at 0.92 V at tt and at 1.10 V at ss_cold, 0.29 V above inp, and settles within 5 us. On the 1 ms ramp out sits at 0 V until the supply reaches 1.23 V at tt and 1.28 V at ss_cold and then follows vdd/2.

The bias generator reaches its full current at 0.92 V of supply, before stage 3
can drive at any corner, so through a slow power-up out sits at 0 V until inp
passes the hand-over level and then joins it. On the 1 ms ramp the total
variation of out beyond its net change, from 0.9 V of supply on, is at most
8.5 mV, and the supply current stays under 85 uA (rows ramp_monotonic
and ramp_current, run A). Most of the variation is a bump of a few mV at 0.92 to
0.95 V, where the stage-2 sink turns on before the release device has pulled v1
down.

Supply
------

.. figure:: supply.png

   Supply rejection from 10 Hz to 10 MHz, and out - inp after a 50 mV supply
   step in 1 us, inp at 0.9 V through 10 kOhm into 100 pF, extracted, at tt,
   ss_cold and ff_hot. Run D: ``signoff sim signoff/adfbamp.toml supply
   --corner tt,ss_cold,ff_hot``. 80.7 dB at 10 Hz, 54.7 dB at 1 kHz and 14.9 dB at 100 kHz at tt, with a least of 3.7 dB between 0.5 and 1 MHz at ss_cold. The 50 mV step pulls out down by 13.4 mV at tt and 16.1 mV at ss_cold for about 1 us.

v2 follows vdd through the gate capacitance of M8 and stage 2, so a fast supply
edge reaches out before the loop can answer. Above about 100 kHz the rejection
falls under 20 dB, so a supply that can step fast should reach the buffer
through a filter.

The MOSCAP
----------

.. figure:: moscap.png

   Gate-to-channel capacitance of the kit's nfet_01v8 at the MOSCAP's size
   (11/10) against its gate-channel voltage, channel at 90 mV, one curve a
   corner, with each corner's operating point. Runs D: ``signoff sim
   signoff/adfbamp.toml moscap --corner`` (all five) for the curves and
   ``signoff sim signoff/adfbamp.toml op --schematic`` for the points.
   The points sit at 836 to 861 fF, within 3% of the top of the curves, and 0.46 V (ss_cold) to 1.18 V (ff_hot) above the device's threshold.

The curves fall to half their height at 0.36 to 0.46 V of gate-channel
voltage, and in accumulation the gate-channel capacitance is only 5 to 7 fF, so
the compensation would be lost. The design therefore puts the gate on v1, the
high node, and the channel on vf, the low node, and holds vf near 0.1 V with
the block's load resistor. On the steps the gate-channel voltage never falls
below 0.98 V (ss_cold, 120 pF, ``vgc_min_mv`` of the step bench, run A), so
the MOSCAP stays in inversion.

What changed from the published design
--------------------------------------

The published circuit (Multi-stage CMOS amplifier frequency compensation using
a single MOSCAP, Section 3 and Table 2) runs at 545 uW in 0.18 um CMOS with a
GBW of 18 MHz. We hold 200 kHz at 78 uW, and the changes follow from the lower
current, from the SKY130 devices, and from a 100 pF load that the reference
must drive at every corner.

- Lengths. The input pair is 10/2.5 and its lvt mirror 30/2.5, against 1.44 um
  in the paper, because 25 um2 per input device and 75 um2 per mirror device
  hold the untrimmed offset. The bias sinks are 2 um long for output
  resistance and matching. The feedback block's mirror is 2/1 because its node
  nr sits inside both Miller loops (doc/failures.rst, the mirror pole), and
  1 um rather than 0.5 um keeps its lvt devices at 1:4. The MOSCAP is 11/10:
  the paper's 7.8/1.44 um device holds only about 0.1 pF of oxide, not the
  0.9 pF it states.
- Current split. Stage 3 takes 30 uA, because its sink alone slews the falling
  edge. Stage 1 takes 0.25 uA: the crossing is gm1/(2 pi a Cc), and with the
  block's gain a in series with 0.85 pF a small gm1 is enough. The feedback
  block takes 8.3 uA, so that its vf node stays well above the crossing and
  its diode keeps current on a rising edge.
- Split senses of the feedback block. The paper's block is a plain pair with v2
  and out on its gates. On SKY130 v2 sits a PMOS source-gate drop below vdd and
  out sits at the input level, and their difference moves by about 0.8 V over
  supply, corner and input level, while a weak-inversion pair switches fully at
  0.1 V. The block therefore senses out against inp with its pair (both equal
  at DC, so it stays balanced) and senses v2 with one finger of the output
  device, whose current is subtracted from the pair's reference diode. In
  closed loop inp adds a feedforward through the MOSCAP, which the model
  carries as tau_ff.
- An anti-windup clamp in stage 2 holds v1 while the output slews down, which
  the paper's circuit does not need at 18 MHz and 2 V/us (doc/failures.rst,
  the limit cycle at 120 pF).
- The block's lvt devices, stage 1's release devices and the bias generator's
  lvt mirror make the loop fail safe outside the input range and through a
  slow power-up, which the paper does not treat.
- The crossing is gm1/(2 pi a Cc). The paper's equation 6, GBW = gm1/CC,
  leaves out the gain of the block in series with the capacitor.

Real-number model
-----------------

``model/adfbamp.sv`` is a real-number SystemVerilog model of the buffer for
the chip's simulations, run under Verilator 5 with ``--timing`` and compiled
with the package ``model/adfbamp_text.sv``. It is a three-port model with the
cell's signal ports (``real inp, inn, out``), and the integrator ties inn to
out. Its loop gain is::

    T(s) = a0 (1 - s/wz) / ((1 + s/wp1) (1 + s/(q w0) + s^2/w0^2))

and in small signal out = T [(inp - inn) + s tau_ff inp]. In the time domain the
stage-1 current is limited by its tail (ilim tanh(gm1 e / ilim)), the block's
feedforward fades as its pair switches, the output-referred Miller node is held
between the rails, and out' is held between -isink/(cload + cout) and
+irise/(cload + cout). The model steps at 1 ns by the trapezoidal rule.

It reads its parameters at time zero from the file named by the plusarg
``+adfbamp_params=PATH`` and stops with $fatal on a missing, garbled or
unphysical file. ``model/params/CORNER.txt`` holds one file a corner at 100 pF,
written by ``make model-params`` (run C) from the extracted buffer.

``model/extract.py`` writes these files. It runs the whole buffer's operating
point on the simulated netlist (the extraction), then each stage alone from
its schematic with every port held at that operating point, and sweeps each
port from 1 mHz to 1 GHz to get the stage's admittances (gm, output
conductance, node and MOSCAP capacitance). It adds the extraction's wire
capacitors on v1, v2, out, vf and nr, solves the network for T at every
frequency, and takes a0 and the dominant pole from it. The zero is the lowest
gm over gate-drain capacitance of stages 2 and 3, and the pair is fitted to T
from a fifth to three times the crossing. Because the stages come from their
schematics, a schematic edit that never reached the layout moves the model and
not the transistors, which is how the planted model fault is caught. The model
does not carry the behaviour outside the input range.

Model against the extracted transistors at 100 pF (run C):

.. list-table::
   :header-rows: 1

   * - Corner
     - UGB, model
     - UGB, transistors
     - Error
     - PM, model
     - PM, transistors
     - Settling, model
     - Settling, transistors
   * - tt
     - 296.1 kHz
     - 294.7 kHz
     - 0.5%
     - 72.4 deg
     - 72.5 deg
     - 2.76 us
     - 2.64 us
   * - ss_cold
     - 246.2 kHz
     - 251.8 kHz
     - 2.2%
     - 72.6 deg
     - 71.5 deg
     - 3.16 us
     - 2.79 us
   * - ss_hot
     - 239.6 kHz
     - 244.6 kHz
     - 2.0%
     - 74.3 deg
     - 73.5 deg
     - 3.37 us
     - 3.12 us
   * - ff_cold
     - 375.8 kHz
     - 364.1 kHz
     - 3.2%
     - 70.5 deg
     - 71.7 deg
     - 2.27 us
     - 2.25 us
   * - ff_hot
     - 357.8 kHz
     - 349.8 kHz
     - 2.3%
     - 72.6 deg
     - 73.6 deg
     - 2.43 us
     - 2.42 us

Settling is held to no limit in the model, because the model's large-signal
limits are coarse. The long records of run E are in ``doc/model_records.txt``.

The buffer has no logic (no enable, trim or clock), so there is no RTL beyond
the model, no reset test and no OpenROAD flow.

Drawn blocks
------------

.. figure:: adfbamp.png

   The macro, 123.5 by 111.63 um, rendered by ``make png`` from the GDS that
   ``layout/adfbamp.tcl`` writes, with the core (120.92 by 67.01 um) above and
   the bias generator (81.62 by 42.41 um) below. Run B passes DRC, LVS,
   extraction and the LEF on it.

Every block is drawn from the kit's device generators, with no router. The
blocks are joined by 21 metal4 risers between metal3 pads and tracks, with
these via3 cuts at each end:

.. list-table::
   :header-rows: 1

   * - Risers
     - Nets
     - via3 cuts at each end
     - Stack under a pad end
   * - 10 (6 vdd, 2 vss, 2 out)
     - vdd, vss, out
     - 4 (2 x 2)
     - via2 2 x 2, and via1 2 x 2 where the pad has one, or two rows of 14
       via2 and 18 via1 cuts on the stage-2 and stage-3 vdd pads
   * - 11 (5 ibias, 2 inp, 2 v1, 2 v2)
     - other nets
     - 2 (1 x 2, along the riser)
     - as the block's pad has it

The ibias riser from the bias generator continues the core's riser from its
bias diode, so that shape has three via sites of 2 cuts, and 126 via3 cuts
are drawn in all.

The bias generator's pfet mirror (xp1, xp2, xp3a and xp3b, each 8/8) is drawn
as single 4/8 fingers, one of each device in each row. The lower row reads
xp1 xp3a xp3b xp2 and the upper row xp2 xp3b xp3a xp1, so that all four
devices share one centroid, and each device's two fingers carry current in
opposite directions. A dummy finger with every terminal on vdd ends each row
on its own diffusion, because the row's end strips are drains.

Every tap ring is strapped on metal1 with mcon over its li, and opens only
where metal1 of another net crosses it. No two contacts along any ring are
more than 2.4 um apart. The widest spacing is on the bias generator's n-tap
ring, across the stubs that leave its nfet row.

Not covered
-----------

- Input noise at 1 kHz misses its stretch figure: 294 to 355 nV/rtHz over corners (ss_hot the worst) against 150 nV/rtHz.
  The three attempts and why none is adopted are in doc/failures.rst.
- Row mid_phase_margin misses at 330 pF (50.8 deg at ff_cold), because the class-A output
  pole falls with the load. The light range from 120 to 330 pF and the heavy
  range up to 1 nF wait for the class-AB output, and every heavy row is listed
  as not built in signoff/pending.
- There is no power-down and no figure above 85 C or below 0 C.
- Mismatch is judged on 30 fixed seeds at each corner, not on a yield run.
- The model has no supply or temperature input (each corner is its own file),
  no offset, noise, supply rejection or behaviour outside the input range,
  and its parameters hold at 100 pF.
