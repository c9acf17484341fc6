# thicap

thicap is a two-range anti-alias filter for the front of a shunt current-sense channel on IHP SG13G2, built from sg13_hv devices only. It is a first-order RC low-pass: R1 (20 kOhm rppd) feeds the filter node `out`, which drives the PGA, and the only capacitor on that node is a 10 pF cap_cmim whose bottom plate is driven by an inverting buffer. The buffer follows node z, where a transconductor turns the filter node voltage into a current and a triode PMOS turns it back into a voltage. The capacitor then carries (1 + b) times the node voltage, so the node sees C(1 + b). The range pin sets b to about 6.4 (100 kHz pole) or about 0.7 (400 kHz pole) by switching the transconductor's tail current and a second triode finger. The pole is untrimmed.

An offset servo holds z at `ref`. A steady shunt current puts up to 100 mV of DC on the input, and without the servo that DC, like the transconductor's offset, would move z and with it the triode's conductance and the pole. The servo integrates z - `ref` and steers an auxiliary pair inside the transconductor. That pair has the size and the range-switched tail of the main pair, so a given input DC needs the same correction in both ranges and a range change leaves z where it was. The pairs that set the servo's loop gain sit behind a pre-filter near 7.3 kHz (5.4 to 9.5 kHz over the corners, model bench), so they see little of the signal at z, and their tails are steered with the range so that the servo crosses over near 1 kHz in both ranges. Exponential pairs on z itself take over only when z is about 0.2 V off, after power-up or an overload.

```
            R1 20k rppd
  in ──────/\/\/\──────┬───────────────────────────── out
                       │ p                   │
                       ├──►┌──────┐ z       ═══ C 10 pF cap_cmim
            ref ──────────►│  gm  ├──┬──►[-1]── w
                       n   │ +aux │  │  buf
                    s ────►└──────┘  ├── triode PMOS (gate vc) ── ref
                    │                ├── Cz to ref
                    └────◄ servo ◄───┘  (senses z - ref, about 1 kHz)
```

## Results

The full figures, with the limit of each row and its worst on the extracted layout at the five corners and over mismatch, are in the [datasheet](doc/datasheet.rst). The table below gives the main rows. Figures are from `signoff run signoff/thicap.toml` (schematic netlists with estimated wire loads, and the real-number model) and `signoff run signoff/thicap_layout.toml` (netlist extracted from the drawn filter) on this tree, at the five corners of the specification: tt (27 C, 3.3 V), ss at 3.0 V and ff at 3.6 V, each at -40 C and 125 C, with the passives at their slow and fast corners. Mismatch rows take 20 fixed seeds at each corner named.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, worst |
|---|---|---|---|---|
| -3 dB frequency, low range | 70 to 135 kHz | 94.9 kHz | 77.5 (ss_cold), 121.4 kHz (ff_hot) | 76.9, 120.1 kHz |
| -3 dB frequency, high range | 300 to 520 kHz | 385.6 kHz | 319.4 (ss_cold), 471.5 kHz (ff_hot) | 318.3, 469.5 kHz |
| Same, 20 seeds, low range | 70 to 135 kHz | 93.1 to 96.9 kHz | 75.9 to 123.5 kHz (outer corners) | 75.3 to 122.4 kHz |
| Same, 20 seeds, high range | 300 to 520 kHz | 381.9 to 388.1 kHz | 316.0 to 474.0 kHz (outer corners) | 313.1 to 471.0 kHz |
| Pole from a transient, low range | 90 to 110 kHz at tt, 70 to 135 kHz | 93.0 kHz | 75.2 kHz (ss_cold) | not a row |
| Pole from a transient, high range | 360 to 440 kHz at tt, 300 to 520 kHz | 384.2 kHz | 317.5 kHz (ss_cold) | not a row |
| Passband peaking, low / high range | 1 dB or less | 0.055 / 0.004 dB | 0.090 dB (ff_cold) | 0.095 dB |
| Step overshoot, low / high range | 10 % or less | 1.4 / 0.1 % | 2.2 % (ss_cold) | 2.2 % |
| THD, 10 kHz, 20 mVpp, low range | -40 dBc or better | -56.7 dBc | -53.6 dBc (ff_cold) | -55.6 dBc |
| Output noise, 1 kHz to 1 MHz, low range | 80 uVrms or less | 30.5 uVrms | 38.9 uVrms (ss_hot) | 38.7 uVrms |
| Settling to 1 mV after a range change | 20 us or less | 0.80 us | 1.35 us (ff_hot) | 1.87 us |
| Supply current, low / high range | 0.6 mA or less at tt | 0.233 / 0.220 mA | 0.411 mA (ff_cold, low range) | |
| Phase margin, multiplier loop, low range | 45 deg or more | 91.6 deg | 85.3 deg (ff_cold) | |
| Phase margin, multiplier loop, high range | 45 deg or more | 180 deg (loop gain below 1) | 180 deg | |
| Model pole against transistors, low / high range | within 5 % | -0.32 / +0.47 % | -0.43 to -0.05 / +0.38 to +0.57 % | |
| Model THD against transistors, 10 kHz, 20 mVpp, low range (own row) | within 2 dB | -0.11 dB | -0.11 to +0.50 dB | |
| Model THD, 10 kHz, 20 mVpp, low range (stretch) | -46 dBc or better | -56.8 dBc | -53.7 dBc (ff_cold) | |
| Model dynamic range (stretch) | 52 dB or more | 56.7 dB | 54.1 dB (ff_cold) | |
| Area, own row | 15,000 um2 or less | | | 14,958 um2 |
| LU.b and wide-metal spacing, own KLayout scripts | no violation | | | none |

