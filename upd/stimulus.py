# the kit's 7 by 7 index values (TIMING_DELAY_7x7ds1), so that every table compares with the kit's point by point
TRANSITIONS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
COMPARISON = (1, 1)

DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

REFERENCE_STEP_PS = 5
START_NS = 0.1
SETTLE_NS = 10.0
TAIL_NS = 0.1


def ramp_ns(transition_ns):
    # the index is the 20% to 80% time of a straight ramp
    return transition_ns / (SLEW_HIGH - SLEW_LOW)


def window(transition_ns, lead_ns=0.0):
    """Start of the first edge, start of the second edge and the end of a point's transient, in ns; lead_ns
    delays the first edge after the start."""
    ramp = ramp_ns(transition_ns)
    first = START_NS + lead_ns
    second = first + ramp + SETTLE_NS
    return first, second, second + ramp + SETTLE_NS


def comparison_point():
    """The input transition (ns) and load (pF) at which cells are compared and the benches run."""
    return TRANSITIONS_NS[COMPARISON[0]], LOADS_PF[COMPARISON[1]]
