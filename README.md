# adfbamp

adfbamp is a microwatt three-stage unity-gain buffer for SKY130. It holds the
mid-supply reference and electrode bias of a wearable biopotential chip, driving
100 pF (80 to 120 pF) from a 1.62 to 1.98 V supply between 0 and 85 C, and
draws 42.5 uA at tt with its bias. It is the reversed nested Miller variant of
Multi-stage CMOS amplifier frequency compensation using a single MOSCAP
(Section 2), in which one 0.84 pF nfet_01v8 MOSCAP in series with a
differential feedback block closes both Miller loops. Every block is
transistors from the PDK, and there is no trim. The amplifier core, bias
excluded, is drawn in Magic, and every row is judged on its extraction. A
real-number SystemVerilog model, whose parameters come from the transistors'
operating points at each corner, serves the chip's simulations. The datasheet
is [doc/datasheet.rst](doc/datasheet.rst).

```
                 +---------------------- feedback block (fb) ----------------------+
                 |  pair: out against inp, 1:4 mirror    one finger of M8 on v2   |
                 +-----------------+------------------------------------^----^----+
                                   | vf                                 |    |
                                MOSCAP (gate on v1, channel on vf)      v2   out
                                   |                                    |    |
 inp ---+---> [stage1: NMOS pair] -+- v1 -+-> [stage2: PMOS CS] -- v2 --+--> [stage3: M8, 30 uA sink] --+-- out --> CL
 inn -------> [ lvt PMOS mirror  ]        |   [anti-windup clamp on v1]                                 |
        |                                                                                               |
        +--> fb pair (reference input)              inn is tied to out in the application -------------+
 [bias: beta multiplier, res_high_po, start-up] -- ibias (1 uA) --> core diode --> every tail and sink
```

## Results

Worst case over the five corners (tt; ss and ff at 1.62 and 1.98 V, 0 and
85 C). The extracted column comes from `signoff run signoff/adfbamp.toml
--only spec`, which simulates the C-only extraction of the drawn core with the
bias generator as schematic. The schematic column comes from `signoff sim
signoff/adfbamp.toml BENCH --corner C --schematic`, run for every bench and
corner, on `cells/*.spice` with no wire loads. Mismatch rows use 30 fixed
seeds.

| Row | Limit | Schematic | Extracted | Where (extracted) | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | at least 90 dB | 104.1 dB | 103.9 dB | ff_hot | met |
| Unity-gain bandwidth into 100 pF | at least 200 kHz | 255.0 kHz | 259.2 kHz | ss_hot | met |
| Phase margin, 80 to 120 pF | at least 55 deg | 67.7 deg | 67.9 deg | ss_cold, 120 pF | met |
| Gain margin, 80 to 120 pF | at least 10 dB | 25.0 dB | 24.4 dB | ff_cold, 120 pF | met |
| Local loop phase margin, cut at the stage-2 gate | at least 30 deg | 48.7 deg | 49.2 deg | ff_hot, 80 pF | met |
| Local loop gain margin, same cut | at least 10 dB | 17.4 dB | 19.2 dB | ff_hot, 80 pF | met |
| Supply current with bias, tt | at most 50 uA | 42.5 uA | 42.5 uA | tt | met |
| Settling of a 200 mV step to 0.1% | at most 20 us | 2.89 us | 3.24 us | ss_cold, 100 pF | met |
| Wrong-way excursion on a step | at most 0.2 mV | 0 mV | 0 mV | every corner | met |
| vf peak-to-peak before each edge | at most 1 mV | 0.0026 mV | 0.0016 mV | ss_cold, 120 pF | met |
| Input offset, 3 sigma of 30 seeds | within 12 mV | 5.60 mV | 4.24 mV | ff_hot, 0.8 V | met |
| Bias start-up after a 10 us ramp, 30 seeds | at most 20 us | 11.7 us | 11.7 us | ss_cold | met |
| Output error at 0.8, 0.9 and 1.0 V, tt | at most 12 mV | 0.069 mV | 0.084 mV | tt | met |
| Output error at 0.8, 0.9 and 1.0 V | at most 12 mV | 0.25 mV | 0.27 mV | ff_hot | met |
| Model against transistors, unity-gain bandwidth, tt | within 15% | | 0.52% | tt, model against the extraction | met |
| Input noise at 1 kHz (stretch) | at most 150 nV/rtHz | 351 nV/rtHz | 355 nV/rtHz | ss_hot | missed |
| Supply rejection at DC (stretch) | at least 60 dB | 74.8 dB | 74.6 dB | ff_hot | met |

