Design failures
===============

Each entry is a failure met while the design was brought up at the typical
corner, run over corners, or drawn. Unless an entry says otherwise, the figures
come from ``signoff sim`` runs of the named bench on the schematic netlists.

Inner loop unstable through the mirror pole
-------------------------------------------

The first feedback block used pfet_01v8 devices of 4/2 for the reference diode
and the 1:4 mirror. Their 40 um2 of gate on node ``nr`` put a pole near 3 MHz
next to the vf pole, and the loop bench at tt showed the phase of T rising by
about 145 deg near 8 MHz with a peak in magnitude, which is a complex pole pair
in the right half plane. The buffer would oscillate there while the phase margin
at the unity crossing still read 74 deg (the case of finding 1 of the design
review). The mirror devices were shortened to 2/0.5. The loop now has one unity
crossing at every corner, and its lightly damped inner pair near 11 MHz sits at
least 30 dB below unity.

Replica of the output device off by the narrow-width effect
-----------------------------------------------------------

A 0.84/0.5 replica beside a 100/0.5 output device with 10 um fingers carried
far more than its 1:120 share, because the threshold of a narrow pfet_01v8 is
80 mV lower (0.912 V against 0.992 V at tt). The output device M8 is now drawn
as 50 fingers of 2/1 (``nf=50``), and the replica is one such finger, so both
use the same model bin.

Slew windup and a limit cycle at 120 pF
---------------------------------------

From the supply ramp, the output overshot to 1.3 to 1.7 V and then slewed down
on the 30 uA sink. While M8 was off, stage 1 wound v1 down from 1.4 V to 0.5 V,
and winding it back took about as long as the slew, so the output undershot to
0.2 V, overshot again, and at 120 pF kept cycling between 0.2 V and 1.7 V at
about 150 kHz (step bench, tt). A linear 0.84 pF capacitor in place of the
MOSCAP cycled as well, so the cause was the windup and not the MOSCAP leaving
inversion. Stage 2 now contains an anti-windup clamp: a one-finger copy of its
input device is compared with two bias units, and past 5.3 times the quiescent
current a small PMOS mirror feeds v1, which holds v1 about 60 mV below its
operating point. The buffer now settles from power-up by 12 us at every load,
and the clamp is off in normal operation (its sense node sits at 10 to 16 mV).

vf driven to ground on a rising edge
------------------------------------

With a 2.5 uA pair tail (replica ratio x near 0.5), the rising edge at 120 pF
drove vf to 0 V at tt, because M8 nearly doubles its current to charge the load
and the replica takes that from the reference diode. With a longer load resistor
the same edge left the feedback block oscillating (ring 265 mV at 100 pF) while
the small-signal margins still read 76 deg and 30 dB. The pair tail was raised
to 3.0 uA and then to 3.5 uA (x about 0.39), which keeps the least vf on a
rising edge at 68 mV at ss_cold into 120 pF, against the 50 mV floor of the
plan. The plan's replica window of 0.44 to 0.6 is therefore not kept. A lower x
only lowers the weight of the inner path, which moves the main-loop pole up, and
phase margin rose with it (74.5 deg worst against 70.8 deg at x near 0.45).

Start-up pull-up held off by the supply ramp
--------------------------------------------

The first start-up branch had its pull-up gates on the multiplier's NMOS gate
vn. Their gate area coupled the supply ramp into vn, which rose to 0.4 V with no
loop current and kept the sense device on, so at ss_cold the start-up device
fired only at the end of the ramp. The pull-up gates now sit on vss, and vn
stays below 0.1 V until the loop runs.

Bias current spread too wide
----------------------------

The first multiplier sizes (nfet 10/1, pfet 4/4) gave 3.7% sigma of the bias
current over 30 seeds. Doubling lengths and widths (nfet 20/2, pfet 8/8) halved
it to 1.8%, at the cost of about 0.5 us of start-up time.

Multiplier ratio close to its bound with bodies on the sources
--------------------------------------------------------------

With the bodies of the four K = 4 devices tied to their source, the resistor
voltage over UT came out at 2.25 to 2.30, close to the start-up bench's 2.5
bound. The bodies stay on vss, which gives 1.73 to 1.87 and needs no isolated
well.

Local Miller loop through the MOSCAP lightly damped
---------------------------------------------------

