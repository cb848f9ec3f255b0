# ================================================================
# test_divider_bench.py  figures and decks of the divider bench
# ================================================================

from model import divider_bench


def test_row_figures_take_both_kinds_of_run():
    sweep = {"errors": 0.0, "margin_min_ps": 117.4, "fb_high_min_ns": 1.55}
    ring = {"errors": 1.0, "margin_min_ps": 143.5, "code_s10": 0.0}
    figures = divider_bench.combine(sweep, ring)

    assert figures["errors"] == 1.0
    assert figures["margin_min_ps"] == 117.4
    assert figures["sweep_fb_high_min_ns"] == 1.55
    assert figures["ring_code_s10"] == 0.0
    assert figures["ring_margin_min_ps"] == 143.5


def test_a_deck_without_its_margin_leaves_the_row_without_a_figure():
    figures = divider_bench.combine({"errors": 0.0, "margin_min_ps": 120.0}, {"errors": 3.0})

    assert figures["errors"] == 3.0
    assert "margin_min_ps" not in figures
    assert "errors" not in divider_bench.combine({}, {"errors": 0.0})


def test_figures_are_read_from_echo_lines_only():
    log = "tr1                 =  2.619953e-07\nerrors = 0\nmargin_min_ps = 143.5\ntrial code 0 vreg 1.0 f 9E+08\n"

    assert divider_bench.figures(log) == {"errors": 0.0, "margin_min_ps": 143.5}


def test_both_decks_print_the_row_figures():
    for deck in (divider_bench.SWEEP_DECK, divider_bench.RING_DECK):
        text = deck.read_text()
        assert 'echo "errors = ' in text
        assert 'echo "margin_min_ps = ' in text


def test_the_ring_deck_searches_its_own_codes():
    text = divider_bench.RING_DECK.read_text()

    assert "compose targets values 800e6 975e6 1000e6" in text
    assert "compose counts  values 2 9 10" in text
    assert "XRING" in text and "XCKG" in text
    assert "XRING" not in divider_bench.SWEEP_DECK.read_text()
