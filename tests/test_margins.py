import pytest

from topsram8.margins import (butterfly, flip_level, hold_margins, main, read_sweep, spread,
                              write_margins)


def step_curves(q_trip, qb_trip, vdd=1.0, width=1e-4):
    """Butterfly of two ideal inverters that switch at q_trip and qb_trip."""
    forced_q = ([0, q_trip - width, q_trip + width, vdd], [vdd, vdd, 0, 0])
    forced_qb = ([vdd, vdd, 0, 0], [0, qb_trip - width, qb_trip + width, vdd])
    return forced_q, forced_qb


def test_butterfly_of_symmetric_steps_is_half_the_supply():
    low, high = butterfly(*step_curves(0.5, 0.5))
    assert low == pytest.approx(0.5, abs=1e-3)
    assert high == pytest.approx(0.5, abs=1e-3)


def test_butterfly_scales_with_the_supply():
    low, high = butterfly(*step_curves(0.25, 0.25, vdd=0.5))
    assert (low, high) == (pytest.approx(0.25, abs=1e-3), pytest.approx(0.25, abs=1e-3))


@pytest.mark.parametrize("q_trip, lobes", [(0.4, (0.4, 0.5)), (0.6, (0.5, 0.4))])
def test_butterfly_names_each_lobe(q_trip, lobes):
    # QB's inverter switching at 0.4 leaves a 0.4 by 0.5 box where Q holds 0
    low, high = butterfly(*step_curves(q_trip, 0.5))
    assert low == pytest.approx(lobes[0], abs=1e-3)
    assert high == pytest.approx(lobes[1], abs=1e-3)


def test_butterfly_of_linear_inverters():
    # gain -2 about vdd/2: the square runs from (0, 0.75) to (0.25, 1)
    q = [index / 100 for index in range(101)]
    qb = [min(1.0, max(0.0, 0.5 - 2 * (x - 0.5))) for x in q]
    low, high = butterfly((q, qb), (qb, q))
    assert low == pytest.approx(0.25, abs=1e-9)
    assert high == pytest.approx(0.25, abs=1e-9)


def test_butterfly_with_one_lobe_closed():
    # QB never falls below 0.8, so Q can only hold 0
    _, forced_qb = step_curves(0.5, 0.5)
    low, high = butterfly(([0.0, 1.0], [1.0, 0.8]), forced_qb)
    assert low == pytest.approx(5 / 12, abs=1e-3)
    assert high == 0


def test_butterfly_rejects_curves_that_miss():
    with pytest.raises(ValueError):
        butterfly(([0, 0.1], [1.0, 1.0]), ([0.9, 1.0], [0.0, 0.0]))
    with pytest.raises(ValueError):
        butterfly(([0.5], [0.5]), ([0.5], [0.5]))


def sweep_down(flip_at, vdd=1.0, points=101):
    wbl = [vdd * (1 - index / (points - 1)) for index in range(points)]
    q = [vdd * min(1.0, max(0.0, (level - flip_at + 0.1) / 0.2)) for level in wbl]
    return wbl, q


def test_flip_level_of_a_known_curve():
    wbl, q = sweep_down(0.3)
    assert flip_level(wbl, q, 1.0) == pytest.approx(0.3, abs=1e-9)
    wbl, q = sweep_down(0.15, vdd=0.5)
    assert flip_level(wbl, q, 0.5) == pytest.approx(0.15, abs=1e-9)


def test_flip_level_takes_the_first_crossing():
    wbl = [1.0, 0.8, 0.6, 0.4, 0.2, 0.0]
    assert flip_level(wbl, [1.0, 1.0, 0.0, 1.0, 0.0, 0.0], 1.0) == pytest.approx(0.7)
    assert flip_level(wbl, [1.0, 1.0, 1.0, 1.0, 0.0, 0.0], 1.0) == pytest.approx(0.3)


@pytest.mark.parametrize("wbl, q", [
    ([0.0, 0.5, 1.0], [1.0, 1.0, 0.0]),
    ([1.0, 0.5, 0.0], [0.0, 0.0, 0.0]),
    ([1.0, 0.5, 0.0], [1.0, 1.0, 0.9]),
    ([1.0, 0.0], [1.0]),
])
def test_flip_level_rejects_a_wrong_sweep(wbl, q):
    with pytest.raises(ValueError):
        flip_level(wbl, q, 1.0)