The same spec run prints more figures for the datasheet. The local loop also
has a conditionally stable dip between 360 and 720 kHz, where the phase passes
-180 deg with 26 to 30 dB of loop gain (bench local, `gain_reduction_db`).
From power-up, the output peaks at 1.28 V at ff_cold, 8 us after the start of
the supply ramp, and at 0.91 V at tt (bench function, `powerup_peak_mv`, into
100 pF).

The extracted column and the model row were run again by `signoff run
signoff/adfbamp.toml` at commit 0daadaa, with the same figures, and that run
caught its three planted faults and ended SIGNOFF PASS. What is not met
stands in `signoff/pending`, which CI prints: the missed stretch row, and the
row core_phase_margin, which the sign-off cannot pass while its bench holds the
undrawn bias generator. That row's figure is met on the extraction (67.9 deg at
ss_cold, 120 pF). Design failures met so far are in `doc/failures.rst`, and the
design review with the run that covers each finding is in
`doc/design_review.rst`.

## Real-number model

`model/adfbamp.sv` models the buffer with the cell's ports as reals (inn tied
to out by the user). It implements the loop gain's dominant pole, its
non-dominant pole pair and its right-half-plane zero, the block's feedforward
from inp, the stage-1 tail limit and the slew limits of both edges (the sink
falling, the output device rising), in 1 ns steps. It reads one parameter file
a corner, given by the plusarg `+adfbamp_params=model/params/tt.txt`. It
compiles with `model/adfbamp_text.sv`, the text parsing that it shares with its
testbench `model/tb_adfbamp.sv`.

`model/extract.py` writes those files. It runs the buffer's operating point on
the simulated netlist, sweeps each stage alone from its schematic at that
operating point, adds the extraction's wire capacitance, solves the network for
the loop gain and reduces it to the model's poles and zero. The model bench
(`benches/model.py`, row model_ugb) then runs the transistors' loop and step and
the model under Verilator at the same corner. At tt the model crosses unity at
307.1 kHz against 305.5 kHz, with 71.3 deg of phase margin on both sides
(`make model-params`, which runs the bench at every corner: 0.5 to 3.3% apart).
The model's tests are in `tests/test_extract.py` and `tests/test_model.py`.

The buffer has no logic (no enable, trim or clock), so there is no RTL beyond
the model, no reset test and no OpenROAD flow.

## Drawn core

![adfbamp_core](doc/adfbamp_core.png)

The drawn core, 120 um by 67.5 um (8103 um2 with its guard ring), drawn by
`make png` with `doc/layout_png.py` from the GDS that `layout/adfbamp_core.tcl`
writes.

`layout/adfbamp_core.tcl` draws the core from the kit's device generators, one
block a file (`layout/adfbamp_stage1.tcl` and so on), and places the wiring
itself, with no router. The gain stages sit in one row in signal order and the
feedback block below them, with a channel of metal3 tracks between, reached
from each block's pads on metal4. The input pair and the feedback block's pair
are common-centroid with dummies, the mirrors are interleaved with dummies,
the replica of M8 is its own 2/1 finger beside the reference diode, the MOSCAP
sits beside the feedback block's mirror, and a p-tap ring surrounds the core.
The ports and the nets v1, v2, vf and nr are labelled in the top cell.
`signoff run signoff/adfbamp_core.toml` passes drc (Magic and KLayout), lvs and
pex, and catches the planted layout fault.

Wiring capacitance of the extraction (`signoff extract
signoff/adfbamp_core.toml`, every capacitor on the net summed, coupling
included), against the estimated wire loads that the schematic carried before
the core was drawn:

| Net | Extracted | Estimate | Largest part |
|---|---|---|---|
| v1 | 47.7 fF | 5 fF | 16.4 fF to vdd, 11.3 fF to vss, 8.1 fF to v2 |
| v2 | 71.5 fF | 5 fF | 41.5 fF to vdd (the gate bars of M8), 12.7 fF to out |
| vf | 8.9 fF | 5 fF | 3.4 fF to v1, 3.4 fF to vss |
| nr | 3.4 fF | 3 fF | 2.0 fF to vdd |
| out | 81.5 fF | 20 fF | 28.8 fF to vss, 19.4 fF to vdd, 17.7 fF to ibias |

