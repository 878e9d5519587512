"""The distributions of INL and DNL over a model_linearity run's samples: causes, worst figures, counts, and
missing or garbled sample output."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("linearity_draws", ROOT / "scripts" / "linearity_draws.py")
draws = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draws)


def plant(out, corner, sample, inl_at=None, dnl_at=None, directed=(0.5, -0.4)):
    """A sample folder whose linearity is flat but for an INL and a DNL planted at chosen codes."""
    folder = out / "spec" / "model_linearity" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    inl_code, inl = inl_at or (100, 0.1)
    dnl_code, dnl = dnl_at or (200, -0.1)
    lines = [f"{code} {inl if code == inl_code else 0.0:.5f} {dnl if code == dnl_code else 0.0:.5f}"
             for code in range(1, 1023)]
    (folder / "linearity.dat").write_text("\n".join(lines) + "\n")
    log = (f"inl_lsb = {abs(inl):.4f}\ndnl_min_lsb = {dnl:.4f}\n"
           f"directed_inl_lsb = {directed[0]:.4f}\ndirected_dnl_min_lsb = {directed[1]:.4f}\n")
    (folder / "command.log").write_text(log)
    return folder


def test_causes_of_transitions_and_widths():
    assert draws.transition_cause(512) == "MSB step"
    assert draws.transition_cause(448) == "another coarse level"
    assert draws.transition_cause(520) == "segment boundary"
    assert draws.transition_cause(515) == "inside a segment"
    # code 511 ends at T[512], code 512 starts there; code 519 ends at a segment boundary
    assert draws.width_cause(511) == "MSB step"
    assert draws.width_cause(512) == "MSB step"
    assert draws.width_cause(519) == "segment boundary"
    assert draws.width_cause(514) == "inside a segment"


def test_one_sample_read_with_its_signs_and_codes(tmp_path):
    folder = plant(tmp_path, "tt", 3, inl_at=(520, -0.6), dnl_at=(511, -0.5), directed=(0.9, -0.7))
    one = draws.read_draw(folder)
    assert (one.corner, one.sample) == ("tt", 3)
    assert (one.inl, one.inl_code) == (pytest.approx(-0.6), 520)
    assert (one.dnl, one.dnl_code) == (pytest.approx(-0.5), 511)
    assert (one.directed_inl, one.directed_dnl) == (pytest.approx(0.9), pytest.approx(-0.7))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_and_counts_in_either_order(tmp_path, order):
    figures = {1: ((512, 0.85), (511, -0.5)), 2: ((64, -0.4), (602, -0.75))}
    directed = {1: (0.9, -0.3), 2: (0.6, -0.8)}
    for sample in order:
        inl_at, dnl_at = figures[sample]
        plant(tmp_path, "ff_hot", sample, inl_at=inl_at, dnl_at=dnl_at, directed=directed[sample])
    found = draws.summary(draws.read_draws(tmp_path))["ff_hot"]
    mean, sigma, worst = found["inl"]
    assert (mean, sigma) == (pytest.approx(0.625), pytest.approx(0.3181981, abs=1e-6))
    assert (worst.sample, worst.inl_code) == (1, 512)
    _, _, worst = found["dnl"]
    assert (worst.sample, worst.dnl) == (2, pytest.approx(-0.75))
    # sample 1 is inside the limits but not a fifth inside them (INL 0.85), sample 2 neither (DNL -0.75)
    assert found["inside"] == {"limit": 2, "a fifth inside": 0}
    assert found["causes"]["INL"] == {"MSB step": 1, "another coarse level": 1}
    assert found["causes"]["DNL"] == {"MSB step": 1, "inside a segment": 1}
    assert found["directed"] == (pytest.approx(0.9), pytest.approx(-0.8))


@pytest.mark.parametrize("damage", ["no_dat", "garbled_dat", "short_dat", "failed_run", "no_directed", "disagree",
                                    "one_sample"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    folder = plant(tmp_path, "tt", 1)
    plant(tmp_path, "tt", 2)
    dat = folder / "linearity.dat"
    if damage == "no_dat":
        dat.unlink()
    elif damage == "garbled_dat":
        dat.write_text(dat.read_text().replace("100 0.10000", "100 high"))
    elif damage == "short_dat":
        dat.write_text("\n".join(dat.read_text().splitlines()[:-1]) + "\n")
    elif damage == "failed_run":
        (folder / "command.log").write_text("model_linearity failed: ngspice stopped\n")
    elif damage == "no_directed":
        (folder / "command.log").write_text("inl_lsb = 0.1000\ndnl_min_lsb = -0.1000\n")
    elif damage == "disagree":
        (folder / "command.log").write_text((folder / "command.log").read_text().replace("0.1000", "0.3000", 1))
    else:
        (tmp_path / "spec" / "model_linearity" / "tt_sample_2" / "command.log").unlink()
        for name in ("linearity.dat",):
            (tmp_path / "spec" / "model_linearity" / "tt_sample_2" / name).unlink()
        (tmp_path / "spec" / "model_linearity" / "tt_sample_2").rmdir()
    with pytest.raises(draws.DrawError):
        draws.summary(draws.read_draws(tmp_path))


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(draws.DrawError):
        draws.read_draws(tmp_path)


def test_inl_parts_known_answer(tmp_path):
    # coarse code 5 raised by 0.3, its segment 2 (codes 336 to 343) by 0.1 more, and T[339] by 0.2 more
    folder = plant(tmp_path, "tt", 1)
    rows = []
    for code in range(1, 1023):
        inl = (0.3 if code // 64 == 5 else 0.0) + (0.1 if code // 8 == 42 else 0.0) + (0.2 if code == 339 else 0.0)
        rows.append(f"{code} {inl:.5f} 0.00000")
    (folder / "linearity.dat").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("inl_lsb = 0.6000\ndnl_min_lsb = 0.0000\n"
                                        "directed_inl_lsb = 0.5\ndirected_dnl_min_lsb = -0.4\n")
    one = draws.read_draw(folder)
    assert one.inl_code == 339
    # segment mean 0.1 + 0.2/8, coarse mean 0.3 + (0.8 + 0.2)/64
    coarse = 0.3 + 1.0 / 64
    segment = 0.125 - 1.0 / 64
    assert one.inl_parts == (pytest.approx(coarse), pytest.approx(segment), pytest.approx(0.6 - 0.425))
    parts = draws.inl_parts(draws.read_linearity(folder / "linearity.dat"))
    assert parts[100] == (pytest.approx(0.0), pytest.approx(0.0), pytest.approx(0.0))
    assert parts[336] == (pytest.approx(coarse), pytest.approx(segment), pytest.approx(0.4 - 0.425))


def test_histograms_drawn(tmp_path):
    plant(tmp_path, "tt", 1, inl_at=(300, 0.5))
    plant(tmp_path, "ff_hot", 1, inl_at=(300, -0.7))
    path = tmp_path / "draws.png"
    draws.plot(draws.read_draws(tmp_path), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
