import pytest

from pongm.spice_numbers import parse


@pytest.mark.parametrize(
    "text, value",
    [
        ("100p", 1e-10),
        ("1n", 1e-9),
        ("2.5u", 2.5e-6),
        ("1meg", 1e6),
        ("1MEG", 1e6),
        ("1m", 1e-3),
        ("1k", 1e3),
        ("1e-9", 1e-9),
        ("1.234e-10", 1.234e-10),
        ("-3.061871e-10", -3.061871e-10),
        ("1.0000000000e-09", 1e-9),
        (" 42 ", 42.0),
    ],
)
def test_parse(text, value):
    assert parse(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["garbage", "", "1e", "1nA", "3.06l871e-10", "nan", "inf", "1e999"])
def test_refuse(text):
    with pytest.raises(ValueError):
        parse(text)