The model's servo carries the pre-filter's pole, the detectors' law and the lag of their mirrors, each taken from a simulation of the leaf cells at the corner, and its THD at 20 mVpp lies within 2 dB of the transistors' at every corner (own row model_thd_gap_low, -0.11 to +0.50 dB, model bench). At larger inputs it reads up to 4.8 dB worse (30 and 50 mVpp at ss_cold and ff_cold), so its largest input at -40 dBc is a lower bound. The transistors meet -40 dBc up to at least 64.4 mVpp at tt and 50 mVpp at ss_cold, for a dynamic range of at least 57.4 and 56.6 dB (`make records`). The datasheet gives both.

The project adds rows of its own for the servo, each started from a real state:

| Own row | Limit | Schematic, worst | Status |
|---|---|---|---|
| THD, 10 kHz, 20 mVpp, low range | -50 dBc | -53.6 dBc (ff_cold), extracted -55.6 dBc | met |
| Same with the input 100 mV above and below `ref` | -40 dBc | -52.1 dBc (ss_cold, +100 mV) | met |
| Same over 20 seeds at ff_cold and ss_cold, extracted | -40 dBc | -60.1 to -53.1 dBc over 40 runs (worst ff_cold) | met |
| Low pole with the input 100 mV below and above `ref` | 70 to 135 kHz | 86.2 to 128.4 kHz | met |
| z - `ref` at the operating point, 0 and ±100 mV of input DC | ±10 mV | 2.3 mV (ff_hot) | met |
| Same, 20 seeds at tt | ±10 mV | -6.0 to 3.7 mV | met |
| Same, 20 seeds at the four outer corners, both ranges and ±100 mV of input DC | ±10 mV | -7.3 to 7.2 mV, extracted -7.4 to 7.1 mV | met |
| Power-up from zero, low range, until z stays within 10 mV | 500 us | 279 us (ss_cold) | met |
| Same with 100 mV of input DC, either sign | 500 us | 329 us (ss_cold) | met |
| Same over 20 seeds at ss_cold and ss_hot, 0 and ±100 mV of input DC | 500 us | 371 us (ss_cold, -100 mV) | met |
| Same, high range, largest z - `ref` from 0.5 to 2 ms | 10 mV | 0.9 mV (ss_hot) | met |
| Release of a 5 ms overload at ±150 mV, low range, until z stays within 10 mV | 1000 us | 232 us (ss_cold) | met |
| Same, high range, largest z - `ref` from 1 to 2 ms after release | 10 mV | 0.3 mV | met |
| Supply step of -0.3 V and back, 1 us edges, largest z - `ref`, low / high range | 20 mV | 29.6 mV (ff_cold) / 5.6 mV | low range out of reach |
| Range toggle with ±40 mV of input DC, until z stays within 10 mV | 20 us | 0.80 us (ff_hot) | met |
| Phase margin of the servo loop, low / high range | 45 deg | 76.6 / 80.5 deg (ff_cold) | met |

The supply-step row is set by the bench's 2 pF load to ground: `out` must be charged through R1 while `ref` moves, and z follows that lag with gain b, about 19 mV at tt before anything else. Three recorded attempts and that analysis show it out of reach (`out_of_reach` in `signoff/thicap.toml`). The start-up bench over 20 seeds (startup_seeds) prints, per seed, the time that z spends more than 200 mV, 100 to 200 mV and less than 100 mV from `ref` before it settles.

Two servo cases that no row holds yet are listed in `signoff/pending`. Over 10 seeds, z takes up to 277 us (ss_hot) to return within 10 mV of `ref` after a change from the high to the low range, while `out` settles within 20 us as the specification asks (design review SR-1). A power-up with ibias 300 us behind the supplies stopped on one of 20 seeds at ss_cold with a time step too small (SR-2).