With every loop cut at once at the stage-2 gate (bench local, double injection),
the first cut crossed unity at 15 MHz with 12.9 deg of phase margin and 5.7 dB of
gain margin at ff_hot into 80 pF, although the main loop read 80 deg and 33 dB
there. The loop v1, v2, replica, nr, mirror, vf, MOSCAP, v1 has one integrator
(gm6 into the v2 capacitance) above the outer path's zero, and its crossing sat
above the vf pole (46 kOhm against about 380 fF, of which 197 fF is the
MOSCAP's channel-to-substrate capacitance). The attempts below were run with
``signoff sim`` of bench local and bench loop at ff_hot, the worst corner, and
are quoted at 80 pF, the worst load.

1. Body of the MOSCAP on vf (an isolated p-well, with 40 fF of well junction to
   vdd assumed): 20.0 deg and 6.7 dB. It lifts the vf pole but leaves the
   crossing where it was. It was dropped, because it also needs a deep n-well
   whose junction capacitance a C-only extraction does not see.
2. Half the load resistor (one 48 um segment) with half the stage-1 tail
   (0.25 uA), so Af and gm1 fall together and GBW holds: 38.4 deg and 12.6 dB,
   main-loop phase margin 69.1 deg at 120 pF. This doubles the vf pole and
   halves the local crossing while the outer path's zero stays put.
3. Attempt 2 with the stage-2 sink cut from six to four units: 44.8 deg and
   15.2 dB. A 1:8 mirror into a quarter of the resistor in place of this gave
   45.2 deg but 11.8 dB, because eight gates on nr pull its pole down, and it
   costs 4 uA, so it was dropped.
4. Attempt 2 with the stage-2 sink at three units (1.5 uA) and the clamp's sink
   at one unit, which keeps the clamp's threshold at 5.3 times the quiescent
   current: 48.0 deg and 17.1 dB when it was tried, crossing at 7.6 MHz,
   main-loop phase margin 69.2 deg at 120 pF and 74.3 deg at 80 pF. With 15 fF
   more on nr it reads 45.8 deg and 15.4 dB. This was the landed circuit until
   the low-input repair below, and its landed schematic read 48.7 deg and
   17.4 dB (bench local at ff_hot, 80 pF, commit 0daadaa).

The same cut still has a conditionally stable dip near 400 to 600 kHz, where
the phase passes -180 deg with 29 to 35 dB of loop gain (26 to 30 dB between
360 and 720 kHz on the extracted core). Its gain-reduction margin is printed by
bench local and gates nothing. The least vf on a rising
edge was then 30 mV at ss_cold into 120 pF (25 mV on the extracted core),
because vf sits at half its former level. vf follows the diode's current
through the mirror, so the least vf over the vf at rest (81 mV, op bench) says
that the diode still kept about 37% of its quiescent current there (31% on the
extracted core, 42% in the first cut). The plan's 50 mV floor on vf is not
kept, while the current that it protects is kept.

Core wiring open at every metal4 riser
--------------------------------------

The first drawing of the core drew its via3 contacts at the 0.2 um size of the
cut. Magic's via3 contact must be at least 0.32 um, so no cut was written, and
LVS of the core found 30 nets against 15, with every block's supply, bias and
signal pads left apart from the tracks. The via3 contacts are now 0.32 um.

Substrate shorted to the input
------------------------------

The riser that joins the two vss tracks ran 0.2 um from the riser of inp and
overlapped its metal4 landing, so LVS reported vss and inp shorted (that net
being the substrate's). The vss riser was moved 1.5 um further out.

Pair dummies kept by LVS
------------------------

With their gates on vss, the end dummies of the stage-1 input pair formed an
extra device between tail and vss that netgen did not drop. Their gate, source
and drain are all on tail now, so the diffusion stays continuous to the row
ends and LVS drops them as shorted.

Stage-1 tap strip shorted to vbn
--------------------------------

The first p-tap strip across stage 1 was drawn in two pieces, one each side
of the li riser that carries vbn to the gate of XM25. Its metal1 strap still
drew contacts past the end of each piece, because ``draw::strap`` kept the
spans between openings that lay outside its own span, and the li under those
mcon joined both pieces to the riser. ``doc/layout_counts.py`` found every
p-tap of the core on one net with vbn. The strap now skips openings outside
its span, so each piece ends 0.17 um of li short of the riser.

False right-half-plane zero from a lumped stage
-----------------------------------------------

The first extraction took each stage's admittances at one frequency (1 kHz)
and carried them as G + sC. Stage 1's transadmittance from inn to v1 then came
out as gm1 - s 235 fF, which put a right-half-plane zero at 1.96 MHz in the
model's network, next to a pole at 1.89 MHz. The 235 fF was no capacitor. It
was the first-order trace of the mirror's pole near 1 MHz, which halves the
inp-side current at high frequency and forms a pole-zero doublet in the left
half plane. Each stage is now swept from 1 mHz to 1 GHz, and the network is
solved at every frequency with the measured admittances, so the doublet stays
what it is. The network then crosses unity at 307.2 kHz with 70.7 deg at tt,
against 305.5 kHz and 71.3 deg from the transistors' loop bench.

Fitted zero wandering with the fit's start
------------------------------------------

Fitting the pair and the zero together to the network's loop gain from a fifth
to three times the crossing left the zero anywhere from 6.6 to 29 MHz, with
the pair moving to match and fit errors of 0.04 and 0.18 deg in the two fits
whose error was printed, because that band does not fix three parameters. The zero is now the lowest gm over
gate-drain capacitance of stages 2 and 3 (208 MHz at tt, stage 2, extracted
coupling included), and only the pair is fitted (2.42 MHz, q 0.38, worst error
0.12 deg).

Oscillation outside the input range
-----------------------------------

With inp held at 0.6 V (ss_cold, 120 pF) or 0.5 V (ff_hot, 80 pF) the buffer
swung 1.3 to 1.7 V peak-to-peak with 560 to 950 uA supply peaks (bench hold,
reproduced on the extracted core). The op bench at ss_cold shows the order in
which the blocks gave up. The feedback block's pair needs more gate than stage
1's, because it runs seven times the current at the same size, so its tail
left saturation first (20 mV of spare at 0.7 V, triode at 0.6 V) while stage 1
kept its gain, Af collapsed and GBW rose into the local loop's dip. The same
happened above the range: the block's inp device drains into nr, which sat
only 0.58 V above ground at ss_cold, so with inp at 1.5 V it entered triode
and the block died while stage 1 ran on (315 mV of oscillation at ss_cold).
With both pairs off at inp 0 or 0.3 V, v1 floated up on the leakage of the lvt
mirror at ff_hot and the loop relaxed between 0 and 0.75 V. The attempts, on
the schematic with ``signoff sim signoff/adfbamp.toml hold`` at every corner:

1. The block's pair as nfet_01v8_lvt at its 10/2.5 size. Its tail gained
   95 mV, but still sat only 7 mV above stage 1's at 0.7 V, and the holds at
   0 and 0.3 V went on oscillating.
2. The lvt pair widened to 25/1 gave 50 mV more. It cost 16% of unity-gain
   bandwidth (213 against 254 kHz at ss_hot) and 6 deg of local phase margin,
   so it was dropped.
3. A fourth device on stage 1's tail, gate on vbn and drain on v1. Below the
   input range it takes the tail from the pair, so stage 1 gives up before
   the block, and it then sinks the tail current from v1, so stage 2 holds the
   output low and the anti-windup clamp catches v1. Every hold below the range
   went quiet.
4. The block's diode and 1:4 mirror as pfet_01v8_lvt lift nr by 0.4 V and
   cure the holds at 1.35 and 1.5 V. At 0.5 um the mirror gained 1:6.3 in
   place of 1:4 from the drain voltage (vf 158 mV against 97 mV at tt, 63%
   more Af), so the devices are now 1 um long, which gives 1:4.4.
5. An nfet from nr to v2 that limits the output device's current once the
   replica starves the diode. It conducted below threshold at ff_hot and took
   30 dB of DC gain (74.3 dB), so it was dropped.

Attempts 1 and 4 at 10/2.5 and 2/1 with attempt 3 are the circuit now. Every
hold at 0, 0.3, 0.5, 0.7, 1.2 and 1.5 V is quiet to under 0.01 mV at every
corner, and out comes back within 0.9 mV of inp in at most 6.3 us on the
extracted core (bench hold, ``signoff sim signoff/adfbamp.toml hold ramp``
at every corner). Below about vbn plus 50 mV (0.67 V at ss_cold, 0.6 V at
ff_hot) the output sits at 0 V.

Slow power-up through a weak bias
---------------------------------

A 1 ms supply ramp with inp at vdd/2 overshot out to the supply or cycled
between 0 and 1 V (total variation beyond the net change 1.0 to 2.1 V) after
attempt 3 above. The bias generator's pfet mirror needed about 1.3 V to reach
its full current at ss_cold (0.03 uA at 1.0 V, 0.15 uA at 1.1 V, op bench),
and while vbn stayed low the release device lost to the pair, stage 1 ran with
10 nA of tail against a stage 3 that could barely drive, and its catch wound
v1 to the supply. The multiplier's mirror and output devices are now
pfet_01v8_lvt, so the bias snaps to its full current at vdd 0.92 V, before
stage 3 can drive at any corner, and the buffer stays clipped until inp passes
vbn. The lvt mirror raised the branch current by 7.7%, because the K = 4
devices now see 0.4 V more drain voltage, and the four resistor segments went
from 48 to 52 um to bring it back (43.0 uA at tt).

Hand-back overshoot on a slow ramp
----------------------------------

With a single release device on v1 the hand-back from the clip to the loop
overshot by 8 to 10 mV, and with a small wake-up bump at 0.92 V the ramp's
total variation beyond its net change read 22 to 27 mV at ff_cold and ss_cold
against 20 mV. A larger release device moved the hand-back to a higher supply
and helped at the hot corners only. Splitting it helped everywhere: XM25 keeps
the pull on v1, and XM26, with four times its W/L and its drain on vdd,
starves the pair without pulling on v1, so the pair takes over with a
fraction of its gm and out rises without overshoot. The figure is now 10.2 mV
at ff_cold and under 0.1 mV at the hot corners, on the extracted core. The rest
is the wake-up bump at 0.92 to 0.95 V, where the stage-2 sink turns on before
the release device has pulled v1 down and stage 3 conducts for about 1 us.

Input noise above its stretch row
---------------------------------

The stretch row holds the input noise at 1 kHz to 150 nV/rtHz. The circuit
before the low-input repair read 313 nV/rtHz at tt and 351 at ss_hot on the
schematic, of which the stage-1 pair's flicker noise was 275 and its thermal
noise 123 at tt. Three attempts were made on copies of that schematic. Their
runs, sizes and the noise split by device are in doc/noise_attempts.rst.

1. A larger pair at the 0.25 uA tail: 50/5 reads 168.7 at tt and 200.5 at
   ss_hot. The phase margin falls to 56.2 deg and the gain margin to 12.2 dB
   (ff_cold, 120 pF), because the pair's gm/(2 pi Cgg) falls from 4.8 to
   0.55 MHz against a 0.3 MHz crossing. More area removes only flicker noise,
   and the thermal floor with the source resistor is 169 at ss_hot.
2. Twice the tail (0.5 uA) with the pair at 80/5, the MOSCAP at 12.5/10 and
   the load at 72 um: 126.0 at tt and 147.0 at ss_hot, with every row of
   80 to 120 pF held (phase margin 58.3 deg, local 35.9 deg). Af Cc rose only
   1.7 times against gm1's 2.2, because the MOSCAP cannot pass 1 pF and a
   longer load lowers the vf pole under the local crossing, so GBW rose by a
   third.
3. Attempt 2 with a degenerated mirror (15/2.5 on four 48 um res_high_po
   segments a side): 123.6 at tt and 143.6 at ss_hot, phase margin 58.9 deg
   and local 36.1 deg at 80 to 120 pF.

The light range above 120 pF decides against all three. Applied to the circuit
as it now stands, the attempts give 47.1 to 53.5 deg (attempt 1), 48.7 to
53.4 deg (attempt 2) and 49.2 to 53.9 deg (attempt 3) at 220 pF over the
corners, against 58.0 to 63.2 deg for the circuit (loop bench,
``--schematic``), so each breaks the row mid_phase_margin at 220 pF, which the
circuit meets. No attempt is adopted, and the stretch row
stays missed with the circuit's own figure.

A fourth attempt applied attempt 3 to the class-AB buffer in both load ranges,
with the tail at one whole unit in the light range (0.56 uA at tt) and 0.45 of
it in the heavy range, the release devices scaled with the pair, and a plain
40/2.5 lvt mirror in place of the degenerated one. The degenerated mirror's
extra drop left out 1.05 mV under inp at ss_hot in the light range, and still
1.5 to 1.9 mV under it at ff_hot when widened to 20 to 30 um, outside the hold
rows' 0.9 mV band. On the schematic at tt and
ss_hot the noise reads 120.1 and 143.6 nV/rtHz, but the unity-gain bandwidth
rises from 306 to 468 kHz at tt, because gm1 rises 2.47 times and Af Cc only
1.62 times. The gain margin at 80 pF falls to 9.77 dB, the phase margin to
48.3 deg at 330 pF and to 53.5 deg at 1 nF in the heavy range (all at tt), and
the 72 um load takes the local loop to 27.6 deg at ss_hot into 80 pF. The
1 ms supply ramp also fails ramp_monotonic at ss_hot (38.4 mV), because out
falls back 19 mV after the hand-back. Two variants were tried:

1. The load at 60 um: the local loop holds 32.9 deg, but the bandwidth rises
   to 557 kHz at tt and the gain margin at 80 pF falls to 8.60 dB.
2. The tail lowered to 0.49 uA at tt, the least that meets the noise row
   (149.8 at ss_hot), with the load at 66 um: the local loop holds 30.1 deg,
   but the bandwidth is still 442 kHz, the gain margin 9.86 dB, the phase
   margin 47.7 deg at 330 pF and 52.6 deg at 1 nF, and ramp_monotonic 33.2 mV.

The noise row needs about 2.2 times the committed gm1, and the MOSCAP's 1 pF
and the local loop together allow Af Cc about 1.6 times, so the bandwidth
stays about 1.4 times too high for the class-AB buffer at 80 pF, 330 pF and
1 nF. Attempt 4 is not adopted. Its sizes and runs are in
doc/noise_attempts.rst.

Layout of the bias generator and the macro
------------------------------------------

- Magic's ``getcell`` lines up a subcell's bounding-box corner, not its
  origin, so the first macro shifted the core by (4.7, 35.3) um and the bias
  generator by 0.2 um, the risers missed their pads, and the first LEF read
  126.9 by 146.7 um. The subcells are now placed by their own origins.
- A shared procedure named ``draw::instance`` hid Magic's own ``instance``
  command inside the namespace, and the core script stopped with "wrong # args".
  It is now ``draw::subcell``.
- After the drawing procedures moved into one file, a layer-by-layer XOR of
  every GDS showed that the shared via procedures left off half a pad at the
  ends of the vr metal2 link and the vn metal3 link. Both links now extend over
  their vias.
- The start-up fault first drew a narrower sense device whose strip stubs still
  started at the top of the 10 um fingers, so it would have been an open, not
  a small device. The stubs now start at the drawn finger width.
- The extracted bias nets carry far more than the old estimates (vn 37.5 fF
  and vp 34.5 fF against 5 fF). Start-up stays at 11.3 us at worst.

Layout of the release devices and the lvt feedback block
--------------------------------------------------------

- For nf = 4 the kit's generator takes the outer and middle strips as drains,
  so ``viadrn 0`` stripped the metal from XM25's tail strips and would have
  left them open. It is now ``viasrc 0``, found by dumping the shapes before
  LVS.
- The feedback block's placement looked for the channel layers nfet and pfet,
  which Magic names nfetlvt and pfetlvt for the lvt devices. The layer name now
  comes from the device name.
- The 1 um mirror would have run the n-well into the MOSCAP's p-tap with 0.3 um
  to spare, and the old v2 riser would have crossed the vf bus. The MOSCAP and
  the load resistor moved 1.5 um right and the v2 riser moved over the left
  dummy's gate.
- nr gained 1.0 fF (4.4 against 3.4 fF) from the 1 um mirror gates. Trial
  layouts gave the same 4.4 fF for regular pfets at 1 um and 3.4 fF for lvt at
  0.5 um, so the length, not the route, adds it. Raising the vf bus by 0.2 um
  to win it back gained nothing on nr and added 0.5 fF to vf.

Cuts, tap straps and the bias mirror
------------------------------------

- Replacing the single mcon and via1 on stage 1's ring with a 2 x 2 via1
  dropped the mcon, and LVS found stage 1's n-well cut off from vdd. The strap's
  mcon column now carries that link.
- A 2 x 2 via1 centred at (0.3, -0.2) on the feedback block's vss stack left a
  0.115 um metal1 notch to the vss column beside it (met1.2). It is centred at
  0.2 now.
- The feedback block's tap strip between its tail and pair could not be
  strapped while the ftail bar covered it on metal1, which left 14 um of strip
  without a contact. The bar moved to metal2, and the strap opens only at the
  six device columns.

Start-up kick through the bias generator
----------------------------------------

Every power-up lifts v1 above vdd (finding 27). The power-up bench reproduces
it on the extraction at the commit with the strapped rings: on a 1 us ramp v1
reaches vdd + 0.49 V at ss_cold and vdd + 0.70 V at ff_hot, and out overshoots
inp by 44.5 mV at ss_cold.

The cause is the bias generator's start-up. The start-up device xs6 (0.42/1)
has vst near 1.0 to 1.5 V on its gate while the multiplier is still off, so it
drags vp down with 20 to 35 uA until vn has charged its 240 um2 of gate and
the sense device xs5 pulls vst low. By then every pfet of the mirror is far on,
and the bias generator alone, into the core's bias diode, delivers a peak of
15 to 36 uA against its 0.75 to 1.38 uA (schematic, 1 us ramp, every corner),
with vbn up to 0.94 V against 0.57 to 0.63 V. In the core the feedback block's
tail carries tens of times its current for about 100 ns while out is still at
0 V and v2 at vdd, so its pair sends the whole tail into nr, the 1:4 mirror
drives vf to 1.4 to 1.6 V, and the MOSCAP lifts v1 until the pfet drain
junctions on v1 clamp it. The supply current peaks at 1.26 to 2.57 mA.

A longer start-up device was tried on copies of the schematic. At 0.42/8 the
peak fell to 3.6 to 9.5 uA on a 1 us ramp, start-up took 10.0 to 11.4 us from
a 10 us ramp, and v1 rose to vdd + 0.34 to 0.40 V (tt, ss_cold, ff_hot). At
0.42/20 the peak was 3.3 to 5.0 uA and v1 vdd + 0.30 V at tt and ff_hot, while
the ss corners stopped at the operating point at t = 0 and gave no figure. But
the slower bias start left the class-A output overshooting inp on the same
ramps by up to 0.71 V (ss_cold, 0.42/8) and 0.89 V (tt, 0.42/20), because M8 then drives out with v2 low for
microseconds before the sink and the outer loop take over.
The start-up stays as it is until the class-AB output, whose sink follows M8,
is in; the repair is then made on both together.

Class-AB output stage
---------------------

- A fast sink mirror at r = 1 (a 1:5 pfet and 1:10 nfet mirror, L = 2 and then
  L = 1) put the sink path's pole at 3 to 10 MHz. The loop gained a 15 dB peak
  near 3 MHz, and the local loop at 80 pF (tt) fell to 12.4 deg with the 2/1
  replica and 30.9 deg with two 1/1 fingers, because the doubled output gm
  raises the outer path's zero toward the vf pole. The remainder now reaches
  the sink through a two-unit nfet diode, with its pole near 2 to 6 MHz.
- A regular-Vt remainder diode could not carry the reference while the bias
  started (0.92 V of supply, ss_cold), so the control added nothing, out rose
  28.6 mV and the 1 ms ramp read 110 mV (ss_cold) and 105 mV (ff_cold). The
  diode and its mirror are lvt.
- At r = 1 with a 1.02 uA reference the replica took the whole reference once
  M8 passed 1.7 times its quiescent current, and out overshot and rang by
  17 mV at the hand-over of the 1 ms ramp (50 and 53 mV of variation). A
  larger floor (24 units, r = 0.72) made it worse. The stage runs at r = 0.6
  with a 1.34 uA reference. r = 0.4 also passed the ramp but left 56.1 deg at
  330 pF (ff_cold).
- Once M8 was drawn as 1/1 fingers, the feedback block's 2/1 replica carried
  1.1 times one finger instead of two, x fell from 0.38 to 0.20, and the local
  loop read 19.7 to 30.6 deg at 80 and 100 pF. The replica is two 1/1 fingers.

Heavy input and range change
----------------------------

- A mid level of regular pfet drops sat 18 mV (tt) to 90 mV (ss_cold) from
  where it should, because a regular pfet needs 0.8 to 1.0 V at 0.1 uA, and
  the off steering device on nr conducted backwards. The steering devices and
  the mid-level ladder are lvt.
- Steering the tail segment with lvt nfets against the ramp fed about 120 nA
  back into the tail in heavy, because the segment's drain rose above it. The
  segment has a series switch on hb.
- 0.5 um steering devices let the sum into nr dip by half at the crossing (305
  to 160 nA), because drain-induced barrier lowering favours the devices that
  drain to vss. At 1 um the dip is 60 nA.
- A pfet gate capacitor on the ramp sat near its threshold at the crossing, so
  the steered current moved in 1.9 us instead of 5 us. The ramp capacitor is an
  lvt nfet.
- The closed-loop -3 dB bandwidth does not show the range change: at 1 nF the
  feedforward from inp and the light range's peaking put it at 595 kHz with
  heavy high against 456 kHz with heavy low. The heavy benches' proof sweeps
  the loop gain through a 0 V source at inn at both levels.

Power-up, brown-out and the start-up kick
-----------------------------------------

The start-up kick recorded above is repaired in the bias generator and in
stage 2.

- A 1:1 mirror of the start-up current with regular-Vt pull-ups removed the
  kick, but the bias then started at 1.0 to 1.07 V of supply and rose slowly,
  crossed stage 1's hand-over while out could follow inp, and the 1 ms ramp
  pulsed out by about 0.55 V. A 1:8 ratio still gave 83 to 815 mV. The
  pull-ups are lvt and the ratio is 1:4.
- Feeding the pull-up current into vn through a diode needed vst near 1 V and
  started the bias at about 1.05 V of supply.
- A 0.42/8 start-up device with the stage-2 hold removed the overshoots, but a
  kick of two to three times the bias remained and v1 rose 317 to 540 mV
  above vdd.
- A rising clamp at seven times the quiescent current left vf at 0 and
  overshoots up to 210 mV, and at 3.3 times (100 uA) the 1 ms ramp into 1 nF
  drew 102 to 142 uA. It acts past 50 uA in M8.
- A hold detector of a third of a unit never released at ff_cold, because the
  pull-up chain's current depends strongly on vdd.
- A rising clamp mirrored at four times its excess limit-cycled by 33 to 70 mV
  with inp held at 1.7 V (ss_cold). It mirrors 1:1.
- A drop-out threshold at 12.5 uA in M8 released the hold at 0.92 V at ss_hot,
  and out overshot 115 mV. The threshold is 100 uA.

Drawing the class-AB stage and the heavy devices
------------------------------------------------

- ``expr {min({*}$xs)}`` stopped the range block's script, because ``{*}`` is
  not accepted inside ``expr``. It is ``tcl::mathfunc::min {*}$xs``.
- XM40, 3.25 um wide and centred on the steering row, touched the n-tap ring
  (diff/tap.3), and its vdd strap first landed on the drain strip, which shorted
  rs to vdd. It moved up 0.4 um with its gate contact on top, and the strap is
  on the source strip.
- A metal3 wire that ended at the centre of a single via2 failed met3.4,
  because ``draw::via2`` with one cut paints no metal3. The wire extends over
  the via.
- The control row's n-well in stage 3 sat 0.63 um from M8's (nwell.2a). The
  two wells are merged.
- The v1 track ended at 59.2 um while the feedback block's v1 pad moved to
  61.9 um, which left the MOSCAP's gate open. The track is longer.
- Magic's LEF writer carried the heavy pin 107 um along its metal3 run to the
  first via. heavy leaves the edge on metal2.
- The default pivot threshold of ngspice's sparse solver gave numerical noise in
  place of the loop gain above 2 kHz on the extracted core at ss_cold in the
  heavy range (11 unity crossings, -156 deg). KLU and a pivot threshold of 1e-2
  agree with each other and with the schematic (124.2 kHz, 62.5 deg), so every
  simulation runs with pivrel=1e-2.

Slew into 1 nF after a hold
---------------------------

With inp held outside its range in the heavy range at 1 nF, out's swing back to
0.9 V is slew-limited, and the row hold_recovery_heavy (20 us) is missed there.
330 pF is met except at ff_hot (attempt 3). The first two attempts ran on the
schematic, the third on the extraction:

1. The hold first lasted 30 us. Into 1 nF out was still slewing to its held
   level through the last 20 us (327 to 441 mV peak-to-peak at 0 and 0.5 V),
   so the hold was lengthened to 50 us. Every hold is then quiet (at most
   0.61 mV), but the recovery is unchanged: 20.2 to 25.5 us.
2. The stage-2 rising clamp, which holds M8 near 50 uA above the sink, was set
   three times higher. The rising recovery from a hold at 0 V fell to 8.6 us
   (tt) and 10.4 us (ss_cold), but the falling one from a hold at vdd stayed
   at 21.5 and 22.5 us, and at 3.3 times the 1 ms supply ramp into 1 nF drew
   102 to 142 uA against its 100 uA row. The clamp stays at 50 uA.

3. On the extraction the row also misses at ff_hot at every level and load,
   because the heavy range's systematic offset there is +1.13 mV against the
   0.9 mV band about inp (-0.38 mV in the light range). The stage-1 mirror was
   narrowed further, from 20 to 16 um, to centre the two ranges: the extracted
   offsets at ff_hot moved only to +0.93 mV (heavy) and -0.64 mV (light),
   because the difference between the ranges stays near 1.57 mV, and the band
   leaves no room for it. The mirror stays at 20 um.

The falling side into 1 nF is set by the class-AB sink, which reaches 1.6 times
its quiescent current (r = 0.6), 38 to 52 uA over corners, against 0.72 to
1.08 V into 1 nF. A larger r raises the quiescent current with it, which the heavy
supply row (50 uA at tt, 47.9 uA now) does not allow. A sink gain raised in
the heavy range alone, with the control's reference lowered to keep the
quiescent current, a rising clamp set higher in the heavy range alone, and a
stage-2 current that follows the stage-1 tail in the heavy range, so that the
mirror's drain voltages match in both ranges, are the way on. None is built.

Drawing the stage-2 clamp and hold, and the start-up margin
-----------------------------------------------------------

- The first small n-tap ring of stage 2 shared the lvt ring's top side, and
  the two overlapping kit tap rings broke the contact spacing rule (licon.2).
  The small ring has its own bottom side 0.75 um higher, with the wells joined,
  and two metal1 ties and a strap join the separated n-wells to vdd, which LVS
  had found reaching vdd only through the well.
- The turned XM48's strips end 5 nm short of where they were computed, so ties
  that started at the strip end left a metal1 notch (met1.2). The ties start
  at the middle of the strip.
- The top contact of stage 2's vss column was not enclosed by metal1
  (m1.4/m1.5), and two stepped li shapes left a narrow notch (li.1). The column
  is longer and the li is one clean step.
- With the sense device xs5 a plain copy of xn1 (about 0.5 uA), the lvt
  pull-ups' 500 nA at ff_cold came within about 10% of it, and mismatch held
  vst at 323 mV in one of the 150 extracted start-up runs (ff_cold, sample 16),
  above the 0.25 V off threshold. xs5 is twice xn1's width, four 10/2 fingers,
  and vst settles at 17.8 mV or less in all 150 runs.
- The heavy range's systematic offset at ff_hot was +1.32 mV on the schematic
  with the stage-1 mirror at 30 um, against -0.07 mV in the light range,
  because the halved tail lowers the mirror diode's drop by 41 mV while v1 is
  held by stage 2. At 20 um both ranges read -0.64 to +0.50 mV on the
  schematic, but the extraction moves the heavy range at ff_hot to +1.13 mV,
  outside the 0.9 mV band of the held-input recovery.

The model in both load ranges
-----------------------------

- Read at 1 kHz, stage 1's transadmittance as gm1 (1 - s tau) put the named
  network's crossing 2.5% above the measured network's at every load (tt,
  light). Half of the pair's current passes the mirror's pole, so its magnitude
  falls with frequency where gm1 (1 - s tau) rises. With half the current
  through a pole at 1/(2 tau), the two networks agree within 0.1% and 0.1 deg
  from 80 pF to 1 nF.
- The block pair's current on out was first taken from the step before. It
  lagged the outer loop by 1 ns, 0.54 deg at 1 MHz against the nodal equations.
  The pair is linear in the network now, and only the share beyond its limit
  comes from the step before.
- With stage 3's rising limit taken from M8 at full drive (2.2 mA at tt), the
  model's rising step into 1 nF in the heavy range overshot to 1.04 V, where
  the transistors settle without overshoot. Stage 2's rising clamp holds M8
  near 50 uA above the sink, so the limits are now the output currents of
  stages 2 and 3 driven together by stage 1's whole tail current (43.7 uA
  rising, 50.1 uA falling at tt, heavy).
- The class-AB control's lag, a 9.1 pF transcapacitance at tt, was first a
  linear term beside the limited current. During a slew v2 kept moving and
  the term kept driving out, so the rising slew read 31 against 44 mV/us. The
  lag is inside the limited current now.
- The falling step into 1 nF undershot to 0.64 V in the model against 0.75 V
  in the transistors. M8's replica followed v2 linearly far past the point
  where it is off (4.5 uA against its 0.31 uA), and v1 wound down to the
  anti-windup clamp's level, 92 mV under its operating point, from which the
  network's linear stage 2 recovers more slowly than the circuit. The replica
  is held within the range that the driven stages give it, and v1 within 1.5
  times the swing that takes stage 3 to its slew current through the network's
  own gain. The model's slower edge of the 200 mV step now settles in 7.9 us
  against the transistors' 10.6 us (tt, heavy, 1 nF), and within 0.1 to 0.5 us
  of the transistors at 100 pF in the light range and 0.7 to 3.8 us at 1 nF in
  the heavy range over the corners (run C). The model recovers faster than the
  circuit after a slew into 1 nF.

Hold and start-up sense with fast FETs and high poly
----------------------------------------------------

With ff_cold on the high poly sheet, the function bench read an error of
1000 mV and 26.0 uA of supply there, because the stage-2 hold never let go
and out sat at 0 V. The hold's four 0.42/20 pull-ups carry 0.224 uA at ff,
0 C and 1.98 V, in strong inversion with their gates on vss, while XM41, half
a bias unit, sank about 0.21 uA with nh at 0.3 V, because the bias current
falls with the poly sheet. The pull-ups must conduct without the bias, so no
ratio of vbn units can stand in for them. XM41 is now two whole units (4/2 in
two fingers) and sinks 3.6 times the pull-ups' current at ff_cold (3.3 in the
worst of 30 seeds) and at least 5.7 times at every other corner and seed.
XM62 is 1 um wide instead of 0.42 um, so that the drop-out detector still
holds nh against the stronger XM41 at 0.9 V of supply (4.1 times in the worst
seed, ss_cold). The function bench now reads 0.53 mV at ff_cold and 0.49 to
0.85 mV at the other corners.

