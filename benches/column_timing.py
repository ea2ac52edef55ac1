"""Timeline of the column bench, shared by its clock generator and its measurement."""

US = 1e-6

# power-up and trim
RAMP = 10 * US
RESET_RELEASE = 15 * US
TRIM_START = 20 * US
TRIM_CLOCK_FIRST = 25 * US
TRIM_CLOCK_PERIOD = 25 * US
TRIM_CLOCK_COUNT = 8
TRIM_END = TRIM_CLOCK_FIRST + (TRIM_CLOCK_COUNT - 1) * TRIM_CLOCK_PERIOD
CODE_CAPTURE = 215 * US

# reads
READ_START = 225 * US
ROW = 10 * US
SEL_RISE, SEL_FALL = 0.0, 7.5 * US
SHS_RISE, SHS_FALL = 0.0, 3.0 * US
RST_RISE, RST_FALL = 3.2 * US, 4.2 * US
SHR_RISE, SHR_FALL = 4.2 * US, 7.2 * US
EXPOSE_START, EXPOSE_END = 7.4 * US, 9.9 * US
# the line's settling after sel rises, where the column bench holds its time step fine
PACE_SPAN = 1.3 * US
# from just before sel falls to just before the next row: the one-shot and the exposure, after the
# samples are held, where the column bench relaxes its truncation error
QUIET = (SEL_FALL - 0.05 * US, ROW - 0.05 * US)
# sink current of a read, averaged late in the signal sample when the line has settled
SINK_WINDOW = (2.5 * US, 2.95 * US)
# The photodiode's 20 fF and about 7 fF of follower gate and reset-device junction: the drop per
# charge seen on pd in the column bench at typical and slow_cold.
PD_NODE_CAP = 27e-15
# The soft reset leaves its lag in the first frame after a step, and the second frame already
# holds within 0.2 mV of the third, so two frames an exposure give the steady state. The dark
# exposure comes first, after the pixel's first reset since power-up, and takes one frame more.
FRAMES = 2
DARK_FRAMES = 3
EXPOSURES_MV = [0, 200, 400, 600, 750, 850, 950, 1050, 1150]
DARK_MV = 0
MID_MV = 200


def exposure_sequence():
    """Exposure of each frame, in order."""
    return [mv for mv in EXPOSURES_MV for _ in range(DARK_FRAMES if mv == DARK_MV else FRAMES)]


# power cycle with the stored code selected
POWER_DOWN = READ_START + (1 + len(exposure_sequence())) * ROW
POWER_OFF = 5 * US
POWER_UP = POWER_DOWN + RAMP + POWER_OFF
STORED_READ = POWER_UP + RAMP + 10 * US
STOP = STORED_READ + ROW

EDGE = 5e-9


def read_rows():
    """(start, exposure read, exposure made) of each row; each row reads what the one before exposed."""
    sequence = exposure_sequence()
    rows = []
    for index in range(len(sequence) + 1):
        read = sequence[index - 1] if index else None
        made = sequence[index] if index < len(sequence) else DARK_MV
        rows.append((READ_START + index * ROW, read, made))
    return rows


def photocurrent(millivolts):
    """Photocurrent that drops the photodiode by millivolts over the exposure window."""
    return millivolts * 1e-3 * PD_NODE_CAP / (EXPOSE_END - EXPOSE_START)
