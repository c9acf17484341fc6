# thicap

thicap is a two-range anti-alias filter for the front of a shunt current-sense channel on IHP SG13G2, built from sg13_hv devices only. It is a first-order RC low-pass: R1 (20 kOhm rppd) feeds the filter node `out`, which drives the PGA, and the only capacitor on that node is a 10 pF cap_cmim whose bottom plate is driven by an inverting buffer. The buffer follows node z, where a transconductor turns the filter node voltage into a current and a triode PMOS turns it back into a voltage. The capacitor then carries (1 + b) times the node voltage, so the node sees C(1 + b). The range pin sets b to about 6.2 (100 kHz pole) or about 0.5 (400 kHz pole) by switching the transconductor's tail current and a second triode finger. The pole is untrimmed.

A slow offset servo holds z at `ref`. Without it, a DC level at the input (a steady shunt current) or the transconductor's offset would move z, and with it the triode's conductance and the pole.

```
            R1 20k rppd
  in ──────/\/\/\──────┬───────────────────────────── out
                       │ p                   │
                       ├──►┌──────┐ z       ═══ C 10 pF cap_cmim
            ref ──────────►│  gm  ├──┬──►[-1]── w
                       n   └──────┘  │  buf
                                     ├── triode PMOS (gate vc) ── ref
                                     ├── Cz to vss
                                     └──◄ servo (senses z - ref, about 0.4 kHz)
```

## Results

All figures are from `signoff run signoff/thicap.toml` on the schematic netlists of this tree (xschem leaf cells, hand-written top level with estimated wire loads), at the five corners of the specification: tt (27 C, 3.3 V), ss at 3.0 V and ff at 3.6 V, each at -40 C and 125 C, with the passives at their slow and fast corners. Nothing here is extracted yet, and the model rows are not built.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| -3 dB frequency, low range | 70 to 135 kHz | 97.7 kHz | 79.8 kHz (ss_cold), 124.5 kHz (ff_hot) | schematic |
| -3 dB frequency, high range | 300 to 520 kHz | 390.9 kHz | 323.7 kHz (ss_cold), 477.6 kHz (ff_hot) | schematic |
| Same, 20-seed mismatch, low range | 70 to 135 kHz | 96.7 to 101.3 kHz | 78.8 kHz (ss_cold), 128.5 kHz (ff_hot) | schematic |
| Same, 20-seed mismatch, high range | 300 to 520 kHz | 387.4 to 395.9 kHz | 320.5 kHz (ss_cold), 482.2 kHz (ff_hot) | schematic |
| Pole from a transient, low range | 90 to 110 kHz at tt, 70 to 135 kHz | 96.4 kHz | 78.4 kHz (ss_cold) | schematic |
| Pole from a transient, high range | 360 to 440 kHz at tt, 300 to 520 kHz | 389.1 kHz | 321.4 kHz (ss_cold) | schematic |
| Passband peaking, low / high range | 1 dB or less | 0.001 / 0 dB | 0.002 dB | schematic |
| Step overshoot, low / high range | 10 % or less | 0.06 / 0 % | 0.11 % (ss_hot) | schematic |
| THD, 10 kHz, 20 mVpp, low range | -40 dBc or better | -57.2 dBc | -55.8 dBc (ff_cold) | schematic |
| Output noise, 1 kHz to 1 MHz, low range | 80 uVrms or less | 27.2 uVrms | 34.8 uVrms (ss_hot) | schematic |
| Settling to 1 mV after a range change | 20 us or less | 0.61 us | 0.99 us (ff_hot) | schematic |
| Supply current, high / low range | 0.6 mA or less at tt | 0.213 / 0.221 mA | | schematic |
| Phase margin, multiplier loop, low range | 45 deg or more | 83.7 deg | 77.7 deg (ff_cold) | schematic |
| Phase margin, multiplier loop, high range | 45 deg or more | 180 deg (loop gain below 1) | 180 deg | schematic |
| Phase margin, offset servo loop | 45 deg or more | 89.3 deg | 89.2 deg (ss_hot) | schematic |
| Model pole against transistors | within 5 % | not built | | model |

