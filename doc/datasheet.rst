adfbamp datasheet
=================

adfbamp is a three-stage unity-gain buffer for SKY130 that holds the
mid-supply reference and electrode bias of a wearable biopotential chip. It
drives 80 to 120 pF from a 1.62 to 1.98 V supply between 0 and 85 C and draws
42.5 uA at tt with its bias generator (77 uW at 1.8 V). One nfet_01v8 MOSCAP of
0.85 pF, in series with a differential feedback block, compensates all three
stages. The circuit is the reversed nested Miller variant of Multi-stage CMOS
amplifier frequency compensation using a single MOSCAP (Section 2), carried
from 0.18 um CMOS at 545 uW to SKY130 at a seventh of that power. Every block is
built from the PDK's devices, there is no trim, and the amplifier core (bias
generator excluded) is drawn in Magic.

Results
-------

Each figure is the worst over the five corners (tt at 1.8 V and 27 C; ss and ff
at 1.62 and 1.98 V, each at 0 and 85 C) and, where the row names them, over 80,
100 and 120 pF and 30 fixed mismatch seeds. The source column says what was
simulated:

- extracted: the C-only extraction of the drawn core with the bias generator as
  schematic, from run A below;
- schematic: ``cells/*.spice`` with no wire loads, from run B;
- model: the real-number model under Verilator against the extracted core,
  from run A (row model_ugb) and run C (every corner).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Schematic (run B)
   * - Open-loop DC gain
     - at least 90 dB
     - 103.9 dB
     - ff_hot
     - extracted
     - 104.1 dB
   * - Unity-gain bandwidth into 100 pF
     - at least 200 kHz
     - 259.2 kHz
     - ss_hot
     - extracted
     - 255.0 kHz
   * - Phase margin, 80 to 120 pF
     - at least 55 deg
     - 67.9 deg
     - ss_cold, 120 pF
     - extracted
     - 67.7 deg
   * - Gain margin, 80 to 120 pF
     - at least 10 dB
     - 24.4 dB
     - ff_cold, 120 pF
     - extracted
     - 25.0 dB
   * - Local loop phase margin, cut at the stage-2 gate
     - at least 30 deg
     - 49.2 deg
     - ff_hot, 80 pF
     - extracted
     - 48.7 deg
   * - Local loop gain margin, same cut
     - at least 10 dB
     - 19.2 dB
     - ff_hot, 80 pF
     - extracted
     - 17.4 dB
   * - Supply current with bias
     - at most 50 uA at tt
     - 42.5 uA
     - tt
     - extracted
     - 42.5 uA
   * - Settling of a 200 mV step to 0.1%
     - at most 20 us
     - 3.24 us
     - ss_cold, 100 pF
     - extracted
     - 2.89 us
   * - Wrong-way excursion on a step
     - at most 0.2 mV
     - 0 mV
     - every corner
     - extracted
     - 0 mV
   * - vf peak-to-peak before each edge
     - at most 1 mV
     - 0.0016 mV
     - ss_cold, 120 pF
     - extracted
     - 0.0026 mV
   * - Input offset, 3 sigma of 30 seeds
     - within 12 mV
     - 4.24 mV
     - ff_hot, inp at 0.8 V
     - extracted
     - 5.60 mV
   * - Bias start-up after a 10 us ramp, 30 seeds
     - at most 20 us
     - 11.7 us
     - ss_cold
     - extracted
     - 11.7 us
   * - Output error at 0.8, 0.9 and 1.0 V, tt
     - at most 12 mV
     - 0.084 mV
     - tt
     - extracted
     - 0.069 mV
   * - Output error at 0.8, 0.9 and 1.0 V
     - at most 12 mV
     - 0.27 mV
     - ff_hot
     - extracted
     - 0.25 mV
   * - Model against transistors, unity-gain bandwidth
     - within 15% at tt
     - 0.52%
     - tt
     - model
     - not run
   * - Input noise at 1 kHz (stretch)
     - at most 150 nV/rtHz
     - 355 nV/rtHz, missed
     - ss_hot
     - extracted
     - 351 nV/rtHz
   * - Supply rejection at DC (stretch)
     - at least 60 dB
     - 74.6 dB
     - ff_hot
     - extracted
     - 74.8 dB

The runs:

- Run A: ``signoff run signoff/adfbamp.toml`` at commit 0daadaa, whole. Its
  spec check ran every row above, its fault check caught all three planted
  faults of that configuration, and it ended SIGNOFF PASS.
- Run B: ``signoff sim signoff/adfbamp.toml BENCH --corner C --schematic`` for
  every bench and corner, on the same circuit.
- Run C: ``make model-params``, the model bench at every corner.
- Run D: ``make plots``, the runs behind the plots below and the operating
  points.
- Run E: ``make records``, the long records through the model.
- Run F: ``signoff run signoff/adfbamp_core.toml``, the drawn core alone: Magic
  and KLayout DRC, netgen LVS, extraction and the planted layout fault.

Application
-----------

The buffer is used in unity gain, with inn tied to out. The reference
divider drives inp through up to 10 kOhm, and out drives 80 to 120 pF to
ground. The bias generator inside the cell needs no external part.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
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
with a start-up branch. It delivers 1.0 uA at tt (0.79 uA at ss_cold, 1.40 uA at
ff_hot) into one NMOS diode in the core, which sets every tail and sink. The
current splits as follows at tt.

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
     - 7.4 uA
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
     - 97 mV
     - 1354 mV
     - 551 mV
     - 848 fF
     - 0.39
   * - ss_cold
     - 1145 mV
     - 81 mV
     - 1064 mV
     - 589 mV
     - 834 fF
     - 0.40
   * - ss_hot
     - 1300 mV
     - 116 mV
     - 1184 mV
     - 511 mV
     - 834 fF
     - 0.38
   * - ff_cold
     - 1656 mV
     - 92 mV
     - 1565 mV
     - 562 mV
     - 857 fF
     - 0.40
   * - ff_hot
     - 1811 mV
     - 128 mV
     - 1683 mV
     - 485 mV
     - 854 fF
     - 0.38

Frequency response
------------------

.. figure:: loop.png

   Loop gain T = -v(out)/v(inn), broken at inn, of the extracted core at tt
   (100 pF) and at ss_cold (100 and 120 pF), the corner of the least phase
   margin. Run D: ``signoff sim signoff/adfbamp.toml loop --corner
   tt,ss_cold --at cload=100p,120p``. Unity gain at 305.5 kHz with 71.3 deg at
   tt, and at 258.0 kHz with 67.9 deg at ss_cold, 120 pF.

Every loop of the buffer passes v1, so the local bench cuts v1 between the
stage-1 side and the stage-2 gates and finds the loop that the main-loop figures
cannot see: v1, v2, the replica, nr, the mirror, vf and back through the
MOSCAP. Its loop gain also passes -180 deg between 360 and 720 kHz with 26 to 30
dB to spare (a conditionally stable dip, gain-reduction margin 28.0 dB at tt
and 28.4 dB at ff_hot).

.. figure:: local.png

   Local loop, every loop cut at the stage-2 gate, on the extracted core at tt
   (100 pF) and at ff_hot (80 pF), its worst case. Run D: ``signoff sim
   signoff/adfbamp.toml local --corner tt,ff_hot --at cload=80p,100p``. Phase
   margin 54.9 deg at tt and 49.2 deg at ff_hot, gain margin 21.0 and 19.2 dB.

Large signals
-------------

.. figure:: step.png

   The 200 mV step of the step bench (0.8 to 1.0 to 0.8 V through 10 kOhm, 1 us
   edges) into 80 and 120 pF at tt and ss_cold, extracted. Run D:
   ``signoff sim signoff/adfbamp.toml step --corner tt,ss_cold --at
   cload=80p,120p``. Settling to 0.1% takes 2.55 to 3.10 us at tt and 2.76 to
   3.73 us at ss_cold. The falling edge at ss_cold into 120 pF undershoots by
   83 mV, because the sink (25.6 uA at ss_cold) then slews the load at
   0.21 V/us, about the input's own rate.

.. figure:: powerup.png

   Power-up with the 10 us supply ramp of the function bench, inp at 0.9 V,
   into 100 pF, extracted, at tt and ff_cold. Run D: ``signoff sim
   signoff/adfbamp.toml function --corner tt,ff_cold``. The output peaks at
   0.91 V at tt and at 1.28 V at ff_cold about 8 us after the ramp starts,
   and stays within 1 mV of inp from 11.5 us on (read from the run's
   function.txt).

Where the small-signal analysis stops holding:

- Both pairs run in weak inversion, so their current reaches three quarters of
  the tail once inp - out passes ilim/gm1, which is 73 mV at ss_cold, 80 mV at
  tt and 97 mV at ff_hot (run C). On the 200 mV steps of run D the largest
  inp - out is 20 to 32 mV at tt, because the block's feedforward through the
  MOSCAP carries the edge, so both pairs stay close to small signal. The
  exception is the falling edge at ss_cold into 120 pF (83 mV), below.
- The falling edge slews on the output sink whenever the load times the edge
  rate exceeds it: 25.6 uA at ss_cold against 0.2 V/us into 120 pF (24 uA).
  The rising edge never slews on the output device, which sources 1.1 to
  3.2 mA with v2 at ground (run C), but stage 1 (0.17 to 0.36 uA of tail)
  limits how fast v1 can follow.
- On a rising edge at ss_cold into 120 pF, vf falls to 25 mV because the
  replica draws the reference diode's current while M8 charges the load. The
  diode keeps about a third of its current, so the block stays alive, but the
  plan's 50 mV floor is not kept (doc/failures.rst).

The MOSCAP
----------

.. figure:: moscap.png

   Gate-to-channel capacitance of the kit's nfet_01v8 at the MOSCAP's size
   (11/10) against its gate-channel voltage, channel at 90 mV, one curve a
   corner, with each corner's operating point. Runs D: ``signoff sim
   signoff/adfbamp.toml moscap --corner`` (all five) for the curves and
   ``signoff sim signoff/adfbamp.toml op --schematic`` for the points. The
   points sit at 837 to 861 fF, within 3% of the top of the curves, and 0.47
   V (ss_cold) to 1.20 V (ff_hot) above the device's threshold.

The curves fall to half their height at 0.36 to 0.46 V of gate-channel
voltage, and in accumulation the gate-channel capacitance is only 5 to 7 fF, so
the compensation would be lost. The design therefore puts the gate on v1, the
high node, and the channel on vf, the low node, and holds vf near 0.1 V with
the block's load resistor. On the steps of run D the gate-channel voltage never
falls below 0.99 V (ss_cold, 120 pF, ``vgc_min_mv`` of the step bench), so the
MOSCAP stays in inversion.

What changed from the published design
--------------------------------------

The published circuit (Multi-stage CMOS amplifier frequency compensation using
a single MOSCAP, Section 3 and Table 2) runs at 545 uW in 0.18 um CMOS with a
GBW of 18 MHz. We hold 200 kHz at 77 uW, and the changes follow from the lower
current, from the SKY130 devices, and from a 100 pF load that the reference
must drive at every corner.

- Lengths. The input pair is 10/2.5 and its lvt mirror 30/2.5, against 1.44 um
  in the paper, because 25 um2 per input device and 75 um2 per mirror device
  hold the untrimmed offset to 4.2 mV (3 sigma). The bias sinks are 2 um long
  for output resistance and matching. The feedback block's mirror is 2/0.5
  because its node nr sits inside both Miller loops (doc/failures.rst, the
  mirror pole). The MOSCAP is 11/10: the paper's 7.8/1.44 um device holds only
  about 0.1 pF of oxide, not the 0.9 pF it states.
- Current split. Stage 3 takes 30 uA of the 42.5 uA, because its sink alone
  slews the falling edge. Stage 1 takes 0.25 uA: the crossing is gm1/(2 pi a
  Cc), and with a block gain a of 1.7 and 0.85 pF a small gm1 is enough. The
  feedback block takes 7.4 uA, so that its vf node (pole near gmf/(a (Cc + Cp)))
  stays well above the crossing and its diode keeps current on a rising edge.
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
- The crossing is gm1/(2 pi a Cc), with a Cc about 1.4 pF here. The paper's
  equation 6, GBW = gm1/CC, leaves out the gain of the block in series with
  the capacitor.

Real-number model
-----------------

``model/adfbamp.sv`` is a real-number SystemVerilog model of the buffer for
the chip's simulations, run under Verilator 5 with ``--timing`` and compiled
with the package ``model/adfbamp_text.sv``. It has the
cell's ports (``real inp, inn, out``), and the integrator ties inn to out. Its
loop gain is::

    T(s) = a0 (1 - s/wz) / ((1 + s/wp1) (1 + s/(q w0) + s^2/w0^2))

and in small signal out = T [(inp - inn) + s tau_ff inp]. In the time domain the
stage-1 current is limited by its tail (ilim tanh(gm1 e / ilim)), the block's
feedforward fades as its pair switches, the output-referred Miller node is held
between the rails, and out' is held between -isink/(cload + cout) and
+irise/(cload + cout). The model steps at 1 ns by the trapezoidal rule.

It reads its parameters at time zero from the file named by the plusarg
``+adfbamp_params=PATH`` and stops with $fatal on a missing, garbled or
unphysical file. ``model/params/CORNER.txt`` holds one file a corner at 100 pF,
written by ``make model-params`` (run C) from the extracted core.

``model/extract.py`` writes these files. It runs the whole buffer's operating
point on the simulated netlist (the extracted core), then each stage alone from
its schematic with every port held at that operating point, and sweeps each
port from 1 mHz to 1 GHz to get the stage's admittances (gm, output
conductance, node and MOSCAP capacitance). It adds the extraction's wire
capacitors on v1, v2, out, vf and nr, solves the network for T at every
frequency, and takes a0 and the dominant pole from it. The zero is the lowest
gm over gate-drain capacitance of stages 2 and 3, and the pair is fitted to T
from a fifth to three times the crossing. The network's other features (the
stage-1 mirror doublet near 1 MHz, the local loop's poles above 6 MHz) go into
the fitted pair. Because the stages come from their schematics, a schematic
edit that never reached the layout moves the model and not the transistors,
which is how the planted model fault is caught.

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
     - 307.1 kHz
     - 305.5 kHz
     - 0.5%
     - 71.3 deg
     - 71.3 deg
     - 2.63 us
     - 2.44 us
   * - ss_cold
     - 254.2 kHz
     - 260.0 kHz
     - 2.2%
     - 71.5 deg
     - 70.3 deg
     - 3.03 us
     - 3.24 us
   * - ss_hot
     - 253.9 kHz
     - 259.2 kHz
     - 2.0%
     - 72.8 deg
     - 71.9 deg
     - 3.12 us
     - 2.77 us
   * - ff_cold
     - 383.5 kHz
     - 371.3 kHz
     - 3.3%
     - 69.6 deg
     - 70.8 deg
     - 2.60 us
     - 2.14 us
   * - ff_hot
     - 375.2 kHz
     - 366.6 kHz
     - 2.4%
     - 71.1 deg
     - 72.0 deg
     - 2.29 us
     - 2.23 us

Settling is held to no limit in the model, and differs from the transistors by
up to 22% (ff_cold), because the model's large-signal limits are coarse. The
long records of run E are in ``doc/model_records.txt``: settling to 0.1% for
steps of 10 to 400 mV about 0.9 V (2.2 to 3.7 us, every record settled; steps
above 200 mV leave the 0.8 to 1.0 V input range), and 1 ms of the reference
under a 50 mV, 1 kHz input, where out stays within 0.05 mV of inp.

The buffer has no logic (no enable, trim or clock), so there is no RTL beyond
the model, no reset test and no OpenROAD flow.

Drawn core
----------

.. figure:: adfbamp_core.png

   The drawn core, 120 by 67.5 um (8103 um2 with its guard ring), rendered by
   ``make png`` from the GDS that ``layout/adfbamp_core.tcl`` writes. Run F
   passes DRC, LVS and extraction on it.

Not covered
-----------

- Input noise at 1 kHz misses its stretch figure: 316 nV/rtHz at tt and 355
  nV/rtHz at ss_hot, against 150. Flicker noise of the 25 um2 input pair
  dominates, and about 350 um2 a device would be needed.
- Row core_phase_margin of ``signoff/adfbamp_core.toml`` is open: the sign-off
  passes no row of that kind whose bench holds the undrawn bias generator. The
  same run's stand-in item on the extracted core is met (67.9 deg at ss_cold,
  120 pF), and so is phase_margin above.
- The bias generator is not drawn, and every figure above uses its schematic.
- Supply rejection is given at DC only. There is no AC supply rejection,
  no power-down and no figure above 85 C or below 0 C.
- Mismatch is judged on 30 fixed seeds at each corner, not on a yield run.
- The model has no supply or temperature input (each corner is its own file),
  no offset, noise or supply rejection, and its parameters hold at 100 pF.
  Loads of up to 1 nF need the class-AB output that is later work.
