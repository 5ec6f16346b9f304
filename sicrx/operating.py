"""Operating-point windows that every whole-circuit bench checks before it measures."""

from sicrx.waves import MeasurementError

# vref sets the switches' overdrive; the output common mode comes from the TIA's own reference
VREF_WINDOW = (0.40, 0.50)
COMMON_MODE_WINDOW = (0.60, 1.00)


def check_operating_point(vref, common_modes, when="at time zero"):
    """Fail unless vref and every TIA output common mode lie inside their windows.

    common_modes maps a name (out_i, out_q) to its common-mode voltage.
    """
    low, high = VREF_WINDOW
    if not low <= vref <= high:
        raise MeasurementError(f"vref is {vref:.3f} V {when}, outside {low} to {high} V")
    low, high = COMMON_MODE_WINDOW
    for name, level in common_modes.items():
        if not low <= level <= high:
            raise MeasurementError(f"{name} common mode is {level:.3f} V {when}, outside {low} to {high} V")