The step bench reads the low pole from 1 mV steps and takes the ac pole again in the same deck. The step pole lies below the ac pole because the servo adds a slow tail to the step:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Step pole against ac pole, low range, schematic | -1.94 % | -2.88 % | -0.94 % | -5.18 % | -0.83 % |
| Same, extracted | -1.05 % | -1.83 % | -0.28 % | -1.70 % | -0.10 % |

![Response over the five corners, extracted](doc/response.png)

Above about 1 MHz the response levels off between -15 and -20 dB until about 20 MHz, and falls again above. Above the z pole the multiplier fades, and the buffer's output resistance of about 2.6 kOhm at tt, in series with C, then forms a divider with R1. The specification sets no stopband row, so the shelf gates nothing. The datasheet gives it at 1, 10 and 100 MHz, and the sampling rate behind the filter must keep its aliases where this attenuation is enough.

At 3.6 V the range inverters and switches see more than the 3.3 V gate-source maximum of the SG13G2 Process Specification (Sections 2.4 and 2.5), which `make soa` confirms with the kit's safe-operating-area check on. The supply range is the specification's, so this is stated here and no circuit change is made.

The IP has no clocked logic. The range pin's two inverters are transistors in `thicap_bias`, simulated with the rest of the filter, so there is no logic testbench, OpenROAD flow or logic fault.

## Layout

![Layout](doc/layout.png)

The whole filter is drawn by one Magic Tcl entry script, `layout/thicap.tcl`, which sources one helper file (`layout/lib.tcl`) and one short file per block, and writes `build/thicap.gds` and the LEF abstract `build/thicap.lef` (`make gds`). Devices sit at written coordinates and are wired on written tracks, and nothing searches for a path. The cell passes the kit's KLayout DRC and LVS under `signoff`, and it is 171.4 by 87.3 um, 14,958 um2 (own row area, thicap.area_um2 at most 15,000 um2), against 50,700 um2 for a plain 76 pF cap_cmim.

The filter is a carpet of its six MIM plates (the two halves of C, Cs, Cvc, Cz and Cf) over one field of devices, sketched with its block outlines and its area in `doc/floorplan.rst`. Every transistor and R1 lie beneath the plates or in the two corners that they leave free. About half of the devices lie under C, whose bottom plate is w, and the extracted THD, noise, peaking and overshoot rows judge that coupling.

- All NMOS share one substrate group and all PMOS with their body on vdd one well, each a row of 1 um fingers. The wells that the schematic keeps apart are groups of their own: the main and auxiliary pairs on their tails, each ABBA with dummies; the triode fingers and the replica side by side, the first finger's well on z and the second finger's and the replica's on `ref`; the charge dummy; the clamp on s; and the pre-filter.
- The servo's fine pairs take three rows each, with the single device in the middle of the 30 reference fingers and a dummy at each row end. The transconductor's mirror is ABBA in one row with dummies.
- C is two plates of 81.6 by 40.8 um in parallel, because one MIM may not exceed 5625 um2, with its top plate on `out`.
- R1 is an rppd serpentine of four segments with a dummy at each end.
- Each device brings drain, source and gate up to Metal4 tracks over its row, and Metal3 spines at written positions join the rows. Metal5 carries the bottom plates and the landings of the top plates.
- One guard ring runs around the whole cell, and every group has its own tie ring. The nodes that the benches probe or nodeset keep their names in the extracted netlist (xloop_z, s, xloop_vc, xloop_xservo_zf).

The plates' TopMetal1 covers 80.4 % of the cell (12,020 of 14,958 um2, measured by `doc/plot_layout.py`), above the kit's 70 % global maximum (TM1.d). A chip's global density averages it out, and the integrator must allow for it.

Two of the kit's rules are measured again by our own KLayout scripts on the drawn GDS (`layout/rules/latchup.py` for LU.b and `layout/rules/widespace.py` for the space beside wide metal), as the `layout_rules` bench of the drawn configuration, with rows that allow no violation. The farthest N+ point lies 13.1 um from a substrate tie. A third script (`layout/rules/lefbox.py`) compares the LEF abstract's box with the GDS bounding box, and the row lef_box allows no edge to differ by more than the 5 nm grid. Magic sizes the abstract from its paint, so the layout script sets it to also cover the ThickGateOx that the GDS grows 0.27 um past the guard ring.