The bias generator's own start-up sense had the same weakness. xs5 at twice
xn1's width sank only 1.6 times the current of its four lvt pull-ups with vst
at 0.25 V (ff_cold). The chain now has six pull-ups (0.33 uA at ff_cold, and
0.19 uA at tt against 0.29 uA), and xs5 is three times xn1's width, which
gives 3.6 times at ff_cold (3.4 in the worst of 30 seeds). Start-up from a
10 us ramp takes up to 13.4 us (ss_hot, 30 seeds, schematic) against 11.4 us
before. xs5 at four times xn1's width with the four pull-ups gave 3.1 times
and 12.4 us, but kept the chain's 0.29 uA of static current.

Supply current under mismatch
-----------------------------

At tt the schematic drew 48.3 uA, and 30 seeds of bench supply_mc read
47.87 uA mean and 1.83 uA sigma in the light range, 53.4 uA at three sigma
against the 50 uA row (heavy range 47.67 uA and 1.89 uA). Each device's
threshold was moved by 1 mV in turn at the operating point and the supply's
change scaled by that device's mismatch. The bias diode XM0 (8 um2) set 1.1 uA
of sigma, the bias generator's 8/8 lvt mirror 1.1 uA, the class-AB reference
XM32 and its lvt remainder mirror XM33/XM34 0.9 uA, and the two 1/1 replica
fingers of M8 0.7 uA. The replicas are whole fingers of M8 and cannot grow.

