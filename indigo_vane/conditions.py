# ============================================================================
# conditions.py  supply and temperature of a bench run, checked
# ============================================================================
import argparse
import math
import sys

VDD_RANGE  = (1.62, 1.98)
TEMP_RANGE = (-40.0, 105.0)
ABSOLUTE_ZERO_C = -273.15


class ConditionError(ValueError):
    pass


def number(name, text, unit):
    try:
        value = float(text)
    except ValueError:
        raise ConditionError(f"{name}={text} is not a number of {unit}") from None
    if not math.isfinite(value):
        raise ConditionError(f"{name}={text} is not a number of {unit}")
    return value


def check(vdd=None, temp=None):
    """Warnings for a supply or temperature outside the datasheet's; ConditionError for one that can't be simulated."""
    warnings = []
    if vdd not in (None, ""):
        value = number("VDD", vdd, "volts")
        if value <= 0:
            raise ConditionError(f"VDD={vdd} V can't be simulated, the supply must be above 0 V")
        if not VDD_RANGE[0] <= value <= VDD_RANGE[1]:
            warnings.append(f"VDD={vdd} V is outside the datasheet's {VDD_RANGE[0]} to {VDD_RANGE[1]} V, "
                            "so the figures lie outside its conditions")
    if temp not in (None, ""):
        value = number("TEMP", temp, "degrees C")
        if value < ABSOLUTE_ZERO_C:
            raise ConditionError(f"TEMP={temp} C can't be simulated, it is below absolute zero ({ABSOLUTE_ZERO_C} C)")
        if not TEMP_RANGE[0] <= value <= TEMP_RANGE[1]:
            warnings.append(f"TEMP={temp} C is outside the datasheet's {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C, "
                            "so the figures lie outside its conditions")
    return warnings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the supply and temperature of a bench run.")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    arguments = parser.parse_args(argv)
    try:
        for warning in check(arguments.vdd, arguments.temp):
            print(f"warning: {warning}", file=sys.stderr)
    except ConditionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
