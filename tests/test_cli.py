# ------------------------------------------------------------------------------
# test_cli.py   bad inputs of arclad prim
# ------------------------------------------------------------------------------
import pytest

from conftest import replaced, run_arclad, stops_cleanly, without, writes_both_views

MOS  = ["mos",  "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "4"]
PAIR = ["pair", "--dev", "sg13_hv_pmos", "--w", "6u",  "--l", "1u",   "--nf", "4", "--style", "ccent"]


# ------------------------------------------------------------------------------
# Inputs that must stop
# ------------------------------------------------------------------------------

BAD = {
    "unknown device":        replaced(MOS, "--dev", "nokit_pmos"),
    "length below model":    replaced(MOS, "--l", "0.395u"),
    "length off grid":       replaced(MOS, "--l", "0.4012u"),
    "finger below rule":     replaced(replaced(MOS, "--w", "1.18u"), "--nf", "4"),
    "finger above tie reach": replaced(replaced(MOS, "--w", "19.565u"), "--nf", "1"),
    "finger width off grid": replaced(replaced(MOS, "--w", "1u"), "--nf", "3"),
    "nf zero":               replaced(MOS, "--nf", "0"),
    "nf negative":           replaced(MOS, "--nf", "-2"),
    "nf not a number":       replaced(MOS, "--nf", "four"),
    "garbled width":         replaced(MOS, "--w", "12x"),
    "empty length":          replaced(MOS, "--l", ""),
    "missing width":         without(MOS, "--w"),
    "missing device":        without(MOS, "--dev"),
    "bad cell name":         MOS,
    "ccent nf not by four":  replaced(PAIR, "--nf", "6"),
    "interdig nf odd":       replaced(replaced(PAIR, "--style", "interdig"), "--nf", "3"),
    "dummies negative":      PAIR + ["--dummies", "-1"],
    "unknown style":         replaced(PAIR, "--style", "spiral"),
    "unknown wells":         PAIR + ["--wells", "triple"],
    "missing style":         without(PAIR, "--style"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_cleanly(tmp_path, case):
    name = "9cell" if case == "bad cell name" else "cell"
    result = run_arclad("prim", *BAD[case], "--out", str(tmp_path / "out" / name))
    stops_cleanly(result, tmp_path)


# ------------------------------------------------------------------------------
# Inputs just inside each limit
# ------------------------------------------------------------------------------

GOOD = {
    "least length":     replaced(MOS, "--l", "0.4u"),
    "least finger":     replaced(replaced(MOS, "--w", "1.2u"), "--nf", "4"),
    "widest finger":    replaced(replaced(MOS, "--w", "19.56u"), "--nf", "1"),
    "nanometre width":  replaced(MOS, "--w", "12000n"),
    "ccent nf eight":   replaced(PAIR, "--nf", "8"),
    "interdig nf two":  replaced(replaced(PAIR, "--style", "interdig"), "--nf", "2"),
    "no dummies":       PAIR + ["--dummies", "0"],
}


@pytest.mark.parametrize("case", sorted(GOOD))
def test_good_input_writes_both_views(tmp_path, case):
    writes_both_views(tmp_path, GOOD[case])


def test_help_exits_zero():
    result = run_arclad("prim", "mos", "--help")
    assert result.returncode == 0
    assert "--nf" in result.stdout
