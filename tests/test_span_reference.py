# ==============================================================================
# test_span_reference.py : span bench reference against the DAC's pedestal
# ==============================================================================
import re
from pathlib import Path

from ossad_meas.post import pedestal_units

SPAN_DECK = Path(__file__).resolve().parents[1] / "benches" / "span.sp"


def reference_code(text):
    """Code that the span bench sets after code 63, from its foreach and alter lines."""
    block = text.split("* zero net trim", 1)[1]
    cleared = re.search(r"^foreach bit ((?:VB\d\s*)+)$", block, re.M).group(1).split()
    code = sum(1 << bit for bit in range(6) if f"VB{bit}" not in cleared)
    half = re.search(r"^alter VH dc = \$&v\(vddd\)$", block, re.M) is not None
    return code, half


# The reference must net to zero: code units on LD1 against the rest, the
# pedestal and the half cell on LD2.
def test_span_reference_is_zero_net_trim():
    code, half = reference_code(SPAN_DECK.read_text())
    assert half
    assert 2 * code == 63 + pedestal_units() + 1


def test_reference_code_reader():
    text = "* zero net trim\nforeach bit VB4 VB3 VB2 VB0\n  alter $bit dc = 0\nend\nalter VH dc = $&v(vddd)\n"
    assert reference_code(text) == (34, True)
