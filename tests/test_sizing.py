from fractions import Fraction

import pytest

from bijou.sizing import Device, Parallel, Series, equivalent, parse, paths, size, to_width

N = Fraction(3, 2)
P = Fraction(5)


def devices(*names):
    return [Device(name) for name in names]


def path_wl(path, sizes, header=0):
    return 1 / (header + sum(1 / sizes[name] for name in path))


def test_series_and_parallel_of_four():
    # Digital CMOS Logic Circuits, Transistor Sizing
    a, b = devices("a", "b")
    sizes = {"a": 4, "b": 4}
    assert equivalent(Series(a, b), sizes) == 2
    assert equivalent(Parallel(a, b), sizes) == 8


def test_example_2_pdn_and_pun():
    # Digital CMOS Logic Circuits, Transistor Sizing, Example 2: Y = !(A + B(C + D))
    qna, qnb, qnc, qnd = devices("QNA", "QNB", "QNC", "QND")
    qpa, qpb, qpc, qpd = devices("QPA", "QPB", "QPC", "QPD")
    pull_down = Parallel(qna, Series(qnb, Parallel(qnc, qnd)))
    pull_up = Series(qpa, Parallel(qpb, Series(qpc, qpd)))

    assert size(pull_down, N) == {"QNA": Fraction(3, 2), "QNB": 3, "QNC": 3, "QND": 3}
    assert size(pull_up, P) == {"QPA": 15, "QPB": Fraction(15, 2), "QPC": 15, "QPD": 15}
    assert parse("A + B (C + D)", "QN") == pull_down
    assert parse("A (B + C D)", "QP") == pull_up


def test_aoai211_hand_calculation():
    # Y = !(A(B + CD)). PDN worst path A-C-D is three in series, so each is 3 x 1.5 = 4.5, and
    # A-B then needs B = 1/(1/1.5 - 1/4.5) = 2.25. The PUN is A parallel to B series (C parallel D),
    # so B-C and B-D are two in series at 2 x 5 = 10 each, and A alone is 5.
    pull_down = parse("A (B + C D)", "QN")
    pull_up = parse("A + B (C + D)", "QP")

    assert size(pull_down, N) == {"QNA": Fraction(9, 2), "QNB": Fraction(9, 4),
                                  "QNC": Fraction(9, 2), "QND": Fraction(9, 2)}
    assert size(pull_up, P) == {"QPA": 5, "QPB": 10, "QPC": 10, "QPD": 10}

    # every path at the reference exactly
    for network, reference in ((pull_down, N), (pull_up, P)):
        sizes = size(network, reference)
        assert [path_wl(path, sizes) for path in paths(network)] == [reference] * len(paths(network))


def test_worst_path_in_both_orders():
    a, b, c, d, e = devices("a", "b", "c", "d", "e")

    # long branch of a parallel
    expected = {"a": 3 * N, "b": 3 * N, "c": 3 * N, "d": N}
    assert size(Parallel(Series(a, b, c), d), N) == expected
    assert size(Parallel(d, Series(a, b, c)), N) == expected
    assert size(Parallel(d, Series(c, b, a)), N) == expected

    # long branch in the first or the second of two parallels
    expected = {"a": 3 * N, "b": 3 * N, "c": 3 * N / 2, "d": 3 * N, "e": 3 * N}
    assert size(Series(Parallel(Series(a, b), c), Parallel(d, e)), N) == expected
    assert size(Series(Parallel(d, e), Parallel(c, Series(a, b))), N) == expected
    expected = {"a": 3 * N, "b": 3 * N, "c": 3 * N, "d": 3 * N, "e": 3 * N / 2}
    assert size(Series(Parallel(a, b), Parallel(Series(c, d), e)), N) == expected
    assert size(Series(Parallel(e, Series(c, d)), Parallel(b, a)), N) == expected


def test_paths_lists_every_conducting_path():
    assert paths(parse("A (B + C D)")) == [["A", "B"], ["A", "C", "D"]]
    assert paths(parse("A + B (C + D)")) == [["A"], ["B", "C"], ["B", "D"]]
    assert paths(parse("(A + B)(C + D)")) == [["A", "C"], ["A", "D"], ["B", "C"], ["B", "D"]]
    assert paths(Device("A")) == [["A"]]


