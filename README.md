# adfbamp

adfbamp is a microwatt three-stage unity-gain buffer for SKY130. It holds the
mid-supply reference and electrode bias of a wearable biopotential chip, driving
100 pF (80 to 120 pF) from a 1.62 to 1.98 V supply between 0 and 85 C, and
draws 44 uA at tt with its bias. It is the reversed nested Miller variant of
Multi-stage CMOS amplifier frequency compensation using a single MOSCAP
(Section 2), in which one 0.84 pF nfet_01v8 MOSCAP in series with a
differential feedback block closes both Miller loops. Every block is
transistors from the PDK, and there is no trim.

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
85 C), from `signoff run signoff/adfbamp.toml --only spec` on the schematic
netlists (`cells/*.spice`, with estimated wire loads). The core is not drawn
yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Open-loop DC gain | at least 90 dB | 107.3 dB | ff_hot, 100 pF | met, schematic |
| Unity-gain bandwidth into 100 pF | at least 200 kHz | 280.7 kHz | ss_hot | met, schematic |
| Phase margin, 80 to 120 pF | at least 55 deg | 74.5 deg | ss_cold, 120 pF | met, schematic |
| Gain margin, 80 to 120 pF | at least 10 dB | 30.1 dB | ff_hot, 80 pF | met, schematic |
| Supply current with bias | at most 50 uA | 44.4 uA | tt | met, schematic |
| Settling of a 200 mV step to 0.1% | at most 20 us | 3.21 us | ss_hot, 100 pF | met, schematic |
| Wrong-way excursion on a step | at most 0.2 mV | 0 mV | every corner | met, schematic |
| vf peak-to-peak before each edge | at most 1 mV | 0.0046 mV | ss_cold, 80 pF | met, schematic |
| Input offset, 3 sigma of 30 seeds | within 12 mV | 5.52 mV | ss_hot, 0.8 V | met, schematic |
| Bias start-up after a 10 us ramp, 30 seeds | at most 20 us | 11.7 us | ss_cold | met, schematic |
| Output error at 0.8, 0.9 and 1.0 V, tt | at most 12 mV | 0.052 mV | tt | met, schematic |
| Output error at 0.8, 0.9 and 1.0 V | at most 12 mV | 0.106 mV | ff_cold | met, schematic |
| Model against transistors, unity-gain bandwidth | within 15% | | | not built |
| Input noise at 1 kHz (stretch) | at most 150 nV/rtHz | 327 nV/rtHz | ss_hot | missed, schematic |
| Supply rejection at DC (stretch) | at least 60 dB | 78.1 dB | ff_hot | met, schematic |

What is not done yet stands in `signoff/pending`, which CI prints: the drawn
core and its configuration of kind analog, the real-number model and its
extraction, the model and layout faults, and the datasheet. Design failures met
so far are in `doc/failures.rst`, and the design review with the run that
covers each finding is in `doc/design_review.rst`.

## Commands

| Command | What it does |
|---|---|
| `make` | the whole buffer at tt: the function, loop and step benches through `signoff sim`, then their tables |
| `make test` | installs the Python packages, runs the tests of the measurement script, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make op` | the operating-point bench at every corner, with node voltages, saturation spare of every device and the DC budget lines |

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

| Block | File | Current at tt |
|---|---|---|
| adfbamp | cells/adfbamp.spice | 44.4 uA |
| adfbamp_bias | cells/adfbamp_bias.spice | 2.2 uA including the 1 uA delivered |
| adfbamp_core | cells/adfbamp_core.spice | 1 uA bias diode |
| adfbamp_stage1 | cells/adfbamp_stage1.spice | 0.5 uA |
| adfbamp_stage2 | cells/adfbamp_stage2.spice | 3.2 uA with the clamp |
| adfbamp_stage3 | cells/adfbamp_stage3.spice | 30 uA |
| adfbamp_fb | cells/adfbamp_fb.spice | 7.4 uA |

## Tools

- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest (installed by `make test` from
  `requirements.txt`).
- `signoff`, the project's sign-off. It runs the benches at every corner and
  with fixed-seed mismatch and holds each figure to the specification. Only a
  last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in `signoff/pending`.

Develop one bench at one corner with
`signoff sim signoff/adfbamp.toml BENCH --corner tt`.
