import klayout.db as db
import pytest

from krel import layout_rules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    """A one-cell GDS of boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 2, y + 1), (PSD, x - 0.1, y - 0.1, x + 2.1, y + 1.1)]


def counts(tmp_path, boxes):
    return layout_rules.check(write(tmp_path / "case.gds", boxes))


# A CLEAN LAYOUT

CLEAN = (tie(0, 0)
         + [(ACTIV, 0, 5, 2, 6)]                                  # N+ 4 um from the tie
         + [(ACTIV, 30, 0, 32, 1), (NWELL, 29, -1, 33, 2)]        # in NWell, far from the tie
         + [(METAL1, 0, 10, 0.5, 20), (METAL1, 0.72, 10, 1.0, 20)]  # 0.22 beside a wide line
         + [(METAL2, 0, 30, 0.5, 40), (METAL2, 0.74, 30, 1.0, 40)]  # 0.24 beside a wide line
         + [(METAL3, 0, 50, 12, 62), (METAL3, 12.6, 50, 13.0, 62)]  # 0.6 beside a 12 um line
         + [(TOPMETAL2, 0, 70, 6, 130), (TOPMETAL2, 11, 70, 13, 130)])  # 5 um beside TM2


def test_clean_layout_passes(tmp_path):
    result = counts(tmp_path, CLEAN)
    assert set(result) == {rule for rule, *_ in layout_rules.WIDE_RULES} | {"LU.b"}
    assert all(count == 0 for count in result.values()), result


def test_main_exits_zero_on_clean_layout(tmp_path, capsys):
    assert layout_rules.main([str(write(tmp_path / "clean.gds", CLEAN))]) == 0
    output = capsys.readouterr().out
    assert "latchup_violations = 0" in output
    assert "wide_spacing_violations = 0" in output


# LU.B

def test_far_n_plus_is_caught(tmp_path):
    assert counts(tmp_path, tie(0, 0) + [(ACTIV, 0, 25, 2, 26)])["LU.b"] == 1


def test_n_plus_just_inside_the_reach_passes(tmp_path):
    assert counts(tmp_path, tie(0, 0) + [(ACTIV, 0, 19.5, 2, 20.5)])["LU.b"] == 0


def test_part_of_a_long_n_plus_strip_beyond_reach_is_caught(tmp_path):
    # the kit's deck passes a polygon that touches the reach anywhere; the rule is on every part
    assert counts(tmp_path, tie(0, 0) + [(ACTIV, 0, 5, 1, 40)])["LU.b"] == 1


def test_n_plus_without_any_tie_is_caught(tmp_path):
    assert counts(tmp_path, [(ACTIV, 0, 0, 2, 1)])["LU.b"] == 1


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, 0, 40, 2, 41), (NWELL, -1, 39, 3, 42)]
    assert counts(tmp_path, boxes)["LU.b"] == 0


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0) + [(NWELL, -1, -1, 3, 2), (ACTIV, 0, 5, 2, 6)]
    assert counts(tmp_path, boxes)["LU.b"] == 1


# WIDE-METAL SPACING

@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected):
    boxes = [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.5 + space, 0, 0.8 + space, 2)]
    assert counts(tmp_path, boxes)["M1.e"] == expected


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    boxes = [(METAL1, 0, 0, 0.3, 2), (METAL1, 0.5, 0, 0.8, 2)]
    assert counts(tmp_path, boxes)["M1.e"] == 0


def test_metal1_short_run_is_not_judged(tmp_path):
    boxes = [(METAL1, 0, 0, 0.5, 0.9), (METAL1, 0.7, 0, 1.0, 0.9)]
    assert counts(tmp_path, boxes)["M1.e"] == 0


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_metal2_uses_its_own_space(tmp_path, order):
    # 0.23 um passes on Metal1 and fails on Metal2
    wide, narrow = (0, 0, 0.5, 2), (0.73, 0, 1.0, 2)
    pair = [wide, narrow] if order == "wide first" else [narrow, wide]
    for layer, rule, expected in ((METAL1, "M1.e", 0), (METAL2, "M2.e", 1)):
        assert counts(tmp_path, [(layer, *box) for box in pair])[rule] == expected


def test_metal2_line_at_the_width_limit_is_not_wide(tmp_path):
    boxes = [(METAL2, 0, 0, 0.39, 2), (METAL2, 0.61, 0, 0.9, 2)]
    assert counts(tmp_path, boxes)["M2.e"] == 0


@pytest.mark.parametrize("run, expected", [(12, 1), (8, 0)])
def test_metal3_beside_a_very_wide_line(tmp_path, run, expected):
    boxes = [(METAL3, 0, 0, 12, run), (METAL3, 12.5, 0, 13.0, run)]
    assert counts(tmp_path, boxes)["M3.f"] == expected


@pytest.mark.parametrize("run, space, expected", [(60, 4, 1), (40, 4, 0), (60, 5, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, run, space, expected):
    boxes = [(TOPMETAL2, 0, 0, 6, run), (TOPMETAL2, 6 + space, 0, 8 + space, run)]
    assert counts(tmp_path, boxes)["TM2.bR"] == expected


def test_main_reports_and_fails_on_violations(tmp_path, capsys):
    path = write(tmp_path / "bad.gds", tie(0, 0) + [(ACTIV, 0, 25, 2, 26),
                                                    (METAL1, 0, 0, 0.5, 2), (METAL1, 0.6, 0, 0.9, 2)])
    assert layout_rules.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "latchup_violations = 1" in output
    assert "wide_spacing_violations = 1" in output


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutRulesError, match="missing"):
        layout_rules.check(tmp_path / "none.gds")
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 10)
    with pytest.raises(layout_rules.LayoutRulesError):
        layout_rules.check(path)
    assert layout_rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(layout_rules.LayoutRulesError, match="top cells"):
        layout_rules.check(path)