def test_header_adds_a_series_device():
    inverter = Device("QP")
    for header_wl, loads in ((72, 8), (100, 4), (Fraction(725, 10), 1), (41, 8)):
        expected = P / (1 - P * loads / Fraction(header_wl))
        assert size(inverter, P, header=(header_wl, loads)) == {"QP": expected}

    # by hand: 8/72 + 4/45 = 1/9 + 4/45 = 1/5
    assert size(inverter, P, header=(72, 8)) == {"QP": Fraction(45, 4)}

    # every pull-up path of aoai211 reaches p with the header in series
    pull_up = parse("A + B (C + D)", "QP")
    sizes = size(pull_up, P, header=(72, 8))
    assert [path_wl(path, sizes, Fraction(8, 72)) for path in paths(pull_up)] == [P] * 3
    assert sizes["QPB"] > 10


def test_header_too_weak_is_refused():
    # W/L 40 for 8 loads is exactly p, so only an infinite device would reach it
    with pytest.raises(ValueError, match="weaker than the reference"):
        size(Device("QP"), P, header=(40, 8))
    with pytest.raises(ValueError, match="weaker than the reference"):
        size(Device("QP"), P, header=(20, 8))
    with pytest.raises(ValueError, match="header must be a pair"):
        size(Device("QP"), P, header=72)
    with pytest.raises(ValueError, match="header loads must be positive"):
        size(Device("QP"), P, header=(72, 0))


def test_missing_network_fails():
    with pytest.raises(ValueError, match="no network given"):
        parse(None)
    for text in ("", "   "):
        with pytest.raises(ValueError, match="empty network"):
            parse(text)
    with pytest.raises(ValueError, match="no network given"):
        paths(None)
    with pytest.raises(ValueError, match="no network given"):
        size(None, N)
    with pytest.raises(ValueError, match="is not a network"):
        size("A B", N)
    with pytest.raises(ValueError, match="Series has no devices"):
        Series()
    with pytest.raises(ValueError, match="non-empty string"):
        Device("")
    with pytest.raises(ValueError, match="no W/L given for device b"):
        equivalent(parse("a b"), {"a": 2})
    with pytest.raises(ValueError, match="reference W/L must be positive"):
        size(Device("a"), 0)


def test_garbled_network_fails():
    garbled = {
        "(A B": "missing '\\)'",
        "A (B + C": "missing '\\)'",
        "A B)": "unexpected '\\)'",
        ")A(": "empty branch before '\\)'",
        "()": "empty branch before '\\)'",
        "A +": "empty branch at the end",
        "+ A": "empty branch before '\\+'",
        "A + + B": "empty branch before '\\+'",
        "A * * B": "empty branch before '\\*'",
        "A (B +) C": "empty branch before '\\)'",
        "A & B": "unknown token '&'",
        "A - B": "unknown token '-'",
    }
    for text, message in garbled.items():
        with pytest.raises(ValueError, match=message):
            parse(text)
    with pytest.raises(ValueError, match="not a device or group"):
        Series(Device("a"), "b")


def test_repeated_device_fails():
    with pytest.raises(ValueError, match="device QNA is repeated"):
        parse("A B + A", "QN")
    with pytest.raises(ValueError, match="device a is repeated"):
        Series(Device("a"), Parallel(Device("b"), Device("a")))
    with pytest.raises(ValueError, match="device a is repeated"):
        Parallel(Device("a"), Device("a"))


def test_to_width_rounds_up_to_grid():
    assert to_width(Fraction(3, 2)) == 195
    assert to_width(2) == 260
    assert to_width(Fraction(2601, 1300)) == 265
    assert to_width(2.7) == 355
    assert to_width(1.3, length_nm=100) == 130
    assert to_width(15, length_nm=250) == 3750
    for wl in (0, -1, None, "2"):
        with pytest.raises(ValueError, match="W/L must be"):
            to_width(wl)
