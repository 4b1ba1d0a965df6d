import math

LOAD_RESISTANCE = 20e3

# the supply at which the model counts its release delay; the bias run measures from the same level
VDD_ON_V = 1.55

# what the open-loop testbench takes: the loop without the divider, the supply or the release
LOOP_PARAMETERS = ("a0", "fp1_hz", "ff_hz", "fn_hz", "zeta", "fz1_hz", "fz2_hz", "slew_up_v_per_us",
                   "slew_down_v_per_us")


def parallel(first, second):
    return first * second / (first + second)


def model_parameters(values, load):
    """Poles, zeros, gain, slew, offset, feedback and release of the model for one load capacitance, from the
    blocks' values."""
    gm1, cm1, gmb = values["gm1"], values["cm1"], values["gmb"]
    gm2, r2, gma, ra, cm2 = values["gm2"], values["r2"], values["gma"], values["ra"], values["cm2"]
    gm3, gmf, c1 = values["gm3"], values["gmf"], values["c1"]

    # dc gain of the three stages into the line
    line = parallel(LOAD_RESISTANCE, 1 / values["g_out"])
    a0 = gm1 * values["r1"] * (gm2 * r2 * gm3 + gmf) * line

    # one-pole crossing and the DACRNM relations, equations 2 and 5 to 7
    gbw = gm1 / cm1
    a_ac = (gm2 + gma) * parallel(ra, r2)
    z1 = 3 * gmb / (2 * cm1)
    z2 = gm2 / ((a_ac + 1) * cm2)
    linear = (a_ac + 1) * cm2 / gm2
    square = cm2 * load * c1 / (gm2 * gm3 * cm1)
    natural = 1 / math.sqrt(square)

    return {
        "a0": a0,
        "fp1_hz": gbw / a0 / (2 * math.pi),
        "ff_hz": values["fold_pole_hz"],
        "fn_hz": natural / (2 * math.pi),
        "zeta": linear * natural / 2,
        "fz1_hz": z1 / (2 * math.pi),
        "fz2_hz": z2 / (2 * math.pi),
        "slew_up_v_per_us": values["slew_current_up"] / cm1 * 1e-6,
        "slew_down_v_per_us": values["slew_current_down"] / cm1 * 1e-6,
        "offset_v": values["offset"],
        "r_unit_ohm": values["r_unit"],
        "r_switch_ohm": values["r_switch"],
        "c_lead_f": values["c_lead"],
        "c_fb_f": values["c_fb_divider"] + values["c_inn"],
        "enable_delay_us": values["enable_delay_us"],
        "supply_delay_us": values["supply_delay_us"],
        "vdd_on_v": VDD_ON_V,
    }