The drawn configuration has no stability bench, because the stability bench opens the loops at internal ports of `thicap_loop`, which the flat extracted cell does not have. The loops' phase margins are held on the schematic, and on the extracted netlist through the peaking and overshoot rows.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | ref + signal | Filter input. DC from -100 mV to +100 mV about `ref` (a steady shunt current) leaves the low pole within its window. |
| out | output | follows `in` | Filter node, drives the PGA input (2 pF). |
| ref | input | vdd/2 | Mid-supply reference, 100 Ohm or less. Carries the replica current (2 uA) and the triode's signal current. |
| ibias | input | 10 uA | Reference current, sunk by the IP. |
| range | input | 0 or vdd | 0 selects the low range (100 kHz), 1 the high range (400 kHz). CMOS input, no pull. |
| vdd, vss | supply | 3.0 to 3.6 V | |

## Blocks

| Cell | Contents |
|---|---|
| thicap_gm | Main PMOS pair and the equal auxiliary pair, wells on their tails, one NMOS mirror for both, tails with the range switch |
| thicap_rtri | Triode PMOS from z to `ref` (well on z), and a short second finger switched break-before-make between vc and `ref` |
| thicap_buf | Common-source NMOS with a diode-connected PMOS load, gain -1 |
| thicap_bias | ibias diode and mirrors, the bp line, the diode-connected replica in its own ref-tied well, the capacitor on vc, and the two inverters that make hi and hi_b |
| thicap_servo | Pre-filter (triode PMOS on vc, about 1.36 pF), fine pairs of ratio 1:30 with tails steered by the range, fast pairs of ratio 1:700 on z, mirrors into the 4.5 pF integrator Cs (to `ref`), two long diode clamps on s, a charge dummy of the auxiliary pair's device and a leakage dummy on the down mirror |

The five leaf cells are xschem schematics in `xschem/`, netlisted by `make netlist`, with the reason for each size beside its device. The top level `netlist/thicap.spice` is hand-written SPICE with R1, C, Cz and the estimated wire loads, which the drawn configuration leaves out.

## Model

`model/thicap.sv` is a timed real-number SystemVerilog model of the filter with its source and load, for the chip's simulations. It solves the node equation of `out` with C, the buffer's output resistance, the multiplier as a cubic behind the z pole, and the servo (pre-filter, detector tables, mirror lag and integrator), and switches all of them with `range`. It runs in Icarus Verilog and in Verilator. Its parameters are read at run time from a file that the `model` bench (`model/bench.py`) writes at each corner from simulations of the leaf cells (`model/leaf.sp`, `model/leaf_dc.sp`) and of the kit's rppd and cap_cmim as drawn (`model/devices.sp`). The bench then compares the model's pole with the whole filter's, and runs the model's THD and dynamic range. `model/thicap_tb.sv` is the model's self-checking testbench, on parameter sets with known answers in `tests/cases/`.

## Use

```
make          # netlist the leaf cells, draw the GDS and judge every row at tt, with signoff/pending applied
make test     # the project's own tests, then signoff run on each configuration
```

`make records` (the model's THD against amplitude in both ranges at every corner, a long spectrum, and the transistors' THD at six amplitudes at tt and ss_cold), `make plots` (the datasheet's plots), `make crossing` (passives against typical transistors, and fast and hot at 3.0 V), `make soa` (3.6 V with the kit's safe-operating-area check) and `make dcsweep` (leaf-cell DC sweep at ss_cold) are runs made by hand. Their results are in the datasheet, `doc/design_notes.rst` and `doc/design_review.rst`. `make corners` and `make mismatch` print every bench at the outer corners, without and with mismatch, while designing.

The project needs these tools: ngspice 45 with OSDI, xschem, Magic, Icarus Verilog 13, Verilator 5, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy and pytest (and matplotlib for `make records` and `make plots`), Python with the klayout module, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. `make test`, which `.ci/run` runs, judges both configurations at once under `--release` and then prints the runs and seconds per run of every bench (`benches/runtimes.py`). On this tree `.ci/run` passed on a clean clone with an empty HOME in 1225 s on 8 cores, inside the 30 minutes that the specification aims at, but the previous tree took 2774 s with the same runs. The drawn configuration's ac runs (105, with 20 seeds at five corners) and its five step runs take most of that time, and `signoff/pending` lists it as not held with margin (ci_time). The drawn configuration ends SIGNOFF PASS under `--release`. The schematic configuration ends SIGNOFF OPEN under `--release`, because servo_supply_step_low stands on `signoff/pending` as out of reach.

## Documents

- `doc/datasheet.rst`: every row with its limit and worst figure, linearity, stopband, servo, model agreement and layout.
- `doc/design_review.rst`: review findings and the test or run that covers each.
- `doc/design_notes.rst`: failures met while designing, with cause and fix, and the crossing and safe-operating-area runs.
- `doc/attempts/`: records of the attempts on the servo rows that missed.
- `signoff/pending`: every row and part that is not met or not built yet.