The project adds rows of its own: the low-range pole with the input 19 mV below and 25 mV above `ref` (80.2 to 124.9 kHz over the corners, within 0.5 % of the pole at `ref`), mismatch at the four outer corners, where the pole sits at the ends of its window (the worst-corner column above comes from these rows), and the DC at z (-1.8 to -0.8 mV over the corners, -3.4 to 0.9 mV over 20 seeds at tt).

![Response over the five corners](doc/response.png)

The plot is written by `make plots` (ac testbench at each corner, schematic). Above about 1 MHz the response levels off between -15 and -18 dB until about 20 MHz, and falls again above. Above the z pole the multiplier fades, and the buffer's output resistance of about 3 kOhm, in series with C, then forms a divider with R1. The ac testbench prints the highest point of this shelf (stopband_low_db from 1 MHz, stopband_high_db from 4 MHz, -15.3 and -15.6 dB at worst in the same run). The specification sets no stopband row, so the shelf gates nothing, but the sampling rate behind the filter must keep its aliases where this attenuation is enough. A larger buffer current lowers the shelf only slowly (3 dB for twice the current).

The supply current at the fastest corner (ff_cold, 3.6 V) is 0.399 mA, from the toggle testbench of the same run. At 3.6 V the range inverters and switches see more than the 3.3 V gate-source maximum of the process specification. The supply range is the specification's, so this is stated here and no circuit change is made.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | ref + signal | Filter input. DC levels from -19 mV to +25 mV about `ref` leave the pole in its window. |
| out | output | follows `in` | Filter node, drives the PGA input (2 pF). |
| ref | input | vdd/2 | Mid-supply reference, 100 Ohm or less. Carries the replica current (2 uA) and the triode's signal current. |
| ibias | input | 10 uA | Reference current, sunk by the IP. |
| range | input | 0 or vdd | 0 selects the low range (100 kHz), 1 the high range (400 kHz). CMOS input, no pull. |
| vdd, vss | supply | 3.0 to 3.6 V | |

## Blocks

| Cell | Contents |
|---|---|
| thicap_gm | PMOS pair with wells on their common source, NMOS mirror, tail sources with the range switch |
| thicap_rtri | Triode PMOS from z to `ref` (well on z), and a short second finger switched break-before-make between vc and `ref` |
| thicap_buf | Common-source NMOS with a diode-connected PMOS load, gain -1 |
| thicap_bias | ibias diode and mirrors, the bp line, the diode-connected replica in its own ref-tied well, the capacitor on vc, and the two inverters that make hi and hi_b |
| thicap_servo | Weak-inversion sense pair and 7.5 pF integrator, and a degenerated injector that steers up to about 4 uA into z |

The leaf cells are xschem schematics in `xschem/`; the top level `netlist/thicap.spice` is hand-written SPICE with R1, C, Cz and the estimated wire loads.

## Use

```
make          # netlist the leaf cells into build/ and print every figure at tt
make test     # the project's own tests, then signoff run on each configuration
```

`make crossing` (fast transistors at 125 C with 3.0 V), `make dcsweep` (leaf-cell DC sweep at ss_cold) and `make plots` are runs made by hand, and their results are quoted above and in `doc/design_review.rst`. `make corners` and `make mismatch` print every bench at the outer corners, without and with mismatch, while designing.

The project needs these tools: ngspice 45 with OSDI, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. This tree ends SIGNOFF OPEN, because the model and the drawn layout are still on `signoff/pending`.

## Documents

- `doc/design_review.rst`: review findings and the test or run that covers each.
- `doc/design_notes.rst`: failures met while designing, with cause and fix.
- `signoff/pending`: every row and part that is not met or not built yet.
