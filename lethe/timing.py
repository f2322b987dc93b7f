"""Row timing of the channel, as bench stimuli in place of the sequencer.

The same cycles as the sequencer: 10 MHz, 100 cycles a row. A blanking row
holds dac_rst from cycle 0 through 98 with code 0; a pixel row latches its code
at cycle 0, biases the pixel over cycles 1 to 94, resets over 0 to 9 and 94 to
99. buf_en covers the read slot, cycles 95 to 97.

The S/H is a ping-pong of two sample capacitors, A and B. A pixel row's own side
is the one that sel (high: the buffer reads A) does not select at the row's
start; its sample switch (smp_a or smp_b) is closed over cycles 0 to 92 and
opens at 93, the sample instant, and the other side's stays open. sel flips to
the row's own side at cycle 84 and keeps it through blanking rows and idle
time. So the first pixel row after the reset state uses A, the next B, and so
on, whatever blanking or idle rows lie between them.
"""

PERIOD = 100e-9
ROW = 100
EDGE = 1e-9
FOREVER = 10 ** 8
OWN_SAMPLE = (0, 92)  # cycles over which a pixel row's own sample switch is closed
SELECT = 84           # cycle at which sel flips to the pixel row's own side

PIXEL = {"row_en": [(1, 94)], "rst": [(0, 9), (94, 99)], "buf_en": [(95, 97)], "dac_rst": []}
BLANK = {"row_en": [], "rst": [(0, 99)], "buf_en": [], "dac_rst": [(0, 98)]}
IDLE = {"row_en": [], "rst": [(0, 99)], "buf_en": [], "dac_rst": []}
STROBES = ("dac_rst", "row_en", "rst", "smp_a", "smp_b", "sel", "buf_en")


LEAD = 2  # cycles of the reset state before the first row


def levels(rows, blank_cycles=ROW):
    """{signal: [(cycle_from_start, cycle_to, level)]} for the strobes, the 28 code bits and one select per row.

    rows is a list of (kind, code) with kind 'blank', 'idle' or 'pixel' and code an
    integer of 28 bits (code[6:0] bias LSB ... code[27:21] offset MSB). A bench
    that only needs the top plates reset may shorten the blanking rows to
    blank_cycles; dac_rst still falls one cycle before the row ends. The rows
    start after LEAD cycles of the sequencer's reset state, in which rst, smp_a,
    smp_b and dac_rst are high and sel low (B), so that the top plates and both
    hold nodes start defined.
    """
    spans = {name: [] for name in STROBES}
    held = 0
    bits = {f"c{bit}": [] for bit in range(28)}
    for name in ("rst", "smp_a", "smp_b", "dac_rst"):
        spans[name].append((0, LEAD))
    base = LEAD
    selected = "b"       # the side that sel selects
    sel_high_from = None  # cycle from which sel has been high (A)
    for kind, code in rows:
        table = {"blank": BLANK, "idle": IDLE, "pixel": PIXEL}[kind]
        length = blank_cycles if kind == "blank" else ROW
        for name in table:
            spans[name] += [(base + first, base + min(last + 1, length - (name == "dac_rst")))
                            for first, last in table[name]]
        if kind == "pixel":
            own = "a" if selected == "b" else "b"
            spans[f"smp_{own}"].append((base + OWN_SAMPLE[0], base + OWN_SAMPLE[1] + 1))
            selected = own
            if own == "a":
                sel_high_from = base + SELECT
            else:
                spans["sel"].append((sel_high_from, base + SELECT))
                sel_high_from = None
        # the register keeps its code through idle rows; blanking forces 0
        held = code if kind == "pixel" else held if kind == "idle" else 0
        for bit in range(28):
            if held >> bit & 1:
                bits[f"c{bit}"].append((base, base + length))
        base += length
    if sel_high_from is not None:
        spans["sel"].append((sel_high_from, FOREVER))
    # rst stays high between rows and before the first
    return spans | bits


def sides(rows):
    """The own side ('a' or 'b') of each pixel row, None for the other rows."""
    found, selected = [], "b"
    for kind, _ in rows:
        if kind == "pixel":
            selected = "a" if selected == "b" else "b"
            found.append(selected)
        else:
            found.append(None)
    return found


def starts(rows, blank_cycles=ROW):
    """First cycle of each row."""
    found, base = [], LEAD
    for kind, _ in rows:
        found.append(base)
        base += blank_cycles if kind == "blank" else ROW
    return found + [base]


def pwl(spans, high, start=0.0, stop=None):
    """A PWL list for a signal high over the given cycle spans, low elsewhere, with EDGE-long ramps."""
    merged = []
    for first, last in sorted(spans):
        if merged and first <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(last, merged[-1][1]))
        else:
            merged.append((first, last))
    points = [(0.0, "0")]
    for first, last in merged:
        rise, fall = start + first * PERIOD, start + last * PERIOD
        if rise <= 0:
            points = [(0.0, high)]
        else:
            points += [(rise, "0"), (rise + EDGE, high)]
        if last < FOREVER:
            points += [(fall, high), (fall + EDGE, "0")]
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def code_word(bias_msb, bias_lsb, offset_msb, offset_lsb):
    for value in (bias_msb, bias_lsb, offset_msb, offset_lsb):
        if not 0 <= value <= 127:
            raise ValueError(f"array code {value} is outside 0..127")
    return bias_lsb | bias_msb << 7 | offset_lsb << 14 | offset_msb << 21