More capacitance on v1 and v2 lowers the local loop's crossing, so the
extraction gains margin there, and nr, the node that the local loop is most
sensitive to, stays near its estimate.

## Commands

| Command | What it does |
|---|---|
| `make` | draws the core, then runs the function, loop and step benches at tt through `signoff sim` and prints their tables |
| `make test` | installs the Python packages, runs the tests of the measurement scripts, the extraction and the model, draws the core, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws the core with Magic into `build/layout/adfbamp_core.gds` (never committed) |
| `make png` | draws the core and renders `doc/adfbamp_core.png` with KLayout's Python module (`$PYTHON_EXE`) |
| `make op` | the operating-point bench at every corner on the schematic, with node voltages, saturation spare of every device and the DC budget lines (replica ratio, MOSCAP threshold and margin) |
| `make model-params` | the model bench at every corner, copying each corner's parameter file to `model/params/` |
| `make records` | the records too long for CI, through the model from `model/params/`: settling against step size and 1 ms of the reference, into `doc/model_records.txt` |
| `make plots` | the runs behind the datasheet's plots, then `doc/plots.py`, which draws them into `doc/` |

`.ci/run` calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate |
| inp | input | non-inverting input, 0.8 to 1.0 V, fed through 10 kOhm |
| inn | input | inverting input, tied to out for the buffer |
| out | output | buffer output, 80 to 120 pF to ground |

## Blocks

| Block | Schematic | Layout | Current at tt |
|---|---|---|---|
| adfbamp | cells/adfbamp.spice | | 42.5 uA |
| adfbamp_bias | cells/adfbamp_bias.spice | schematic only | 2.2 uA including the 1 uA delivered |
| adfbamp_core | cells/adfbamp_core.spice | layout/adfbamp_core.tcl, with the bias diode in layout/adfbamp_diode.tcl | 1 uA bias diode |
| adfbamp_stage1 | cells/adfbamp_stage1.spice | layout/adfbamp_stage1.tcl | 0.25 uA |
| adfbamp_stage2 | cells/adfbamp_stage2.spice | layout/adfbamp_stage2.tcl | 1.6 uA with the clamp |
| adfbamp_stage3 | cells/adfbamp_stage3.spice | layout/adfbamp_stage3.tcl | 30 uA |
| adfbamp_fb | cells/adfbamp_fb.spice | layout/adfbamp_fb.tcl | 7.4 uA |

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/fb_outer_pair_swapped.patch | the layout script exchanges the feedback block's out and inp pads, so the outer loop turns positive | row function_tt (509 mV error at tt), signoff/adfbamp.toml |
| tests/faults/startup_never_released.patch | the start-up sense device is drawn at 0.42 um in place of 20 um, so the start-up branch never turns off | row startup (999 us, bias current 10 times high), signoff/adfbamp.toml |
| tests/faults/moscap_gate_open.patch | the riser from the MOSCAP's gate pad to v1 is left out of the layout script | lvs, signoff/adfbamp_core.toml |
| tests/faults/stage1_tail_schematic_only.patch | the stage-1 tail is set back to a whole unit in the schematic but not in the drawn core, so the model, which takes its stages from the schematic, moves and the transistors do not | row model_ugb (96% apart at tt), signoff/adfbamp.toml |

## Tools

- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic 8.3 with the kit's device generators, for the layout; `signoff` runs
  Magic's and KLayout's DRC, netgen's LVS and Magic's extraction.
- KLayout's Python module (`$PYTHON_EXE`), for the picture of the core only.
- Verilator 5.046 with `--binary --timing`, for the model.
- Python 3.11 with numpy, pytest and matplotlib (installed by `make test` from
  `requirements.txt`; matplotlib draws the datasheet's plots).
- `signoff`, the project's sign-off. It runs the benches at every corner and
  with fixed-seed mismatch and holds each figure to the specification. Only a
  last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.

Develop one bench at one corner with
`signoff sim signoff/adfbamp.toml BENCH --corner tt`.
