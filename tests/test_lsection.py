import numpy as np
import pytest

from measure import lsection

TYP = (7.75e3, 403.5e-15)


def test_delivered_share_at_the_matched_board_is_the_match_share():
    cseries, lshunt, share = lsection.match(*TYP)
    assert lsection.delivered_share(cseries, lshunt, *TYP) == pytest.approx(share, rel=1e-9)


def test_one_corner_with_a_lossless_inductor_agrees_with_match(monkeypatch):
    monkeypatch.setattr(lsection, "Q_INDUCTOR", 1e6)
    cseries, lshunt, share = lsection.match(*TYP)
    chosen = lsection.choose([TYP])
    assert chosen[0] == pytest.approx(cseries, rel=1e-4)
    assert chosen[1] == pytest.approx(lshunt, rel=1e-4)
    assert chosen[2][0] == pytest.approx(share, abs=1e-6)


def test_one_corner_with_q_30_beats_the_conjugate_match():
    # a larger L takes less of the power at the price of a small mismatch
    cseries, lshunt, share = lsection.match(*TYP)
    chosen_c, chosen_l, (chosen,) = lsection.choose([TYP])
    assert share < chosen < share + 0.02
    assert chosen_c == pytest.approx(cseries, rel=0.2)
    assert chosen_l == pytest.approx(lshunt, rel=0.2)
    assert chosen_l > lshunt
    for factor_c, factor_l in ((1.01, 1), (0.99, 1), (1, 1.01), (1, 0.99)):
        assert lsection.delivered_share(chosen_c * factor_c, chosen_l * factor_l, *TYP) < chosen


def test_several_corners_lift_the_worst_one():
    corners = [TYP, (12e3, 380e-15), (5e3, 430e-15)]
    _, _, shares = lsection.choose(corners)
    for rp, cp in corners:
        own = lsection.match(rp, cp)
        assert min(shares) >= min(lsection.delivered_share(own[0], own[1], *corner) for corner in corners)
    # no board of a fine grid does better for the worst corner
    grid = [min(lsection.delivered_share(cseries, lshunt, *corner) for corner in corners)
            for cseries in np.linspace(0.25e-12, 0.45e-12, 81) for lshunt in np.linspace(30e-9, 55e-9, 81)]
    assert min(shares) >= max(grid) - 1e-6


def test_repeated_corner_is_one_corner():
    one = lsection.choose([TYP])
    two = lsection.choose([TYP, TYP])
    assert two[0] == pytest.approx(one[0], rel=1e-4)
    assert two[1] == pytest.approx(one[1], rel=1e-4)


def test_command_prints_the_board_and_each_corner(capsys):
    assert lsection.main(["--corner", "typ", "7.75", "403.5", "--corner", "slow_cold", "12", "380"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("cseries=") and "lshunt=" in lines[0]
    assert [line.split()[0] for line in lines[2:]] == ["typ", "slow_cold"]
    assert all(0 < float(line.split()[-1]) < 1 for line in lines[2:])


def test_command_refuses_a_corner_it_cannot_match(capsys):
    assert lsection.main(["--corner", "typ", "0.01", "403.5"]) == 1
    assert "no L-section matches" in capsys.readouterr().err


def test_equal_chain_efficiencies_leave_the_board_as_it_was():
    corners = [TYP, (12e3, 380e-15), (5e3, 430e-15)]
    plain = lsection.choose(corners)
    weighted = lsection.choose(corners, [0.3, 0.3, 0.3])
    assert weighted[0] == pytest.approx(plain[0], rel=1e-3)
    assert weighted[1] == pytest.approx(plain[1], rel=1e-3)


def test_a_poor_chain_pulls_the_board_towards_its_corner():
    # the fast corner's share is not the lowest, but its chain is the poorest
    corners = [TYP, (12e3, 380e-15), (5e3, 430e-15)]
    plain = lsection.choose(corners)[2]
    weighted = lsection.choose(corners, [0.4, 0.4, 0.1])[2]
    assert weighted[2] > plain[2] + 0.1
    assert weighted[1] < plain[1]


def test_command_refuses_a_chain_efficiency_on_some_corners_only(capsys):
    with pytest.raises(SystemExit):
        lsection.main(["--corner", "typ", "7.75", "403.5", "36", "--corner", "slow_cold", "12", "380"])