def test_spread():
    mean, sigma, bound = spread([0.3, 0.5])
    assert mean == pytest.approx(0.4)
    assert sigma == pytest.approx(0.1414214, rel=1e-6)
    assert bound == pytest.approx(0.4 - 6 * 0.1414214, rel=1e-6)
    with pytest.raises(ValueError):
        spread([0.3])
    with pytest.raises(ValueError):
        spread([0.3, float("nan")])


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def hold_files(folder, cells, q_trip=0.5):
    (forced_q, forced_qb) = step_curves(q_trip, 0.5)
    for name, (q, qb) in (("hold_q.txt", forced_q), ("hold_qb.txt", forced_qb)):
        columns = {"v-sweep": q if name == "hold_q.txt" else qb, "vdd": [1.0] * 4}
        for cell in cells:
            columns[f"{cell}.q"], columns[f"{cell}.qb"] = q, qb
        write_table(folder / name, columns)


def test_hold_margins_from_files(tmp_path):
    hold_files(tmp_path, ["xr0.x0", "xr0.x1"], q_trip=0.4)
    margins = hold_margins(tmp_path)
    assert set(margins) == {"xr0.x0", "xr0.x1"}
    assert margins["xr0.x1"] == pytest.approx(0.4, abs=1e-3)


def test_hold_margins_fail_on_an_unforced_node(tmp_path):
    hold_files(tmp_path, ["xr0.x0"])
    columns = read_sweep(tmp_path / "hold_q.txt")
    columns["xr0.x0.q"] = [0.5] * 4
    write_table(tmp_path / "hold_q.txt", columns)
    with pytest.raises(ValueError):
        hold_margins(tmp_path)


def test_hold_margins_fail_on_a_missing_file(tmp_path):
    hold_files(tmp_path, ["xr0.x0"])
    (tmp_path / "hold_qb.txt").unlink()
    with pytest.raises(FileNotFoundError):
        hold_margins(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "v-sweep vdd xr0.x0.q xr0.x0.qb\n0 1 0 1\n",
    "v-sweep vdd xr0.x0.q xr0.x0.qb\n0 1 0 1\n1 1 1\n",
    "v-sweep vdd xr0.x0.q xr0.x0.qb\n0 1 0 1\n1 1 nan 0\n",
    "v-sweep vdd xr0.x0.q xr0.x0.qb\n0 1 0 1\n1 1 x 0\n",
])
def test_read_sweep_fails_on_a_garbled_file(tmp_path, text):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "sweep.txt")


def write_file(folder, flips):
    wbl = [1.0 - index / 100 for index in range(101)]
    columns = {"v-sweep": wbl, "vdd": [1.0] * 101}
    for number, flip in enumerate(flips):
        _, q = sweep_down(flip)
        columns[f"xr0.x{number}.q"] = q
        columns[f"xr0.x{number}.qb"] = [1.0 - value for value in q]
        columns[f"xr0.x{number}.wbl"] = wbl
    write_table(folder / "write.txt", columns)


def test_write_margins_from_a_file(tmp_path):
    write_file(tmp_path, [0.3, 0.25])
    margins = write_margins(tmp_path)
    assert margins["xr0.x0"] == pytest.approx(0.3, abs=1e-6)
    assert margins["xr0.x1"] == pytest.approx(0.25, abs=1e-6)


def test_write_margins_fail_on_a_cell_that_never_flips(tmp_path):
    write_file(tmp_path, [0.3, -0.5])
    with pytest.raises(ValueError, match="xr0.x1"):
        write_margins(tmp_path)


def test_main_prints_mean_minus_six_sigma(tmp_path, monkeypatch, capsys):
    flips = [0.3 + 0.01 * (number % 2) for number in range(200)]
    write_file(tmp_path, flips)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["margins", "write"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    sigma = 10 * (200 / 199 / 4) ** 0.5
    assert float(printed["wm_cells"]) == 200
    assert float(printed["wm_mean_mv"]) == pytest.approx(305, abs=0.01)
    assert float(printed["wm_6sigma_mv"]) == pytest.approx(305 - 6 * sigma, abs=0.02)
    assert float(printed["wm_lowest_mv"]) == pytest.approx(300, abs=0.01)


def test_main_fails_on_too_few_cells_or_no_folder(tmp_path, monkeypatch):
    write_file(tmp_path, [0.3, 0.31])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        main(["margins", "write"])
    assert stopped.value.code != 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(SystemExit) as stopped:
        main(["margins", "hold"])
    assert stopped.value.code != 0
