thicap datasheet
================

thicap is a first-order RC anti-alias low-pass filter for the front of a shunt current-sense channel on IHP SG13G2, built from sg13_hv devices only. R1 (20 kOhm rppd) feeds the filter node ``out``, and a 10 pF cap_cmim from ``out`` to an inverting buffer is multiplied electronically to C(1 + b), so the pole needs no large capacitor and no trim. The range pin sets b to about 6.4 (100 kHz) or about 0.7 (400 kHz). An offset servo holds the multiplier's node z at ``ref``, so that input DC of up to ±100 mV leaves the pole where it is.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or the model:

- extracted: ``signoff run signoff/thicap_layout.toml``, the netlist extracted from the drawn filter;
- schematic: ``signoff run signoff/thicap.toml``, the leaf schematics with estimated wire loads;
- model: the ``model`` bench of ``signoff run signoff/thicap.toml``, or ``make records``, the real-number model with its parameters from the leaf cells at the same corner;
- plots: ``make plots``, the ac bench on the extracted layout at each corner and over temperature.

The corners are tt (27 C, 3.3 V), ss at 3.0 V and ff at 3.6 V, each at -40 C (cold) and 125 C (hot), with the resistors and capacitors at their slow (wcs) or fast (bcs) corner with the transistors. Mismatch rows take 20 fixed seeds at each corner named. Every bench drives ``in`` through 1 kOhm and loads ``out`` with 2 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - Reference ``ref``
     - vdd/2 through 100 Ohm or less; carries the replica's 2 uA and the triode's signal current
   * - Bias ``ibias``
     - 10 uA, sunk by the IP
   * - Source and load
     - 1 kOhm source, 2 pF load (the PGA input)
   * - Input DC about ``ref``
     - -100 to +100 mV (a steady shunt current)
   * - ``range``
     - 0 for the low range (100 kHz), vdd for the high range (400 kHz); CMOS input, no pull

At 3.6 V the range inverters and switches see more than the 3.3 V gate-source maximum of the SG13G2 Process Specification (Rev. 1.2), Sections 2.4 and 2.5. The design notes (Gate stress at 3.6 V) list each device.

Performance
-----------

Each row is held at the five corners. The limit is the specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted, worst of five corners
     - Extracted, 20 seeds
     - Schematic, tt
   * - -3 dB frequency, low range
     - 70 to 135 kHz
     - 76.9 (ss_cold) to 120.1 kHz (ff_hot)
     - 92.2 to 96.2 kHz at tt, 75.3 to 122.4 kHz at the outer corners
     - 94.9 kHz
   * - -3 dB frequency, high range
     - 300 to 520 kHz
     - 318.3 (ss_cold) to 469.5 kHz (ff_hot)
     - 378.3 to 385.6 kHz at tt, 313.1 to 471.0 kHz at the outer corners
     - 385.6 kHz
   * - Passband peaking, low / high range
     - 1 dB or less
     - 0.095 dB (ff_cold) / 0.008 dB
     -
     - 0.055 / 0.004 dB
   * - Step overshoot, low / high range
     - 10 % or less
     - 2.2 % (ss_cold) / 0.1 %
     -
     - 1.4 / 0.1 %
   * - THD, 10 kHz, 20 mVpp, low range
     - -40 dBc or better
     - -55.6 dBc (ff_cold)
     - -60.1 to -53.1 dBc at ff_cold and ss_cold
     - -56.7 dBc
   * - Output noise, 1 kHz to 1 MHz, low range, by .noise
     - 80 uVrms or less
     - 38.7 uVrms (ss_hot)
     -
     - 30.5 uVrms
   * - Settling to 1 mV after a range change, input at mid-supply
     - 20 us or less
     - 1.87 us (ss_hot)
     -
     - 0.80 us
   * - Supply current, low / high range
     - 0.6 mA or less at tt
     -
     -
     - 0.233 / 0.220 mA

