#!/usr/bin/env python3
import sys
from pathlib import Path

# KNOWN-ANSWER RC
# R = r_s + r1 = 10 kOhm. Low range C*(1 + a1) = 100 pF, pole 159.155 kHz.
# High range C*(1 + a1) + c_l + c_x = 20 pF, pole 795.775 kHz. The z pole
# and the servo's two poles sit far above the step rate, r_o is zero and the
# servo draws no current.
POINTS = 51


def table(range_name, part, siemens=0.0):
    return {f"{range_name}.{part}.i{index:02d}": siemens * (-0.25 + 0.01 * index) for index in range(POINTS)}


RC = {
    "r_s": 1000, "r1": 9000, "c": 10e-12, "c_l": 0,
    "low.a1": 9, "low.a2": 0, "low.a3": 0, "low.w0": 1.65, "low.r_o": 0, "low.f_z": 1e12, "low.c_x": 0,
    "low.g_z": 9, "low.k_g": -1, "low.c_s": 4.5e-12, "low.c_zs": 0, "low.f_pre": 1e12, "low.f_mirror": 1e12,
    "low.a1_p100": 9, "low.a2_p100": 0, "low.a3_p100": 0, "low.a1_m100": 9, "low.a2_m100": 0, "low.a3_m100": 0,
    "high.a1": 0.5, "high.a2": 0, "high.a3": 0, "high.w0": 1.65, "high.r_o": 0, "high.f_z": 1e12,
    "high.c_x": 5e-12, "high.g_z": 0.5, "high.k_g": -1, "high.c_s": 4.5e-12, "high.c_zs": 0,
    "high.f_pre": 1e12, "high.f_mirror": 1e12,
    "high.a1_p100": 0.5, "high.a2_p100": 0, "high.a3_p100": 0,
    "high.a1_m100": 0.5, "high.a2_m100": 0, "high.a3_m100": 0,
    **table("low", "fine"), **table("low", "fast"), **table("high", "fine"), **table("high", "fast"),
}

# LINEAR SERVO
# 10 nS over one table, so that with g_z = 4.5 and k_g = -1 a step of input
# DC is taken up by s with a time constant of C_s/(10 nS * 4.5) = 100 us. A
# pole of 1591.55 Hz, 100 us too, in front of that table makes the step
# second order with a damping of 0.5: the pre-filter in front of the fine
# table, or the mirrors in front of either.
POLE = 1591.549431
SERVO = {**RC, "low.g_z": 4.5, "low.f_pre": POLE}
SERVO_FAST = {**SERVO, **table("low", "fast", 10e-9)}
SERVO_FINE = {**SERVO, **table("low", "fine", 10e-9)}
SERVO_MIRROR = {**SERVO_FAST, "low.f_mirror": POLE}


def write(path, header, table):
    lines = [f"# {line}" for line in header] + [f"{name} {value:.10g}" for name, value in table.items()]
    path.write_text("\n".join(lines) + "\n")


def main(folder):
    generator = "written by tests/cases/write_model_cases.py"
    write(folder / "model_rc.params", ["Known-answer RC of the thicap model, " + generator], RC)
    write(folder / "model_a2_plus.params", ["The known-answer RC with A2 = +20 /V in the low range, " + generator],
          {**RC, "low.a2": 20})
    write(folder / "model_a2_minus.params", ["The known-answer RC with A2 = -20 /V in the low range, " + generator],
          {**RC, "low.a2": -20})
    write(folder / "model_ro.params", ["The known-answer RC with r_o = 100 kOhm in the low range, " + generator],
          {**RC, "low.r_o": 100e3})
    write(folder / "model_fz.params", ["The known-answer RC with the z pole at 1 MHz in the low range, " + generator],
          {**RC, "low.f_z": 1e6})
    write(folder / "model_a3_plus.params", ["The known-answer RC with A3 = +1000 /V2 in the low range, " + generator],
          {**RC, "low.a3": 1000})
    write(folder / "model_a3_minus.params", ["The known-answer RC with A3 = -1000 /V2 in the low range, " + generator],
          {**RC, "low.a3": -1000})
    write(folder / "model_dc.params", ["The known-answer RC with A1 = 4 at +100 mV and 19 at -100 mV of input DC, "
                                       + generator], {**RC, "low.a1_p100": 4, "low.a1_m100": 19})
    write(folder / "model_servo.params", ["The known-answer RC with a linear 10 nS fast detector table and a 100 us "
                                          "pre-filter, " + generator], SERVO_FAST)
    write(folder / "model_servo_fine.params", ["The known-answer RC with a linear 10 nS fine detector table behind a "
                                               "100 us pre-filter, " + generator], SERVO_FINE)
    write(folder / "model_servo_mirror.params", ["The known-answer RC with a linear 10 nS fast detector table behind "
                                                 "a 100 us mirror lag, " + generator], SERVO_MIRROR)
    write(folder / "model_coupling.params", ["The known-answer RC with C_zs = C_s/10 and g_z = 4.5 in the low range, "
                                             + generator], {**RC, "low.g_z": 4.5, "low.c_zs": 0.45e-12})
    write(folder / "model_missing.params", ["The known-answer RC without high.f_z, " + generator],
          {name: value for name, value in RC.items() if name != "high.f_z"})
    write(folder / "model_missing_prefilter.params", ["The known-answer RC without low.f_pre, " + generator],
          {name: value for name, value in RC.items() if name != "low.f_pre"})
    write(folder / "model_missing_mirror.params", ["The known-answer RC without high.f_mirror, " + generator],
          {name: value for name, value in RC.items() if name != "high.f_mirror"})
    write(folder / "model_missing_table.params", ["The known-answer RC without high.fast.i50, " + generator],
          {name: value for name, value in RC.items() if name != "high.fast.i50"})
    (folder / "model_garbled.params").write_text("# A value with a unit suffix, " + generator + "\nr_s 1k\n")
    garbled = folder / "model_garbled_table.params"
    write(garbled, ["The known-answer RC with a unit on a fine table point, " + generator], RC)
    garbled.write_text(garbled.read_text().replace("\nlow.fine.i50 0\n", "\nlow.fine.i50 2.5nA\n"))
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent))