- XM0 drawn at 4/4 with four times the area fed 0.71 times the current into
  every 2/2 mirror at tt (0.67 at ss_cold, 0.78 at ff_hot), because the
  threshold depends on length. XM0 and XM32 are stacks of two halves of
  2 um long fingers instead. With 2 um wide fingers the stack's lower half, at
  a small drain voltage, left every mirror 2.5% high at tt and 4.2% at ff_hot.
  At 2.05 um the sink floor is back to 8.31 uA at tt, and within 2% of the
  single diode's current at the other corners.
- With every pair grown (the bias mirror at 16/16) and the 1.34 uA reference,
  30 seeds still read 47.7 uA mean and 1.30 uA sigma, 51.6 uA at three sigma.
  The reference is now 1.17 uA, which lowers M8's quiescent current from 31.3
  to 27.8 uA and the supply to 44.7 uA at tt. 30 seeds read 44.57 uA mean and
  1.28 uA sigma, 48.40 uA at three sigma (heavy range 44.44 uA, 1.32 uA,
  48.40 uA), and 90 other seeds of the light range 48.47 uA.
- At 16/16 the mirror's gate area on vp slowed the bias start-up at ss_hot from
  11.4 to 16.0 us (30 seeds). It is 12/12, which reads 13.3 us.
- The lower quiescent current costs the step and the ramp some of their margin.
  The 200 mV step into 120 pF at ss_cold overshoots by 18.2 mV rising and
  22.8 mV falling, against 12.1 and 20.4 mV, and the 1 ms supply ramp at
  ss_cold into 80 pF dips by 2.5 mV at the hand-over (5.0 mV of excess
  variation against 0.02 mV). The local loop at ff_hot into 80 pF gains
  6.9 deg (42.8 deg), and the phase margin at 330 pF (ss_cold) loses 0.9 deg
  (61.5 deg).

The sigma left is set by the bias mirror (0.71 uA), the replica fingers
(0.64 uA), XM0 (0.48 uA), the multiplier's nfets (0.42 uA), the feedback
block's reference diode XM15 (0.34 uA) and the remainder mirror (0.33 uA).

Drawing the grown matching devices
----------------------------------

- The taller control row of stage 3 first moved the stage's out pad by
  0.7725 um, which put its centre 5 nm off the 10 nm grid. Magic then cut a
  single row of via3 under the upper end of the out riser (2 x 1 where 2 x 2
  was drawn, 140 cuts in all), and DRC and LVS still passed. The row's height
  is now 5.235 um, which moves every pad by a multiple of 10 nm, and the riser
  has its 2 x 2 again.
- The first n-tap strip among the bias generator's six pull-ups ran between
  xs4 and xs3, where the chain's join and the gate column cross it 0.84 um
  apart, too close for a strap piece between them. The n-tap ring then had
  1.90 um between contacts. The strip runs between xs8 and xs4, where the join
  is at the other end, and the ring's largest gap is 1.51 um again (the xs6
  and xs7 stubs).

The model outside the heavy range's span
----------------------------------------

After the parameter files were regenerated for the circuit with M8 at
27.8 uA, `make records` wrote 20 failed records where it wrote none before.
Each is the heavy range at 80 pF, outside that range's own span (330 pF to
1 nF), at every corner and step size, and each reads that the model's step
never settles inside its band. On the extraction the transistors in the same
wrong range settle in 5.4 us (tt) and 6.9 us (ss_cold) after ringing (bench
step_heavy at 80 pF), with a local loop of 7.7 deg at tt, 7.6 deg at ss_cold
and 21.3 deg at ff_hot (bench local_heavy at 80 pF). The model's own
local loop in that case was not measured, so its cause is not shown. The
changes for the supply spread moved the transistors' margin there from 8.4 to
7.7 deg at tt. No fix was made, because the case lies outside the range that the chip
selects for 80 pF and the model matches the transistors within 4.0% at every
load of both ranges' own spans (doc/model_agreement.rst). The records stayed in
doc/model_records.txt as failed. With the class-AB stage of attempt 6 (make
records at commit e33ada1) no record fails: the model settles the heavy
range's 80 pF steps in 2.5 to 4.3 us at tt; why the earlier model did not was
not found.

A class-AB sink of five times its quiescent current
---------------------------------------------------

The linear subtraction of the first class-AB stage peaked at 1.56 to 1.71
times the quiescent output current (bench classab on the extraction), so the
project rows classab_sink, overshoot_fall, overshoot_fall_heavy and
hold_recovery_heavy were missed. Attempts 1 to 4 ran on the schematic, attempt
5 was drawn and run on the extraction as well, and attempt 6, the stage now in
cells/adfbamp_stage3.spice, is attempt 5 with its dead zones and catcher
resized. The ratio of attempts 1 to 3 comes from stage 3 alone with v2 swept
and out held at 0.9 V, later ones from bench classab, the overshoots from bench
step (1 us edges), the local loop from bench local at 80 pF. On the same
schematic the linear stage read 42.8 deg at ff_hot and 42.95 deg at ss_cold,
and 64 to 77 mV of falling overshoot at 330 pF.

1. A translinear law, the controlled sink K Ib^2 / (I_M8/50 + Imin), built as
   a source-coupled loop of four weakly inverted nfets with Imin near 35 nA.
   The ratio was 5.7 (ff_hot) to 7.3 (ss_hot). Without a capacitor the loop
   inside the control oscillated at about 25 MHz (ss_cold, 120 pF). With
   0.3 pF on its input node it was stable and the 80 to 120 pF edges
   overshot 9.9 to 16.3 mV, but the 330 pF falling edge overshot 57.9 mV at
   ss_cold and 28.4 mV at ff_cold, and the local loop fell to 29.8 deg at
   ff_hot (row local_phase_margin, 30 deg). The capacitor was not the cause:
   with 0.08 to 0.3 pF, or with a 30 kOhm lead resistor, the local loop read
   28.4 to 31.6 deg. Stage 3 alone at ff_hot shows why. Today's output stage
   falls from 1.60 gm8 at 10 kHz to 0.97 gm8 at 6.5 MHz, because the remainder
   mirror's pole sits near 3 MHz, while the translinear stage still gives
   1.52 gm8 there, where the local loop crosses. The earlier note "Class-AB
   output stage" met the same limit with a fast mirror. A sink degenerated by
   1 or 2 kOhm fell to a ratio of 2.0 to 3.2, and a larger Imin to 4.1 to 5.1.
2. The same law as two stacked diodes against a source follower and the sink,
   with no loop inside. The ratio was 6.1 (ff_cold) to 7.6 (ss_hot) at 27.5 uA
   of quiescent current (tt) and the local loop 32.3 deg (ff_hot). At its peak
   the sensing node runs at Imin (about 20 nA at ss_cold), so the sink took
   about 1 us to reach 93 uA while v2 sat at vdd, and the 330 pF falling edge
   overshot 111 mV (ss_cold) and 45 mV (ff_cold). A 139 kOhm res_high_po in the
   sink's gate left 1.43 gm8 at 6.5 MHz (33.2 deg), because the weakly
   inverted gate adds little capacitance. A falling clamp in stage 2 (one M8
   finger against 26 nA, the deficit mirrored twice into v1) brought ff_cold
   to 19 mV but left ss_cold at 100 mV, where 40 to 50 nA cannot hold v1
   against stage 2's gain, and an unmirrored feed latched out at vdd. An nfet
   copy of the sink on nr, so that the feedback block senses the whole output
   stage, gave 59 mV at ss_cold, 36 mV at tt and 26.5 deg.
3. A knee boost: two M8 fingers against half a unit, a catcher stack that
   keeps the knee node a few nA from conduction, the deficit mirrored into
   the remainder diode so that the existing 1:30 mirror carries it, and a v2
   clamp with its own dead zone that keeps M8 from turning off. The ratio was
   7.4 to 9.1 (8.1 to 10.5 in bench classab), the local loop 40.5 deg (ff_hot)
   and 38.0 deg (ss_cold), the supply 44.14 uA at tt, and every loop row held.
   Light edges stayed within 20 mV except ff_cold at 120 pF (22.9 mV) and
   330 pF (20.4 mV). The heavy range's 1 nF falling edge still overshot 26.1
   to 33.3 mV, because the clamp holds M8 at 6 to 12 uA while the boost gives
   only 35 to 40 of the 200 uA that the edge needs. Through the 1 ms supply
   ramp the v2 clamp overrode the stage-2 hold as the bias started (ss_cold,
   80 pF: v2 at 70 mV with the hold asserted, 110 uA through M8 and the
   boosted sink at once, then ringing for 110 us), so ramp_monotonic read
   1315 mV and ramp_current 138 uA (ff_hot). Variants without the clamp, with
   the clamp on the knee node, or with a squarer of the remainder in place of
   the knee missed more: a ratio under 5, 330 pF overshoots up to 136 mV, a DC
   gain of 82.6 dB from the clamp's standing current on v2, or a local loop
   of -59.9 deg with steps that never settled.

