from fractions import Fraction

import pytest

from bijou.sizing import (Device, Parallel, Series, equivalent, parse, paths, resistance, size, size_in_columns,
                          to_width)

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


# unequal splits that save a gate column

AOAI211_FLOOR = {"QPA": 3, "QPB": 2, "QPC": 3, "QPD": 3}


def test_unequal_split_saves_a_column_by_hand():
    # p = 5 behind a header of W/L 50 for one load leaves 1/5 - 1/50 = 9/50 for each path. The
    # method gives A 50/9 and B, C, D 100/9 each, three fingers of W/L 5 for B, so with the pull-
    # down's fingers (A 3, B 2, C 3, D 3) the cell takes 12 columns. B held to two fingers (10)
    # leaves 9/50 - 1/10 = 4/50 for C and for D, so 12.5 each, three fingers, 11 columns.
    pull_up = parse("A + B (C + D)", "QP")
    sizes, columns = size_in_columns(pull_up, P, 5, header=(50, 1), floor=AOAI211_FLOOR)
    assert sizes == {"QPA": Fraction(50, 9), "QPB": 10, "QPC": Fraction(25, 2), "QPD": Fraction(25, 2)}
    assert columns == {"QPA": 3, "QPB": 2, "QPC": 3, "QPD": 3}

    # B-C by hand: header 1/50, B 1/10, C 2/25, in all 1/5, the reference's own
    assert path_wl(["QPB", "QPC"], sizes, Fraction(1, 50)) == P
    assert path_wl(["QPB", "QPD"], sizes, Fraction(1, 50)) == P
    assert path_wl(["QPA"], sizes, Fraction(1, 50)) == P
    assert resistance(["QPB", "QPC"], sizes, header=(50, 1)) == Fraction(1, 5)

    # the method's own split needs a third B column
    method = size(pull_up, P, header=(50, 1))
    assert method["QPB"] == Fraction(100, 9) > 2 * 5


def test_unequal_split_of_the_cell_behind_a_14_um_header():
    # p = 1.84 x 0.74 / 0.13 and a 14 um header (W/L 14 / 0.13) for one load, one finger 1.43 um:
    # B held to 2.86 um leaves 0.13/1.3616 - 0.13/14 - 0.13/2.86 for C, so C = 3.1913 um
    p = Fraction("1.84") * Fraction(740, 130)
    header = (Fraction(14000, 130), 1)
    sizes, columns = size_in_columns(parse("A + B (C + D)", "P"), p, Fraction(1430, 130), header,
                                     {"PA": 3, "PB": 2, "PC": 3, "PD": 3})
    assert sizes["PB"] * 130 == 2860
    c_by_hand = 0.13 / (0.13 / 1.36160 - 0.13 / 14 - 0.13 / 2.86)
    assert float(sizes["PC"]) * 0.13 == pytest.approx(c_by_hand, rel=1e-4)
    assert float(sizes["PC"]) * 0.13 == pytest.approx(3.1913, abs=1e-4)
    assert sizes["PD"] == sizes["PC"]
    assert sum(columns.values()) == 11


def test_without_floors_the_search_holds_other_devices():
    # alone, the pull-up of the hand case takes A 2 and B, C, D 3 each by the method (11); holding
    # C and D to two fingers (10 each) and giving B 1/(9/50 - 1/10) = 12.5 takes 9
    sizes, columns = size_in_columns(parse("A + B (C + D)", "QP"), P, 5, header=(50, 1))
    assert columns == {"QPA": 2, "QPB": 3, "QPC": 2, "QPD": 2}
    assert sizes == {"QPA": Fraction(50, 9), "QPB": Fraction(25, 2), "QPC": 10, "QPD": 10}