The supply current at the corner that draws most, ff_cold at 3.6 V, is 0.411 mA in the low range (schematic, toggle bench).

The schematic also holds the pole read from 1 mV steps (93.0 kHz at tt against 90 to 110 kHz, and 75.2 and 317.5 kHz at ss_cold against 70 to 135 and 300 to 520 kHz) and the phase margin of the multiplier loop (85.3 deg at ff_cold in the low range; in the high range its loop gain stays below one). The servo adds a slow tail to the step, so the step pole lies below the ac pole, which the step bench takes again in the same deck (schematic and extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Step pole against ac pole, low range
     - -1.94 %
     - -2.88 %
     - -0.94 %
     - -5.18 %
     - -0.83 %
   * - Same, extracted
     - -1.05 %
     - -1.83 %
     - -0.28 %
     - -1.70 %
     - -0.10 %

Supply rejection
----------------

The ac bench drives ``vdd`` with 1 V of ac while ``ref`` is held by its own source, and reads ``out`` (schematic). The rejection is good at low frequency, where the whole filter follows ``ref``, and falls above the pole, because ``w`` follows ``vdd`` through the buffer's diode-connected PMOS and C couples it into ``out``. No row of the specification covers it. A quiet supply for the buffer is left for later work.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz, low / high
     - 100 kHz, low / high
     - 1 MHz, low / high
     - Worst above 1 MHz, low / high
   * - tt
     - -57.5 / -57.6 dB
     - -20.8 / -17.9 dB
     - -15.1 / -6.4 dB
     - -1.8 / -2.7 dB
   * - ss_cold
     - -56.0 / -56.0 dB
     - -20.2 / -16.4 dB
     - -15.3 / -6.2 dB
     - -1.6 / -2.6 dB
   * - ss_hot
     - -55.7 / -55.8 dB
     - -19.5 / -16.2 dB
     - -13.0 / -5.9 dB
     - -2.3 / -3.1 dB
   * - ff_cold
     - -59.4 / -59.4 dB
     - -22.2 / -19.6 dB
     - -16.9 / -7.1 dB
     - -1.5 / -2.6 dB
   * - ff_hot
     - -59.1 / -59.2 dB
     - -21.4 / -19.4 dB
     - -14.4 / -6.5 dB
     - -2.2 / -3.1 dB

Pole against corner and temperature
-----------------------------------

.. image:: pole.png

Plots run, extracted, with each process corner's supply and passives swept over temperature. The pole rises with temperature, because rppd does (170 ppm/K) and the buffer's gain falls, so it is lowest at ss_cold and highest at ff_hot.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
   * - tt, low / high (kHz)
     - 88.7 / 375.2
     - 92.0 / 381.2
     - 94.0 / 384.1
     - 97.8 / 387.6
     - 100.1 / 388.3
   * - ss, low / high (kHz)
     - 76.9 / 318.3
     - 78.8 / 321.4
     - 80.1 / 322.9
     - 82.5 / 324.3
     - 84.1 / 324.3
   * - ff, low / high (kHz)
     - 103.7 / 447.5
     - 108.8 / 457.2
     - 111.7 / 461.9
     - 116.9 / 467.8
     - 120.1 / 469.5

Response and stopband shelf
---------------------------

.. image:: response.png

Plots run, extracted (the plot), and the ac bench on the extracted layout at the five corners (the table below, CI). Above the z pole (1.0 to 1.7 MHz in the low range over the corners) the multiplication fades, and the buffer's output resistance (1.7 to 4.5 kOhm, 2.6 kOhm at tt) in series with C forms a divider with R1. Both figures are from the leaf-cell .ac of the model bench. The response therefore levels off from about 1 MHz to 20 MHz and falls again above, as C's impedance drops under that resistance. The specification sets no stopband row. The sampling rate behind the filter must place its aliases where this attenuation is enough.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Low range, five corners
     - High range, five corners
   * - 1 MHz
     - -14.8 (ff_hot) to -18.8 dB
     - -7.2 (ff_hot) to -10.1 dB
   * - 10 MHz
     - -16.4 (ss_hot) to -19.1 dB
     - -17.4 (ss_hot) to -20.1 dB
   * - 100 MHz
     - -30.7 (ff_hot) to -32.2 dB
     - -30.7 (ff_hot) to -32.1 dB

Linearity and dynamic range
---------------------------

.. image:: thd.png

THD of harmonics 2 to 10 against the amplitude of a 10 kHz input. The lines are the model at each corner in both ranges, and the markers the transistors (schematic thd bench at tt and ss_cold), all from ``make records``. The model takes its cubic from a ±20 mV fit of the leaf cells, so it holds to some 40 mVpp and grows less certain above. Its high-range curves reach -40 dBc only at 0.60 to 1.03 Vpp, far outside the fit, and they are not a rating.

The model's servo carries the pre-filter's pole, the detectors' law and their mirrors' lag from the leaf cells, and its THD at 20 mVpp is within -0.11 to +0.50 dB of the transistors' at the five corners (model_thd_gap_low, model bench). At 30 and 50 mVpp it reads 1.6 to 4.8 dB worse than the transistors at ss_cold and ff_cold, so the model's largest input at -40 dBc is a lower bound. We rate the filter by the transistors.

.. list-table::
   :header-rows: 1

   * - Figure, low range
     - tt
     - ss_cold
     - Worst of five corners
   * - THD at 20 mVpp, transistors (schematic)
     - -56.7 dBc
     - -55.7 dBc
     - -53.6 dBc (ff_cold); extracted -55.6 dBc
   * - THD at 20 mVpp with 100 mV of input DC above / below ``ref`` (schematic)
     - -54.1 / -67.4 dBc
     - -52.1 / -67.7 dBc
     - -52.1 dBc (ss_cold, above)
   * - THD at 20 mVpp, model
     - -56.8 dBc
     - -55.3 dBc
     - -53.7 dBc (ff_cold)
   * - Largest input at -40 dBc, transistors (the largest schematic check point of ``make records`` that meets -40 dBc, so a lower bound)
     - at least 64.4 mVpp
     - at least 50 mVpp
     - not run at the other corners
   * - Largest input at -40 dBc, model (model bench)
     - 59.0 mVpp
     - 42.7 mVpp
     - 35.3 mVpp (ff_cold)
   * - Integrated noise, 1 kHz to 1 MHz (schematic .noise)
     - 30.5 uVrms
     - 26.1 uVrms
     - 38.9 uVrms (ss_hot)
   * - Dynamic range, largest input at -40 dBc against that noise, transistors
     - at least 57.4 dB
     - at least 56.6 dB
     -
   * - Dynamic range, model (stretch row model_dynamic_range, 52 dB)
     - 56.7 dB
     - 55.3 dB
     - 54.1 dB (ff_cold)

The check points of ``make records``, transistors (schematic thd bench) against the model at the same corner and amplitude, low range:

.. list-table::
   :header-rows: 1

   * - Input
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
   * - 20 mVpp
     - -56.7 dBc
     - -55.9 dBc
     - -55.7 dBc
     - -54.6 dBc
   * - 30 mVpp
     - -52.6 dBc
     - -51.8 dBc
     - -50.9 dBc
     - -49.3 dBc
   * - 40 mVpp
     - -49.2 dBc
     - -48.0 dBc
     - -45.8 dBc
     - -41.9 dBc
   * - 50 mVpp
     - -46.0 dBc
     - -43.2 dBc
     - -41.3 dBc
     - -36.6 dBc
   * - 64.4 mVpp
     - -41.9 dBc
     - -39.9 dBc
     - -37.8 dBc
     - -37.6 dBc
   * - 111.4 mVpp
     - -37.8 dBc
     - -39.2 dBc
     - -37.1 dBc
     - -37.8 dBc

The model runs 0.8 to 4.7 dB worse than the transistors from 20 to 50 mVpp, most at 40 and 50 mVpp at ss_cold, so its largest input at -40 dBc is a lower bound. The two meet near 64 mVpp, where the multiplier's own cubic dominates. The transistors cross -40 dBc between 64.4 and 111.4 mVpp at tt and between 50 and 64.4 mVpp at ss_cold, where their THD rises steeply, and 80 mVpp at tt already misses it at -39.2 dBc (schematic thd bench, ``signoff sim signoff/thicap.toml thd --corner tt --samples 0 --at amp_vpp=80m``).

The THD stretch row (model_thd_low, -46 dBc on the model) prints -53.7 dBc at ff_cold and is met on the model, and the transistors reach -53.6 dBc there. The dynamic range stretch row (52 dB) is met on the model at every corner (54.1 dB at worst, ff_cold), and the transistors at tt and ss_cold reach it by at least 5.4 and 4.6 dB.

.. image:: spectrum.png

Long spectrum of the model at tt in the low range, 20 mVpp at 10 kHz over 200 periods (``make records``, whole periods, rectangular window): HD2 -55.9 dBc, HD3 -84.1 dBc, THD -55.9 dBc. The floor near DC is the servo still settling during the record.

Offset servo
------------

The servo's rows are the project's own, each run from a real state (schematic unless named).

.. list-table::
   :header-rows: 1

   * - Case
     - Limit
     - Worst
     - Status
   * - THD at 10 kHz, 20 mVpp, low range
     - -50 dBc
     - -53.6 dBc (ff_cold); extracted -55.6 dBc
     - met
   * - Same with 100 mV of input DC above and below ``ref``
     - -40 dBc
     - -52.1 dBc (ss_cold, above)
     - met
   * - Same over 20 seeds at ff_cold and ss_cold, extracted
     - -40 dBc
     - -53.1 dBc (ff_cold); -60.1 to -53.1 dBc over 40 runs
     - met
   * - Low pole with 100 mV of input DC below and above ``ref``
     - 70 to 135 kHz
     - 86.2 to 128.4 kHz
     - met
   * - z - ``ref`` at the operating point, 0 and ±100 mV of input DC
     - ±10 mV
     - 2.3 mV (ff_hot)
     - met
   * - Same over 20 seeds at tt
     - ±10 mV
     - -6.0 to 3.7 mV
     - met
   * - Same over 20 seeds at the four outer corners, both ranges and ±100 mV of input DC
     - ±10 mV
     - -7.3 to 7.2 mV; extracted -7.4 to 7.1 mV
     - met
   * - Power-up from zero, low range, until z stays within 10 mV
     - 500 us
     - 279 us (ss_cold)
     - met
   * - Same with ±100 mV of input DC
     - 500 us
     - 329 us (ss_cold)
     - met
   * - Same over 20 seeds at ss_cold and ss_hot, 0 and ±100 mV of input DC
     - 500 us
     - 371 us (ss_cold, -100 mV)
     - met
   * - Same, high range, largest z - ``ref`` 0.5 to 2 ms after power-up
     - 10 mV
     - 0.9 mV (ss_hot)
     - met
   * - Release of a 5 ms overload at ±150 mV, low range, until z stays within 10 mV
     - 1000 us
     - 232 us (ss_cold)
     - met
   * - Same, high range, largest z - ``ref`` 1 to 2 ms after release
     - 10 mV
     - 0.3 mV (ss_hot)
     - met
   * - Supply step of -0.3 V and back with 1 us edges, largest z - ``ref``, low / high range
     - 20 mV
     - 29.6 mV (ff_cold) / 5.6 mV
     - low range out of reach
   * - Range change with ±40 mV of input DC, until z stays within 10 mV
     - 20 us
     - 0.80 us (ff_hot)
     - met
   * - Phase margin of the servo loop, low / high range
     - 45 deg
     - 76.6 / 80.5 deg (ff_cold)
     - met

The servo crosses over at 1.38 kHz in the low range and 1.25 kHz in the high range at tt, and at 0.84 to 1.87 kHz over the corners (stability bench). Its fine pairs sit behind a pre-filter near 7.3 kHz at tt, and their tails are steered with the range, so the loop gain is nearly the same in both ranges. The supply-step row is set by the bench's 2 pF load to ground, which makes ``out`` lag ``ref`` through R1 while the supply moves. z follows that lag with gain b. Three recorded attempts and the analysis show it out of reach with this capacitor and load (design notes, Supply step with a grounded load).

Over 10 seeds, z takes up to 277 us at ss_hot (242 us at tt) to return within 10 mV of ``ref`` after a change from the high to the low range, with peaks of 79 to 95 mV, while ``out`` meets the specification's 20 us (design review SR-1). No row holds this yet, and ``signoff/pending`` lists it.

Model
-----

``model/thicap.sv`` is a timed real-number SystemVerilog model of the filter with its source and load, for the chip's simulations. It runs in Icarus Verilog and in Verilator with identical figures. At each corner its parameters come from the leaf cells (a DC sweep with a cubic fit at 0 and ±100 mV of input DC, an .ac for the z pole, C_x, r_o and the servo node, sweeps of the servo's detectors against z and against the pre-filter's output, the pre-filter's pole and the lag of the detector mirrors) and from the kit's rppd and cap_cmim as drawn. Nothing is taken from the whole filter's response. The model bench then compares the model's -3 dB point with the transistors' (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors, low / high range
     - Same, low range, +100 / -100 mV of input DC
   * - tt
     - -0.32 % / +0.47 %
     - -0.34 % / -0.34 %
   * - ss_cold
     - -0.43 % / +0.38 %
     - -0.38 % / -0.40 %
   * - ss_hot
     - -0.27 % / +0.45 %
     - -0.26 % / -0.29 %
   * - ff_cold
     - -0.22 % / +0.45 %
     - -0.19 % / -0.23 %
   * - ff_hot
     - -0.05 % / +0.57 %
     - -0.01 % / -0.12 %

The limit of model_pole_low and model_pole_high is ±5 % at every corner. With R1 drawn at half length in the top-level netlist (the planted fault), the filter's pole moves and the model's does not, and model_pole_low reads -44.4 % at ss_cold (faults check of the schematic run, CI).

Layout
------

.. image:: layout.png

The drawn filter is 171.4 by 87.3 um, 14,958 um2 (own row area, thicap.area_um2, extracted run), against 50,700 um2 for a plain 76 pF cap_cmim. Its six plates form one carpet, and every transistor and R1 lie beneath them (``doc/floorplan.rst``). It passes the kit's KLayout DRC and LVS, and a LEF abstract written by Magic passes the lef check (extracted run). Our own KLayout scripts measure two of the kit's rules again and the abstract's box (extracted run, bench layout_rules):

- LU.b: no N+ area in the p-well lies over 20 um from a substrate tie. The farthest point is 13.1 um from one.
- Wide-metal spacing (M1.e, Mn.e, Mn.f, TM2.bR): no violation.
- The abstract's box is the GDS bounding box, (0, -0.2) to (171.4, 87.07) um, with ThickGateOx along the top of the guard ring at its edge. Each edge matches within the 5 nm grid (own row lef_box, 0 um).

For integration: the plates' TopMetal1 covers 80.4 % of the cell (12,020 of 14,958 um2, ``doc/plot_layout.py`` on the drawn GDS), above the kit's 70 % global maximum (TM1.d), which the chip's global density must average out. The cell uses Metal1 to TopMetal1, and its pins are on Metal3 (LEF abstract, ``build/thicap.lef`` from ``make gds``).
