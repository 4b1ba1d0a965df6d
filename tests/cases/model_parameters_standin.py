import math


def model_parameters(values, load_farads):
    """One pole at gm1/Cm1, a pair that falls with the load and zeros far above."""
    crossing_hz = values["gm1"] / (2 * math.pi * values["cm1"])
    pair_hz = math.sqrt(values["gm_eff"] * values["gmb"] / (load_farads * values["cm1"])) / (2 * math.pi)
    return {
        "a0": values["a0"],
        "fp1_hz": crossing_hz / values["a0"],
        "fn_hz": pair_hz,
        "zeta": values["zeta"],
        "fz1_hz": 1e9,
        "fz2_hz": 1e9,
        "slew_up_v_per_us": values["slew_v_per_us"],
        "slew_down_v_per_us": values["slew_v_per_us"],
        "offset_v": 0.0,
    }
