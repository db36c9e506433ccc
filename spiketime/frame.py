"""Frame timing and transfer constants."""

CLOCK_PERIOD = 25e-9
FRAME_CLOCKS = 80
ENTRIES = 32
SLOPE = 0.25e6
INPUT_LOW = 0.8
INPUT_HIGH = 1.2
STEP_INPUT = (INPUT_HIGH - INPUT_LOW) / ENTRIES
TAP_STEP = (INPUT_HIGH - INPUT_LOW) / (ENTRIES - 1)
HALF_TAP = TAP_STEP / 2

# Five step centres of the unit and model benches, both steep ends included
POINTS = (0, 8, 16, 23, 31)

# Frame clocks
ARM_FALL = 68
PHI_SAMPLE_RISE = 69
PHI_RAMP_RISE = 74
TRACK_RISE = 75
ARM_RISE = 77
TRACK_FALL = 78


def tap_voltage(entry, bottom=INPUT_LOW, top=INPUT_HIGH):
    """Ladder tap voltage of a table entry."""
    if not 0 <= entry < ENTRIES:
        raise ValueError(f"entry {entry} is outside 0..{ENTRIES - 1}")
    return bottom + entry * (top - bottom) / (ENTRIES - 1)


def step_centre(step):
    """Input voltage at the centre of table step k."""
    if not 0 <= step < ENTRIES:
        raise ValueError(f"step {step} is outside 0..{ENTRIES - 1}")
    return INPUT_LOW + (step + 0.5) * STEP_INPUT


def step_of_input(vin):
    """Table step in which the ideal ramp crosses vin."""
    step = int((vin - INPUT_LOW) // STEP_INPUT)
    return min(max(step, 0), ENTRIES - 1)


def ideal_opening(t0, vin):
    """Ideal switch opening for input vin, with t0 at clock 0."""
    return t0 + (vin - INPUT_LOW) / SLOPE
