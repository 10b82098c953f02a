import pytest

from leirapump import figures

TEXT = """Circuit: deck
offset_mv = 0.311231
step_mv = -1.56439
note = of no interest
"""


def test_known_figures_in_any_order():
    assert figures.read(TEXT, ("step_mv", "offset_mv")) == {"step_mv": -1.56439, "offset_mv": 0.311231}


class OwnError(Exception):
    pass


@pytest.mark.parametrize("text, message", [
    (TEXT.replace("step_mv = -1.56439\n", ""), "lacks step_mv"),
    (TEXT + "offset_mv = 0.4\n", "twice"),
    (TEXT.replace("-1.56439", "-1.5.6"), "not a number"),
    (TEXT.replace("-1.56439", "inf"), "not finite"),
    ("", "lacks offset_mv, step_mv"),
])
def test_missing_repeated_or_garbled_figures_fail(text, message):
    with pytest.raises(OwnError, match=message):
        figures.read(text, ("offset_mv", "step_mv"), OwnError)


def test_a_figure_repeated_alike_is_taken_once_when_allowed():
    text = TEXT + "offset_mv = 0.311231\n"
    assert figures.read(text, ("offset_mv",), repeats_alike=True) == {"offset_mv": 0.311231}
    with pytest.raises(ValueError, match="twice"):
        figures.read(TEXT + "offset_mv = 0.3\n", ("offset_mv",), repeats_alike=True)