def test_equal_split_stays_where_it_is_already_fewest():
    pull_up = parse("A + B (C + D)", "QP")

    # B's floor of three columns holds the method's 100/9
    floor = {**AOAI211_FLOOR, "QPB": 3}
    sizes, columns = size_in_columns(pull_up, P, 5, header=(50, 1), floor=floor)
    assert sizes == size(pull_up, P, header=(50, 1))
    assert columns == floor

    # just at the limit: one finger of 50/9 holds B's 100/9 in two, no split; just under, B is held
    sizes, columns = size_in_columns(pull_up, P, Fraction(50, 9), header=(50, 1), floor=AOAI211_FLOOR)
    assert sizes == size(pull_up, P, header=(50, 1))
    sizes, columns = size_in_columns(pull_up, P, Fraction(50, 9) - Fraction(1, 1000), header=(50, 1),
                                     floor=AOAI211_FLOOR)
    assert sizes["QPB"] == 2 * (Fraction(50, 9) - Fraction(1, 1000))
    assert sizes["QPC"] > sizes["QPB"]

    # a lone device cannot be split: its path is the method's, whatever its floor
    sizes, columns = size_in_columns(Device("QP"), P, 2, header=(50, 1))
    assert sizes == {"QP": Fraction(50, 9)} and columns == {"QP": 3}


def test_unequal_split_in_both_orders():
    # the device held is the one with the lower floor, wherever it stands in the network
    for text in ("B (C + D)", "(C + D) B", "(D + C) B"):
        sizes, columns = size_in_columns(parse(text, "Q"), P, 5, header=(50, 1),
                                         floor={"QB": 2, "QC": 3, "QD": 3})
        assert sizes == {"QB": 10, "QC": Fraction(25, 2), "QD": Fraction(25, 2)}, text
        assert columns == {"QB": 2, "QC": 3, "QD": 3}

    # C or D alone with the lower floor: that one is held, B takes the rest, the other follows B
    for low, high in (("QC", "QD"), ("QD", "QC")):
        sizes, columns = size_in_columns(parse("B (C + D)", "Q"), P, 5, header=(50, 1),
                                         floor={"QB": 3, low: 2, high: 3})
        assert sizes == {"QB": Fraction(25, 2), low: 10, high: 10}
        assert columns == {"QB": 3, low: 2, high: 3}
    # with the floors the other way round, B takes three columns and C, D two
    sizes, columns = size_in_columns(parse("B (C + D)", "Q"), P, 5, header=(50, 1),
                                     floor={"QB": 3, "QC": 2, "QD": 2})
    assert columns == {"QB": 3, "QC": 2, "QD": 2}
    assert sizes == {"QB": Fraction(25, 2), "QC": 10, "QD": 10}


def test_split_never_leaves_a_path_weaker_than_the_method():
    pull_up = parse("A + B (C + D)", "QP")
    method = size(pull_up, P, header=(50, 1))
    for finger in (2, 3, 5, Fraction(50, 9), 7, 12):
        sizes, _ = size_in_columns(pull_up, P, finger, header=(50, 1), floor=AOAI211_FLOOR)
        for path in paths(pull_up):
            assert resistance(path, sizes) <= resistance(path, method)


def test_garbled_column_inputs_fail():
    pull_up = parse("A + B (C + D)", "QP")
    for finger in (0, -5, None, "5", True):
        with pytest.raises(ValueError, match="finger W/L"):
            size_in_columns(pull_up, P, finger)
    with pytest.raises(ValueError, match="not a device of the network"):
        size_in_columns(pull_up, P, 5, floor={"QNA": 3})
    for columns in (0, -1, 2.0, "3", None, True):
        with pytest.raises(ValueError, match="whole number of columns"):
            size_in_columns(pull_up, P, 5, floor={"QPA": columns})
    with pytest.raises(ValueError, match="must map device names"):
        size_in_columns(pull_up, P, 5, floor=[3, 2, 3, 3])
    with pytest.raises(ValueError, match="weaker than the reference"):
        size_in_columns(pull_up, P, 5, header=(40, 8))
    with pytest.raises(ValueError, match="no network given"):
        size_in_columns(None, P, 5)