4. The knee boost of attempt 3 made a part of the power-up state, with a port
   gh from stage 2 to stage 3. The knee's half unit and the catcher return
   through a switch that the hold opens, so no deficit exists while the hold
   is asserted. A "catcher ready" comparison (a copy of the catcher stack's
   vbn-derived current against two of its reference lengths in series, 1.96 to
   2.11 times clear over the corners and 5 seeds) keeps the v2 clamp open until
   the stack fits the supply, because between the hold's release (1.09 V at
   ss_cold) and that point stage 1 sits below its input range and the clamp
   alone limit-cycled at about 2.5 MHz. The drop-out detector got hysteresis
   (a tenth of XM60 added while the hold is released), because the clamp's
   first pull at release kicked vbn by 2 mV at ff_hot and the hold chattered
   for about 1 us. On the schematic every ramp, power-up and brown-out row
   holds at ss_cold and ff_hot (ramp_monotonic 6.05 mV, ramp_current 77.4 uA,
   ramp_current_heavy 89.2 uA), the sink ratio is 8.1 to 10.3, the local loop
   40.5 deg (ff_hot) and 38.0 deg (ss_cold), the supply 44.12 uA at tt and
   49.29 uA at mean plus 3 sigma of 30 seeds, and the knee's standing current
   at rest is 1.4 to 6.0 nA against a full deficit of 170 to 390 nA. Every
   light-range edge is within 20 mV but ff_cold's 120 pF fall (22.2 mV), the
   heavy 330 pF fall reaches 21.7 mV at ss_hot, and the heavy 1 nF fall still
   overshoots 26.1 to 33.3 mV. A larger boost with a weaker clamp brought
   1 nF to 7.8 to 15.4 mV but the 330 pF falls of both ranges to 45 to 97 mV,
   which points at the boost's turn-off lag through na, ng and XM36. The
   return from a hold into 1 nF read 17.0 to 24.0 us (six of eight cases at
   tt and ss_cold over 20 us). It was not drawn, and the offset, range, noise,
   op and model benches were not run on it, so it stays out of the cells.
   Its added devices, as simulated:

   .. code-block:: text

      * stage 3, knee boost into the remainder diode
      XM60 nk v2 vdd vdd pfet_01v8 w=1 l=1 m=2
      XM61 nk vbn ns vss nfet_01v8 w=1 l=2
      XM62 nk nk vdd vdd pfet_01v8 w=1 l=0.5
      XM65 nq nk vdd vdd pfet_01v8 w=4 l=0.5
      XM66 nq nq vss vss nfet_01v8 w=1 l=0.5
      XM67 v2 nq vss vss nfet_01v8 w=0.42 l=0.5
      XM68 na nq vss vss nfet_01v8 w=10 l=0.5
      XM63 ns gh vss vss nfet_01v8 w=1 l=0.5
      * catcher
      XMB1 p1 p1 vdd vdd pfet_01v8 w=1 l=0.5
      XMB2 p2 p2 p1 vdd pfet_01v8_lvt w=1 l=0.5
      XMB3 p2 vbn vss vss nfet_01v8 w=0.42 l=16
      XMC ns p2 nk vdd pfet_01v8_lvt w=1 l=0.5
      * catcher ready
      XMS1 ne p1 vdd vdd pfet_01v8 w=1 l=0.5
      XMS2 ne vbn nf vss nfet_01v8 w=0.42 l=16
      XMS3 nf vbn vss vss nfet_01v8 w=0.42 l=16
      XM73 nr ne nj vss nfet_01v8 w=1 l=0.5
      * v2 clamp with a dead zone
      XM69 nj nk vdd vdd pfet_01v8 w=8 l=0.5
      XM70 nr vbn vss vss nfet_01v8 w=0.42 l=8
      XM71 nr nr vss vss nfet_01v8 w=1 l=0.5
      XM72 v2 nr vss vss nfet_01v8 w=160 l=0.5
      * resized: XM32 and XM32B w=8.6, XM34 w=4 l=4, XM35 w=2 l=1, XM36 w=60 l=1 nf=30
      * stage 2, drop-out hysteresis while the hold is released
      XM63 nx vss vdd vdd pfet_01v8 w=0.42 l=8
      XM64 nd nh nx vdd pfet_01v8 w=0.42 l=1

A higher source ceiling in the heavy range was tried on today's stage 3 for
the return from a hold at 0 V into 1 nF. With the rising clamp's reference at
1.75 units (about 87 uA at tt) the return takes 12.1 us at tt, 14.8 us at
ss_cold and 9.5 us at ff_hot, against 19.9 us at tt with 50 uA, but the heavy
range's 330 pF rising edge then overshoots 23.5 mV at tt against under
0.01 mV today.

These runs set the way on. The sink's small-signal path must roll off near
3 MHz as the remainder mirror does, because the local loop sees the whole
output stage's transconductance at its crossing. The large-signal peak must be
reached through nodes that keep their current, M8 must not be driven off, and
every new control must be held off in the power-up state.

