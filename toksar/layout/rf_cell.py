"""Layout of the 2W4R storage cell."""


def junctions(design):
    """Drain and source areas (um2) and perimeters (um) of each device, as drawn.

    Provisional: each end is a contacted diffusion 0.54 um long.
    """
    names = {"FN": "forward_n", "FP": "forward_p", "BN": "feedback_n", "BP": "feedback_p",
             "W0N": "write_n", "W0P": "write_p", "W1N": "write_n", "W1P": "write_p"}
    names |= {f"R{port}S": "read_select" for port in range(4)} | {f"R{port}D": "read_data" for port in range(4)}
    found = {}
    for name, role in names.items():
        width = design["device"][role]["w"]
        end = {"area": width * 0.54, "perimeter": 2 * (width + 0.54)}
        found[name] = {"ad": end["area"], "as": end["area"], "pd": end["perimeter"], "ps": end["perimeter"]}
    return found
