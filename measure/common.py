import os


def supply(value):
    """Supply voltage from --vdd, else from SIGNOFF_VDD."""
    if value is None:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not 0 < value < 10:
        raise ValueError(f"supply voltage {value} V is out of range")
    return value