5. The knee boost of attempt 4 with the v2 clamp replaced by a falling clamp
   into v1, drawn. Its sources are on branch classab (the circuit at commit
   b070296, the drawing at commit 1a73575). Run S is
   every bench but the model's on the schematic at the five corners at commit
   b070296; run X is ``signoff run signoff/adfbamp.toml`` on the extraction of
   commit 1a73575 (with the drop-out fault carried onto it), 37.7 min wall and
   178 CPU-min with two other jobs on the machine.

   - The v2 clamp held M8 at 6 to 12 uA while the loop wound v1 down onto the
     anti-windup clamp, 100 mV below its level, so each fall ended with v1
     still there and the heavy 1 nF fall overshot 26 to 33 mV. Four times the
     knee's deficit fed into v1 instead holds M8 near the knee while out slews
     down. Without the feed and without the v2 clamp the 1 nF fall overshot
     70.9 mV.
   - Fed without a dead zone, the knee's standing current (1.4 to 5.7 nA) made
     a local loop round stage 2 and took dc_gain to 71.6 dB (ff_hot). A 13 nA
     dead zone on vbn restored 105.8 dB.
   - Below the input range the feed overrode stage 1's release. In a 1 ms
     supply ramp out rose 23 mV and fell back as the catcher became ready
     (ramp_monotonic 46.9 mV, ff_cold), and a hold at 0 V moved 15 mV
     peak-to-peak (ss_cold, 330 pF). XM26 then drained into a diode, and six
     times its current cancelled the deficit.
   - After the hold let go at 0.98 V (ss_hot, 1 ms ramp) M8 could not reach the
     knee, the boost fought it and out gave back 11 mV. The power-up state
     then lasted until a supply detector in stage 2 (a 0.42/20 pfet at full
     gate drive against 0.4 of a unit) read about 1.38 to 1.49 V.
   - The heavy range's source ceiling was raised with the same power-up state.
     1.75 units at once (about 87 uA) gave 15.6 us of return from a hold into
     1 nF but 23.0 mV on the heavy 330 pF rising edge (tt); 1.25 units gave
     19.2 mV and 20.3 us, 1.5 units 20.1 mV and 17.9 us. A timer that the
     clamp's excess charges against a leak let a 200 mV edge end at 50 uA.
     With a 13 nA leak the timer took 37 us to let go and a hold of inp at vdd
     drifted 6.7 mV (ff_cold), and latched, the 1 nF step took 21.4 us to
     settle; a 52 nA leak met every row.

   Run S met every row but the noise stretch row, with a sink ratio of 7.97 to
   9.69, falls of at most 17.6 mV (light) and 0.88 mV (heavy), the return
   into 1 nF in 16.1 us and supply_spread at 48.80 uA. Run X met the class-AB
   rows on the extraction: classab_sink 9.29 to 12.74, overshoot_fall at most
   16.5 mV, overshoot_fall_heavy 0.66 mV, hold_recovery_heavy 18.6 us. It
   missed three rows that the cells meet:

   - supply_spread and supply_spread_heavy, 53.28 and 53.27 uA at mean plus
     3 sigma (supply_current 46.38 uA). M8's quiescent current is (floor +
     30 Iref + 1200 I_knee) / 1.6, and the knee's standing current I_knee, a
     few nA, is exponential in the threshold difference between XM62 and the
     catcher. It carried about 1.1 uA of M8's current on the schematic and
     about 2.6 uA on the extraction (29.0 against 27.5 uA at tt), and under
     mismatch it widened the sigma from 1.43 to 2.06 uA.
   - ramp_monotonic, 22.4 mV at ff_cold into 80 pF (10.7 mV on the schematic),
     a 10 mV give-back as the loop catches the hand-back at 1.21 V. The
     reference fingers set it: at 2.3 um instead of 2.15 um it read 5.2 mV on
     the schematic, but M8's quiescent current rises with the reference by
     about 7%.
   - overshoot_rise, 21.8 mV at ss_cold into 120 pF, against 20.7 mV before.

   Trials after run X, on the schematic: a 52 nA dead zone on nq, which takes
   the knee's standing current out of the sink, brought supply_spread to
   47.46 uA but let a hold at 0.5 V ring by 40.3 mV (ff_cold, 1 nF); a 13 nA
   one gave the same 47.46 uA and met the holds, but the 100 pF fall reached
   20.2 mV (ss_cold); a catcher diode four times wider gave 48.11 uA. The
   simulations on the extraction ran about 20% longer (a heavy hold, 16.7
   against 13.9 CPU-s), which takes CI to about its 150 CPU-min budget.

   The 13 nA dead zone on nq (XMQ) and the 2.3 um reference fingers were then
   drawn (branch classab, commit ee8f261). On the schematic (run S2, commit
   72f3e42, every bench but the model's) every row but the noise stretch row
   was met: supply_spread 49.13 uA, ramp_monotonic 8.1 mV, overshoot_rise
   18.6 mV, overshoot_fall 17.9 mV, classab_sink 7.50 to 9.57. On the
   extraction (run X2, its spec check, stopped before the faults) the supply
   spread was met at 49.85 and 49.77 uA, ramp_monotonic at 18.6 mV
   (ss_cold), the sink ratio at 10.3 to 14.1, overshoot_fall at 17.5 mV and
   overshoot_fall_heavy at 0.69 mV, but dc_gain fell to 63.1 dB at ff_cold
   and 91.8 dB at ff_hot (heavy_dc_gain 56.8 and 86.0 dB), the supply
   rejection to 50.3 dB at ff_cold, hold_recovery_heavy read 22.5 us from a
   hold at vdd at ff_cold, and overshoot_rise 21.3 mV at ss_cold into 120 pF.
   The dc_gain loss matches the one that the falling clamp gave without a
   dead zone, which points to the extracted knee's standing current passing
   XMD's 13 nA at the fast corners, as it had taken M8 1.5 uA higher before.
   That attempt was therefore not adopted as it stood.

6. Attempt 5 with its cause found and its dead zones, catcher and knee
   resized, which is the circuit now (commit d3b940d).

   - The cause. An op run on the extraction of run X2 (device currents read
     by their extracted names at ff_cold) put XMF's copy of the knee's
     standing current at 22.2 nA against 22.1 nA of XMD's reach, a margin of
     1.0, where the schematic's op bench had read 3.25. The schematic gave
     XMF and XM65 as single 4/0.5 devices, the drawing as four 1/0.5 fingers,
     and a 4/0.5 pfet carries only 0.38 times the current of four 1/0.5
     fingers at the same gate (0.69 against 1.81 uA), because the kit's
     models are binned by finger width. Every multi-finger device of the
     schematics (the bias generator, stage 1, stage 2's MOSCAP, the feedback
     block, the load-range block and stage 3) now carries the drawing's
     finger count, and the schematic's op bench then reads the extracted
     margins within 3% (13.73 against 13.73 nA at tt, 1.02 against 1.0 at
     ff_cold).
   - The catcher. XMB1 drawn as four fingers and XMC as two halved XM62's
     standing current (2.40 nA at ff_cold, schematic), less than the eight
     times that a weak-inversion estimate gave, because a wider XMC lowers its
     own gate drive and so gives back part of XMB1's gain; XMC at one 1/1
     finger instead, with both dead zones at 0.42/16, took it to 0.04 nA but
     slowed the return into 1 nF from a hold at vdd to 24.0 us (on the
     extraction, with the devices edited in the extracted netlist, as in the
     trials below).
   - The dead zones. Two 0.42/4 fingers on each (96 to 192 nA) took so much
     of the working boost that the 330 pF fall overshot 76.7 mV at ss_cold
     (schematic). 0.42/8 on both gave 3.76 to 8.58 times at rest, but XMD
     larger than XMQ gives the boost more current while the clamp holds v1,
     because the boost is then stage 1's tail plus XMD's reach less XMQ's:
     with XMD at 0.42/8 the return into 1 nF from a hold at vdd read 23.3 us
     at tt on the extraction, at 0.84/8 18.3 us at ff_cold.
   - The knee. On the extraction, with the knee at half a unit (12.5 uA in
     M8), the light falls at 80 to 120 pF read 2.7 to 27.3 mV (ss_cold,
     100 pF, the worst) as the knee came into some of those edges and not
     others. At 0.65 of a unit (16 uA) the ss_cold falls at 80 and 100 pF
     dropped to 3.9 and 2.3 mV, but the return into 1 nF took 21.7 us; with
     XMD at 1.26/8 as well the return took 17.0 us, but the ff_cold falls
     rose to 24.8 to 28.0 mV. At 0.25 to 0.35 of a unit the knee stays out
     of those edges, which read 13.5 to 23.7 mV, and the lower knee leaves
     more of the sink to the load in a long fall (17.6 us at most into 1 nF).
     XM61 is now 0.7/2, 0.35 of a unit. Five or ten more XM68 fingers, for a
     larger boost (with the knee at 0.65 of a unit), left the heavy range's
     operating point 52.7 mV off inp at ff_cold.
   - The overshoot left at 80 to 120 pF is the closed loop's own. With the
     knee out of those edges the falls read 13.5 to 23.7 mV and the rises
     12.5 to 21.2 mV (ss_cold, 120 pF). An AC run of the closed buffer,
     out over inp at ss_cold into 120 pF on the schematic, peaks by 1.71 dB at
     871 kHz, with its -3 dB point at 2.77 MHz, well past the loop's 280 kHz
     crossing. With the feedback block's inp input held at 0.9 V in a copy
     of the core, the same run peaks by 0.002 dB and falls 3 dB at 363 kHz:
     the peaking, and the 10% of overshoot with it, comes from inp's path
     through the feedback block, not from the loop's phase margin (76 deg).
     A first-order low-pass in that path (an ideal 1 or 3 MOhm with 0.2 pF
     to vss, same AC run) moved the peak to 2.43 dB at 457 kHz and 1.82 dB
     at 251 kHz, because the block then compares out with a late copy of
     inp, so a cure must keep the block's two inputs alike.

   - The supply under mismatch. With the extraction simulated with its
     parallel fingers merged (below), bench supply_mc read 50.11 uA at mean
     plus 3 sigma of the row's 30 seeds (tt, light range), and 100 seeds read
     49.79 uA with a sigma of 1.46 uA, so the supply had 0.2 uA of room under
     its row and the row's result turned on which seeds fell where. The sink
     floor XM9 went from sixteen units to twelve, the four fingers left drawn
     as XM9D with their gates on vss, which takes M8's quiescent current from
     27.8 to 26.5 uA at tt. The knee went from 0.35 to 0.3 of a unit with it,
     because with the lower current at 0.35 the 100 pF falls read up to
     32.1 mV (14 units) and 36.1 mV (12 units). 100 seeds now read 48.65 uA,
     and the row's 30 seeds 49.61 uA. Halving the remainder mirror's output
     (XM34 one finger, XM35 one unit) saved 0.64 uA as well but was not drawn;
     cutting the reference fingers to 2.25 um took ramp_monotonic to 20.6 mV.
   - The netlist. Magic writes each finger of a drawn device as an instance of
     its own (392 FETs in the core), and ngspice spent most of a short run
     expanding them (1.23 of 1.94 s on an offset operating point). Run X4 of
     the same circuit took 150 CPU-min for ``signoff run
     signoff/adfbamp.toml``, past CI's budget on its own. The rows now
     simulate the extraction with each group of alike parallel fingers written
     as one instance with m and mult (layout/merge.py, make extracted; 140
     instances): a step at ss_cold into 120 pF reads the same figures to six
     digits in 5.7 instead of 19.4 CPU-s, and 16 parallel 1/1 pfets read a
     current sigma of 2.59% merged and 2.49% unmerged over 120 seeds each,
     the same within the estimate's spread. The project's netlist must match
     the schematic, so a planted fault in one view alone now stops at make
     extracted: the feedback-pair and heavy-input faults are planted in both
     views, and the schematic-only tail fault is caught there.

   Run A of the datasheet (``signoff run signoff/adfbamp.toml`` at commit
   e33ada1, 12.4 min wall, 69 CPU-min) meets every row but overshoot_rise
   (21.61 mV) and overshoot_fall (23.97 mV), which stay in signoff/pending
   with the closed loop's peaking above as their cause, and the noise stretch
   row: classab_sink 6.71 to 12.35, hold_recovery_heavy 17.29 us,
   overshoot_fall_heavy 4.18 mV, overshoot_rise_heavy 2.05 mV, dc_gain
   107.6 dB and heavy_dc_gain 107.7 dB at worst, the local loop 39.6 deg,
   ramp_monotonic 18.59 mV, supply_spread 49.61 and 49.46 uA. Its fault check
   caught all seven faults.

The heavy range part-steered at ff_hot
--------------------------------------

In the heavy range the ramp of the range block settled only 7 mV above vmid
at ff_hot (256 mV at tt and 428 mV at ss_cold, op bench on the schematic at
commit 0e392e6). Its clamp XM54, four 2.5/0.5 lvt fingers, passed the ramp's
30 nA with almost no gate drive at 85 C. The steering pair then split the
steered finger XM14B 130 nA into nr and 206 nA to vss, so the heavy range's
replica weight was 0.69 of the light range's instead of half, and bench
supply_mc refused its heavy-range seeds at ff_hot.

- XM54 is one 0.42/1 lvt finger. The heavy ramp settles 241 mV past vmid at
  ff_hot and 409 to 654 mV at the other corners (op bench, schematic), and
  the worst of 30 seeds reads 207.7 mV at ff_hot on the extraction (row
  range_side_heavy, run A). The steered finger then gives 98.7% of its
  current to its side at ff_hot, 97.7% in the worst of 30 seeds (op bench,
  schematic). Fingers of 0.42/2 and 0.42/4 put the ramp 307 and 346 mV past
  vmid at ff_hot, and 701 and 741 mV at ss_cold, where the way back to vmid
  sets the heavy-to-light crossing, so the 1 um finger was kept.
- The ramp's higher level exposed the replacement current's own steering
  pair. Its shared source sat 80 mV below vdd at ff_hot, and the device that
  drains to vss passed 3.3% of the current through its drain voltage, 5.1% in
  the worst of 30 seeds, against the 95% that each pair must give its side.
  The new replacement current of the next entry has no such pair.
- Both decks that print the ramp's side, op and supply_mc, read heavy in their
  control blocks as the pin's node voltage rather than the parameter, so the
  figure in the heavy range was scaled by 2 vdd - 1 (2.96 at ff_hot). The
  side check still held, because that factor is positive. The parameter now
  reaches the control blocks as heavy_range.

Supply current for the divided stage 1
--------------------------------------

The divided stage 1 and the power-down pull need about 1.5 uA more than the
supply rows left at 30 seeds, so at least 1.6 uA had to be freed at tt, which
takes the extraction's 43.92 uA to 42.3 uA at most. Each change was tried
alone in a copy of the extracted core (the merged netlist edited to match the
changed schematic) against the unchanged circuit, at ss_cold and ff_cold into
80 and 120 pF, where the ramp and step rows are closest to their limits.

- The remainder mirror halved (XM34 one 4/4 finger into one unit XM35, the
  gain of 30 into the sink kept): 0.66 uA. The slower ng node took the 1 ms
  ramp's excess at ss_cold into 80 pF from 11.7 to 15.8 mV (50 ns steps), the
  falling step's overshoot at ff_cold into 120 pF from 21.7 to 23.4 mV and
  the rising step's at ss_cold into 120 pF from 21.6 to 22.3 mV.
- The drop-out pair at half a unit (XM60 2 um long, XM61 a stack of two
  units): 0.25 uA. nd falls through half the supply at 1.00 to 1.09 V against
  0.97 to 1.09 V (schematic). dropout_margin rises by 4 to 16% and
  dropout_hold_margin moves by 3% at most (op bench, cells/adfbamp_stage2.spice).
- The sink floor from twelve to nine units: 0.94 uA, with M8's quiescent
  current 3.6% lower. The falling step at ss_cold into 120 pF, which meets
  the knee, overshot 28.7 mV against 20.7 mV, while ff_cold into 120 pF went
  from 21.7 to 14.4 mV. Ten units take 0.62 uA and were kept.
- The feedback block's replacement current off in the light range. It was a
  half unit mirrored up and steered to vss by a pfet pair on the ramp, 0.52 uA
  wasted in the light range. A quarter unit is now steered by an lvt nfet pair
  on the same ramp against vmid, so it goes to vdd in the light range and into
  an lvt mirror straight to nr in the heavy range, at the ramp's crossing, as
  XM14B leaves. It saves 0.40 uA at tt (schematic). With the regular-Vt mirror
  of the first cut the pair gave only 75% to its side at ff_hot, because pr
  sat below the pair's source, and an lvt mirror 1 um long gave 1.58 times
  XM14B's current at ff_hot. The 2 um mirror gives 1.00 (ss_hot) to 1.23
  (ff_hot) times, and each pair gives at least 99.3% to its side in 30 seeds.

Run A at commit 47abfe2 reads 41.98 uA at tt (1.94 uA freed) and 41.97 uA in
the heavy range. Mean plus 3 sigma reads 46.63 and 46.85 uA over the rows'
30 seeds and 46.40 and 46.57 uA over 100 seeds (make supply-seeds,
doc/supply_seeds.txt), against the design budget of 48.7 uA. range_glitch
reads 7.91 mV (ff_hot) and range_recovery 12.17 us (ff_cold). The pending
light-range overshoot rows lost some margin: overshoot_rise went from 21.61 to
22.46 mV (ss_cold, 120 pF) and overshoot_fall from 23.97 to 26.33 mV (ff_cold,
100 pF). heavy_offset reads 7.42 mV at ff_hot against 6.58 mV, with the same
systematic offset (1.09 mV, op bench) and a sigma of 1.98 against 1.88 mV:
the added devices deal the seeds anew, and the replacement's small devices add
their own mismatch to nr in the heavy range.

The supply ramp's excess at 200 ns steps
----------------------------------------

Each change of the entry above, tried alone, moved ramp_monotonic at ss_cold
into 80 pF up by 1.5 to 6.3 mV from 18.59 mV, past its 20 mV row. The excess comes from one event: the stage-2
hold lets go at about 1.27 V of supply, out slews to inp in about 4 us, and as
M8 comes back from 36 to 15 uA out dips. The deck's largest step was 200 ns,
so the hand-back was resolved by two or three time points, and the
trapezoidal steps rang through it. The same run at smaller steps (circuit of
commit 0e392e6, extracted):

=======================  ======  ======  ======  ======  ======
Largest step             200 ns  150 ns  100 ns  50 ns   25 ns
Excess, unchanged        18.59   15.13   13.94   11.66   11.31
Excess, mirror halved    24.86   --      18.05   15.84   15.60
=======================  ======  ======  ======  ======  ======

in mV. The dip itself read 8.67 mV at 200 ns and 4.92 mV at 50 ns. At 200 ns,
trtol = 1 gave 13.46 mV, reltol = 1e-4 12.42 mV and Gear integration
11.39 mV. The deck now takes at most 50 ns with trapezoidal integration,
within 0.4 mV of 25 ns, because Gear's damping could hide a real ring. Its
four ramp runs at tt take 160 CPU-s on the extraction against 59 CPU-s at
200 ns, about 8 CPU-min more over the five corners of a sign-off run. Run A
reads 17.41 mV at ss_cold into 80 pF on the freed circuit, so the changes
together cost the row 5.8 mV of its real margin.

Edges between the rows' loads and the closed loop's peaking
-----------------------------------------------------------

The overshoot rows ran the light range at 80, 100, 120 and 330 pF only. On the
extraction of commit fbf706e the 200 mV step missed between those loads and
with DC current through out (bench step, 1 us edges):

========================  =====  ========  ========  ===========
Case                      Edge   Over, mV  Back, mV  Corner
========================  =====  ========  ========  ===========
150 pF                    rise   22.15     0         tt
150 pF                    fall   28.60     0         tt
150 pF                    fall   34.64     3.40      ss_cold
220 pF                    fall   24.44     0         ss_cold
220 pF                    rise   23.42     0         ff_hot
100 pF, 20 uA pushed      rise   23.04     0         ss_cold
80 pF, 20 uA pushed       fall   100.60    85.80     ss_cold
100 pF, 20 uA pushed      fall   70.58     66.92     ss_cold
80 pF, 20 uA pushed       fall   82.11     50.54     tt
========================  =====  ========  ========  ===========

"Back" is the largest move of out against the edge's direction before out
first reaches its final level, which the step benches now print
(against_mv). An overshoot figure alone passes an edge that chatters.

The rising misses come from the closed loop's own peaking through inp's path
into the feedback block (attempt 6 of "A class-AB sink of five times its
quiescent current"), where a low-pass in the block's input alone raised the
peak. The seventh attempt puts a low-pass ahead of both pairs instead: the
cell adfbamp_lpf, 30 kOhm of res_high_po and a 13.2 pF nfet MOSCAP, feeds one
node ni that the stage-1 pair and the block pair both take, so the block's
two inputs stay alike and the loop gain is unchanged. On the schematic every
edge without DC current at 80, 150 and 220 pF at ss_cold, tt and ff_hot then
overshot less than 1 uV. Drawn and extracted, with the stage 3 of commit
fbf706e, every edge from 80 to 330 pF at the five corners overshot at most
3.20 mV rising (ss_hot, 330 pF) and 1.57 mV falling (ss_cold, 330 pF), and
moved back at most 0.52 mV (ff_cold, 330 pF), so overshoot_rise and
overshoot_fall were met at every load for the first time. With 20 uA pushed
the falls still moved back, 80.97 mV at ss_cold into 100 pF, 59.74 mV at
ff_cold and 44.76 mV at tt, and 4.69 mV at ss_cold into 330 pF (5 and 10 uA
pushed at 80 pF moved back 0 mV). That is the knee's hand-back of the next
entry, which the low-pass does not reach.

The low-pass adds its thermal noise in series with the input. The noise bench
reads the resistance back from the noise at ni as 30.7 kOhm at tt and
35.5 kOhm at ss_hot (schematic), about 26 nV/rtHz with the source's, beside
317 and 361 nV/rtHz of input noise.

The knee's hand-back with current pushed into out
-------------------------------------------------

With the input low-pass in place, the 200 mV fall with 20 uA pushed into out
still moved back inside its edge: 59.4 mV at ss_cold into 80 pF, 48.3 mV into
100 pF, 36.3 mV at ff_cold and 18.3 mV at tt (against_mv_2, bench step). M8
rests at 8.6 uA beside the knee, and in the fall out rang at about 2 MHz with
M8 bursting from 0 to 57 uA and XM36 to 100 uA. The boost copied four times
the deficit into nq behind the dead zone XMQ, and 10 fingers of XM68 took
10 times that from na. Below the dead zone's reach nq sits near vss, so each
time the deficit passed it nq charged from vss on a few tens of nA, and then
the sink's gain against M8 jumped to about 27.

Each path was cut in turn in a copy of the schematic (ss_cold, 80 pF, 20 uA
pushed). Without XM68 the edge read 0 mV of overshoot and 0 mV against it.
Without XM67 (the v2 pull-down) it overshot 101 mV, and without XMJ (the clamp
into v1) 33.3 mV. The sink path chatters, and the other two hold the fall.

Trials on that edge, with the peak sink from bench classab:

- XM68 cut to 5 fingers left 18.4 mV against, and to 3 fingers 0.53 mV, but
  that keeps only three tenths of the boost for the peak sink.
- A square-law copy built as a stack on nq (a lvt diode between XM65 and XM66,
  a follower and an output into na) moved back 63.2 mV, because nq still
  charged from vss behind XMQ. With XM67 and the sink on the follower's node
  it was 31 to 44 mV.
- A square law on its own copy of the deficit, with no dead zone, read 0 mV
  against at 80 and 100 pF with 20 uA pushed (tt, ss_cold, ff_cold). Its
  stack carries the knee's standing current, so no node starts from vss.
  Alone it gave a peak sink of only 2.57 to 2.85 times the quiescent current,
  and four times its output moved the edge back 20.8 mV.
- The falling clamp at four times the deficit held M8 at 3.9 uA in the long
  fall of bench classab (tt, 70 nA of deficit), so no boost shaped on the
  deficit's top end ever came on there. At twice the deficit M8 goes off.
- A deep boost once M8 is off, five copies of the deficit against a 2/2 unit
  and 24 fingers into na, gave a peak sink of 6.4 to 14.7 times, but the
  330 pF fall with 20 uA pushed moved back 2.07 mV at ss_cold, where the unit
  put the threshold at about 0.83 of XM61's current against 0.68 at tt. Six
  copies moved it back 6.27 mV.

With the square law at four fingers of output, the deep boost on four fingers
of XM61's own 0.6/2 and XMF halved, every step case met its limits, but the
return into 1 nF from a hold at vdd (bench hold, heavy range) took 22.7 us at
ff_cold against 18.1 us before. The clamp held the deficit of that fall near
83 nA, where the square law gave only 0.49 uA into na, and the deep boost never
came on:

- XMF at one finger took the return to 4.3 us, but the 1 nF fall with 20 uA
  pushed overshot 22.6 mV at ss_cold and the 330 pF fall moved back 25.4 mV.
- XMD at 1.68/8 took it to 10.7 us, but the 330 pF fall at ss_cold moved back
  10.7 mV, and 17.4 mV with 20 uA pushed. At 1.26/8 it read 17.8 us and
  1.7 mV.
- XM75 at 8 fingers read 17.8 us, but the 100 pF fall with 20 uA pushed moved
  back 3.5 mV at ss_cold. At 6 fingers it read 19.9 us.

The stage now has the square law (XM70 to XM75, six fingers of output) and the
deep boost (XM76 to XM79), whose dead zone is made of four fingers of XM61's
own 0.6/2, so that the threshold is 0.8 of the knee's reference at every
corner. XM68 is gone, XM67 is halved (at 1.68 the 330 pF fall at ss_cold
overshot 6.4 against 3.8 mV), XMF is halved and XMD is 1.05/8, which reads
18.3 us for that return at ff_cold.

On the schematic with the low-pass, every edge of bench step (80 to 330 pF,
5 to 20 uA pushed at 80 pF, 20 uA either way at 100 and 330 pF) and of bench
step_heavy (330 pF and 1 nF, 20 uA either way) at the five corners now
overshoots at most 6.98 mV (ss_hot, 330 pF, 20 uA drawn) and moves back at
most 0.0014 mV, and settles within 10.8 us. The peak sink is 6.0 (ss_cold) to
12.3 (ff_cold) times the quiescent current. The new devices add 0.08 uA to the
nominal supply at tt. The supply rows' mean plus 3 sigma rose from 45.54 to
46.47 uA, but the former circuit with the new devices present and cut off
reads 46.37 uA, with every seed within 0.013 uA (sigma) of the new circuit, so
the rise is the seeds dealt anew (finding 70), not the circuit. The same holds
for XMQ's worst seed at ff_cold, which fell from 2.17 to 1.76 times its copy:
the former circuit with the cut-off devices reads 1.75, and the nominal margin
is 4.35 in both.

Drawn and extracted, that stage missed where the schematic had met. At
ss_cold the falls moved back 5.81 mV into 330 pF with no DC current, and with
20 uA pushed 2.78, 9.07, 13.24, 10.03, 4.06 and 13.16 mV into 80, 100, 120,
150, 220 and 330 pF (10.35 and 13.01 mV at 330 pF with 5 and 10 uA). Every
other corner stayed under 0.3 mV. The drawing puts 15.2 fF of wiring on nk,
which has to join XM60 in the M8 row, XM61 in the first knee row and the
diode's copies in the n-tap row. Scaled in a copy of the extraction, nk's
capacitors moved the ss_cold 100 pF fall from 9.07 mV (as drawn) to 4.82,
2.18 and 0.76 mV at a half, a quarter and a tenth, so no drawing could clear
it. The ringing is in the v2 pull-down's loop: nq rises from 30 mV to 0.6 V
behind its dead zone at each cycle of about 1.5 MHz. In the extraction, with
the schematic changed alike:

- XM67 at 0.42 moved those falls back 25.8 to 35.0 mV, and with XM67 off the
  pushed 100 pF fall overshot 10.1 mV.
- XM67 at 1.26 met every case at ss_cold except 330 pF with 20 uA pushed
  (3.00 mV back).
- XM67 at 1.68, its size before the square law came in, met every edge of
  the step rows at every corner. Between the rows' points it read 1.01 mV back
  at ss_cold into 220 pF with 10 uA pushed, the only such point over 1 mV of
  the 150 runs (80 to 330 pF with 0, 5, 10 and 20 uA pushed and 20 uA drawn,
  at the five corners).
- XM67 at 2.1 moved that point to 0.93 mV of overshoot but put 0.68 mV back
  at 220 pF with 5 uA pushed and 0.17 mV at 150 pF with 20 uA.
- XM67 at 2.52 met the ss_cold cases tried, with 9.85 mV of overshoot at
  330 pF.

The stage is drawn with XM67 at 1.68.

Stage 1's division: headroom at v1 and the large-signal controls
----------------------------------------------------------------

The division's v1-side copy XM81 needs its degeneration plus its saturation
below vdd - v1, which was 0.17 V at ff_hot with stage 2's M6 at 80/1. In a copy
of the schematic with M6 at 80/1, XM81 was in triode at ff_hot with as little
as 0.05 V of degeneration, and with less degeneration the copy's own noise took
ss_hot to 148 to 154 nV/rtHz (stage 1 alone). M6 went to 10/2 and then 5/2,
which gives vdd - v1 of 0.40 and 0.47 V at ff_hot. Each step cost gain margin
at 80 pF (19.0 dB at 80/1, 17.3 dB at 10/2, 15.9 dB at 5/2 with the old stage 1,
ss_cold, schematic).

With M6 at 5/2 three large-signal rows broke, each in a control around stage 2:

- The 1 ms supply ramp. At the hand-back out slewed at M8's ceiling up to its
  level in about 1 us and then moved back 16 mV (ramp_monotonic 34 mV at tt,
  42 mV at ss_hot, 80 pF; 27 to 32 mV with M6 at 5/2 and the old stage 1).
  Slowing the diode nodes, a capacitor on v2 and other XM20 sizes changed
  nothing; without the rising clamp it read 80 mV. The clamp's ceiling at 40 uA
  (XM49 at 0.8 of a unit) took it to 0.3 and 2.0 mV.
- The high hold. With inp held at 1.6 and 1.7 V, at ss_cold into 120 pF, the
  rising clamp limit-cycled by 11 to 23 mV. Half of the clamp's excess still
  gave 11 to 14 mV, and a capacitor on nm changed nothing. A fifth (XM50 at
  0.42/2) gives 7.0 and 3.5 mV.
- The heavy range's timer. Halving the excess through its diode XM51 starved
  the timer's copy XMT3, the raise never came on, and a 0 V hold took 26.5 us
  to return into 1 nF at ff_cold. The timer counts stage 1's push into v1
  against its leak. That push is B times the heavy range's tail, which at 0.45
  of the tail was 12% under the former heavy tail. The fixed tail segment at
  0.51 of the tail restores it, and the return takes 16.8 us.

The release devices keep their ratios to the pair, XM25 at the pair's W/L and
XM26 at four times it. At a quarter of those the supply ramp read 452 mV at
ss_cold into 80 pF.

The v2 pull-down at 2.1 um
--------------------------

A single 2.1/0.5 finger of XM67, placed like the rest of the first knee row,
would reach into the p-tap ring above it, with its v2 strip on the ring's
metal1. XM67 now sits 0.42 um below the row's line with its own gate bar, so
that its diffusion ends where the 1.68 um finger ended, and the bar joins nq
on a metal1 riser under the nq gate via. Two DRC failures followed:

- The lowered source strip ran 0.135 um from the gate via's metal1 (met1.2).
  The nq column moved 0.05 um right.
- The riser left a 0.125 um notch under the via's metal1 ledge (m1.2). The
  riser is as wide as the via's metal1.

Drawn and extracted, the 200 mV fall in the heavy range moves back 0 mV at
every corner into 330 pF and 1 nF (2.93 mV at ss_cold and 1.27 mV at tt into
330 pF with XM67 at 1.68), and overshoots 4.21 mV at ss_cold into 330 pF. The
falls into 220 pF and up overshoot more, at most 14.1 mV (ss_cold, 330 pF,
light range, from 9.42 mV). The fall into 1 nF with 20 uA drawn now moves back
1.20 mV at tt (against_fall_dc_heavy, at most 1 mV, from 0.77 mV) and 0.91 mV
at ss_hot (from 0.47 mV). With XM67 at 1.89 that fall read 0.99 mV at tt, but
the 330 pF fall in the heavy range moved back 2.11 mV there. The return from a
hold at 1.98 V into 1 nF at ff_cold (hold_recovery_heavy) takes 20.86 us
against 20.29 us with XM67 at 1.68. These figures are from ``signoff sim`` of
benches step_heavy, step and hold on the extraction.

XM67 went back to 1.68 um, drawn on the row's line with the lowering option
unused. With the tracking ceiling the light range holds a 20 uA DC load, and
with XM67 at 2.1 the 200 mV fall into 330 pF with 20 uA drawn then overshot
23.5 mV at ss_cold (overshoot_fall_dc, at most 20 mV). With XM67 at 1.68 and
the heavy range's dead-zone segment XMD2, the heavy falls at the rows' points
move back at most 0.22 mV (ff_cold, 330 pF) and 0 mV at ss_cold, so the wider
finger is no longer needed for against_fall_heavy (bench step_heavy,
extracted).

The rising clamp's fixed ceiling against a DC load
--------------------------------------------------

The rising clamp compared one finger of M8 with a fixed 0.7 of a unit. Above the
knee the class-AB law gives M8 - sink = 1.6 (M8 - Iq), which is the load current
plus CL dVout/dt, so a DC load uses up the same ceiling as a slew. With 20 uA
drawn, M8 rose about 12.5 uA above its rest, past the ceiling, and the clamp took
v1 from the loop: 15.04 mV of error at ss_cold into 100 pF and 28.5 mV at
ff_cold into 1 nF (bench dcstep, extracted). A fixed ceiling high enough for
20 uA had already broken the supply ramp and the high hold on the extraction, so
the clamp now tells a load from a slew by time. The new block adfbamp_track
compares a second finger of M8 with 1.24 times M8's own current low-passed over
about 7 us at tt, and stage 2's pull on v1 (XM50) flows through its XM50B, so the
clamp acts only while both ceilings are passed. On the way, on the schematic:

- A tracking copy in series with a vbn limiter on the comparison node left the
  copy 64 mV of drain voltage, and the limiter's own source degeneration took
  the copy below M8's finger at rest at ff_cold. The comparator sat active at
  rest and 20 uA drawn still moved out 3.96 mV. The limiter is gone, and the
  tracking ceiling is bounded by the output gate below instead.
- A comparison finger of 16 parallel 1/16 devices, chosen to match the
  low-pass copy's geometry, put 256 um2 of gate on v2. The 100 pF fall moved
  back 4.4 mV at ss_cold, and with inp held at 1.6 V the tracking ceiling rose
  without bound, wound v2 to vss and left the buffer stuck (hold recovery 999 at
  ss_cold, 120 pF). Both copies are now single 1/1 fingers, and the copy reaches
  the low-pass only while out sits well below vdd (XM96, gate on out).
- A single long pfet as the divided copy (1/16, then 0.42/10) carried 1.21 to
  1.48 and then 1.68 to 3.80 times its intended share of a 1/1 finger over the
  corners. The division is now 50 fingers against a stack of two, and the stacks
  on both sides of the low-pass cancel.
- With the low-pass capacitor on the pfet diode's gate, referenced to vss, the
  gate lagged vdd through a power-up, the tracking ceiling rose far above the
  fixed one, and out overshot inp by 386 mV at tt and 577 mV at ss_cold (10 us
  ramp, 120 pF). The capacitor now sits on the nfet stack's node nfx, which
  starts from vss, so the fixed ceiling governs a power-up.
- With the copy divided by 100, the low-pass node charged from vss at about
  4 mV/us after a power-up with 20 uA drawn, and the buffer reached its loaded
  level only after about 110 us at ss_hot. The step bench's edges with 20 uA
  drawn into 100 pF then never settled at ss_hot (schematic and extracted), so
  the rows of that point gave no figure. The copy is now divided by 25 and
  turned back by 31, each divider two parallel 1/2 fingers, so the node carries
  four times the current and the same edges settle in 4.3 to 10.6 us.
- With XM50B at 0.42/2 in series with XM50, the pull on v1 was too weak when v1
  sat low at the end of a brown-out, M8 reached 115 uA as the hold let go, and
  out overshot inp by 50.9 mV at ss_cold into 80 pF (brownout_overshoot, at
  most 50 mV, extracted). XM50B is now a whole 1/1 finger, five times XM50,
  and the same return overshoots 28.0 mV. With XM50B moved under XM50, on the
  vss side, the heavy range's 200 mV fall into 330 pF moved 3.14 mV against its
  edge at ss_cold, so XM50B stays on the v1 side.
- The lvt output gate XM96 does not cut the 2.5 nA copy at ff_hot, where it
  passes it even with its gate at vdd (the model's extraction found nfx at
  0.369 V with out at vdd against 0.371 V at rest). A regular-Vt XM96 cut it
  0.52 V below vdd there, but at ss_cold it left XM95 20 mV out of saturation
  with out at 0.9 V, and the tracking ceiling sat at 0.74 of M8's finger at
  rest. The lvt device stays, and the holds at 1.5 V to vdd at ff_hot stay
  within 1.3 mV peak-to-peak and return in 2.9 to 3.3 us (bench hold,
  extracted). Holds longer than the bench's 50 us were not run there.

Heavy return from a hold at vdd: the falling clamp's reach
----------------------------------------------------------

A return from a hold at vdd into 1 nF is a fall of about 1.06 V. Through it the
falling clamp holds M8 near the knee, with a deficit near half of stage 1's pull
plus XMD's reach, and the sink stayed near 50 uA, so out fell at 50 mV/us and
came back in 21.2 us at ff_cold (21.8 us with XM67 at 2.1, schematic). The
division had lowered stage 1's pull on v1. A wider XMD for both ranges helped
(1.45/8: 18.1 us, 1.5/8: 17.2 us) but at 1.6/8 the light 330 pF fall with 20 uA
pushed moved back 4.8 mV at ss_cold. So XMD2 (0.6/8, behind a switch on heavy)
widens the reach in the heavy range only: 9.6 to 14.9 us over the corners on the
schematic, with the heavy 1 nF fall's overshoot at most 17.1 mV (tt, 20 uA
drawn). At 0.8/8 the return took at most 13.0 us but that fall overshot 19.5 mV.

The segment first hung from nv with its switch XMS below it. In the light range
its source then floated and its inverted channel loaded nv, so the light 200 mV
fall into 80 pF with 20 uA pushed moved back 1.85 mV at ss_cold, against a limit
of 1 mV and 0.60 mV without the segment (extracted). XMS now sits on nv with
XMD2 below it, and that edge moves back 0.67 mV. The heavy range reads as before
on the extraction: 18.3 us for the return at ff_cold, and 18.6 mV of overshoot
for the 1 nF fall with 20 uA drawn at ss_hot.

Range proof under mismatch
--------------------------

Every heavy-range bench withholds its figures unless the loop's unity-gain
bandwidth at 1 nF with heavy high is at most 0.75 of that with heavy low. At
ss_cold the 30 seeds of heavy_offset spread from about 0.65 to 0.76 with the
fixed tail segment at 0.51 of the tail, and once the tracking block and the
heavy switch were drawn, 2 of the 30 seeds read 0.751 and 0.760 (extracted), so
the row had no figure there. The circuit's own change does not move the ratio:
one unconnected dummy finger added to the schematic reshuffled the mismatch
draws and moved single seeds by up to 0.13. The spread comes from the fixed
and switched tail segments, single 3/2 fingers, and from the light range's
thin phase margin at 1 nF. The fixed segment is now 0.483 of the tail (XM5 at
2.9 um, XM31 at 3.1 um): the worst of the 150 seeds over the five corners
reads 0.687, and the return from a hold at vdd into 1 nF stays at 17.0 us at
ff_cold on the schematic.

Oscillation with the supply held below its range
------------------------------------------------

With the supply held between the stage-2 hold's release (1.00 to 1.09 V) and
the supply detector's level (about 1.4 to 1.5 V), the class-AB boost and the
falling clamp are off while the loop runs, and with inp above the release
level (vbn plus about 50 mV) the light range can leave its operating point.
The figures below come from 60 us transients of the extracted macro from the
operating point at the held supply, inn on out, 100 pF, inp through 10 kOhm,
which no bench of the project repeats:

- ss_cold, 1.1 V, inp at 0.7 V: out leaves its level after about 22 us and
  settles into a limit cycle from 0.13 to 0.85 V (710 mV peak to peak) with a
  period of 4.8 us, the same with the time step halved. At 1.15 V it swings
  474 mV.
- ss_hot, inp at 0.9 V: 15.9 mV peak to peak over the last 20 us at 1.1 V,
  with a period of 4.7 us, and 24.6 mV at 1.05 V.
- At 1.0 V and from 1.2 V up, at tt and ff_cold from 1.0 to 1.5 V, and in the
  heavy range into 1 nF, out stays quiet.
- A 1 ms ramp at ss_cold with inp rising with the supply to 0.9 V swings out
  between 0 and 0.67 V for about 50 us while the supply passes 1.11 to 1.20 V.

No row saw it, because the ramp rows keep inp at vdd/2, which passes the
release level only near 1.34 V of supply, and the brown-out rows dip to 0.9 V,
below the hold's release. The specification binds from 1.62 V, so the circuit
is unchanged. The README and the datasheet now say that the supply must pass
through that window and not sit in it, and that inp must stay below the release
level during a slow power-up until the supply is in its range.

Rows the drawn division still misses
------------------------------------

Drawn and extracted, the divided stage 1 meets the noise row and every loop
row, and four rows that the buffer met before now miss (run A of the README).
Each was tried on the extraction with the schematic changed alike, at the case
that misses.

The rising clamp's ceiling (XM49) sets three rows against each other. The ramp
is the 1 ms supply ramp into 80 pF at ff_hot (ramp_monotonic, at most 20 mV),
the high hold is inp held at 1.6 V into 120 pF at ss_cold (hold_high_quiet, at
most 10 mV), and the heavy rise is the 200 mV rising step into 1 nF with 20 uA
drawn at ff_cold (overshoot_rise_dc_heavy, at most 20 mV).

.. list-table::
   :header-rows: 1

   * - XM49
     - Ceiling
     - Ramp
     - High hold
     - Heavy rise
   * - 1.4/2
     - 35 uA
     - 2.8 mV
     - 1.9 mV
     - 31.3 mV
   * - 1.45/2
     - 36 uA
     - 7.3 mV
     - 5.4 mV
     - 26.6 mV
   * - 1.5/2
     - 37.5 uA
     - 13.0 mV
     - 8.3 mV
     - 22.2 mV
   * - 1.55/2
     - 39 uA
     - 19.9 mV
     - 10.4 mV
     - 17.9 mV
   * - 1.575/2
     - 39 uA
     - 23.3 mV
     - 11.2 mV
     - 15.8 mV
   * - 1.6/2
     - 40 uA
     - 26.9 mV
     - 11.8 mV
     - under 20 mV

No ceiling meets all three. The clamp is drawn at 1.4/2, which keeps the ramp
and the high hold well inside their rows and leaves the heavy rise with 20 uA
drawn as the miss.

- hold_recovery_heavy: the return from a hold at 1.98 V into 1 nF at ff_cold
  takes 20.5 us with XM49 at 1.6, 20.8 with the clamp's mirror XM50 at 0.42/3,
  20.3 with XM49 at 1.4, and 20.3 with the anti-windup copy XM20 at 0.42/3.5
  or 0.42/5.5 (limit 20 us). It is a fall, which none of the rising clamp's
  sizes moves. With stage 3's XM67 drawn at 2.1 um it takes 20.86 us.
- against_fall_heavy: the 200 mV fall into 330 pF at ss_cold moved 2.9 mV
  against its edge (limit 1 mV) with XM49 at 1.4 and 1.6. With stage 3's v2
  pull-down XM67 at 2.1 um it moved 0 mV and overshot 4.2 mV, at 2.52 um 0 mV
  and 8.4 mV, and at 1.26 um 0.76 mV, in a copy of the extraction. XM67 is
  now drawn at 2.1 um, and the row is met at every corner, but
  against_fall_dc_heavy misses at tt ("The v2 pull-down at 2.1 um").
- psrr (stretch): 58.0 dB at ss_cold against 60 dB, from 74.4 dB before the
  division. The v1-side copy XM81 sees vdd - v1, which follows vdd, while XM82's
  drain sits at the turnaround's nt, which does not, so the turnaround's input
  moves with vdd. In stage 1 alone with v1 riding on vdd, the stage's error
  reads 46.7 dB at ss_hot as first built, 47.1 with a cascode on the
  turnaround's output, 51.3 with the turnaround's degeneration at 0.3 V, and
  51.1 with the lvt turnaround that the cells now use.
