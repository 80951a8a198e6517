DESIGN_PARAMETERS = {
    "ib_ratio": 1 / 64,
    "n_offset": 28,
    "v_ibias": 0.7,
    "i_ibias": 20e-9,
    "n_ibias": 2.6,
    "r_unit": 1 / 7.2,
    "r_g": 1.25,
    "r_q": 0.625,
    "r_na": 5 / 7.2,
    "r_fba": 6 / 7.2,
    "r_pb": 2 / 7.2,
    "r_fab": 4 / 7.2,
    "r_lb": 0,
    "k": 8,
    "c_a": 12e-12,
    "c_b": 12e-12,
    "n_conv": 5,
    "r_in": 12 / 7.2,
    "v_x": 0.55,
    "r_x": 1e6,
    "f_conv": 50e3,
    "r_o": 2.5,
    "r_oc": 4 / 7.2,
    "i_dd0": 40e-9,
    "r_dd": 10,
}

PORTS = "VDD VSS IIN IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT"


def model_subckt(parameters: dict, osdi_model_name="wailog_va") -> str:
    missing = sorted(set(DESIGN_PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(DESIGN_PARAMETERS))
    if missing or unknown:
        raise ValueError(f"model parameters missing: {missing or 'none'}, unknown: {unknown or 'none'}")

    values = " ".join(f"{name}={float(parameters[name]):.9g}" for name in DESIGN_PARAMETERS)
    lines = [
        f".model {osdi_model_name} wailog_channel {values}",
        f".subckt wailog_channel {PORTS}",
        f"N1 {PORTS} {osdi_model_name}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
