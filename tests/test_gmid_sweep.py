"""Known answers and broken inputs for tools/gmid_sweep.py."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gmid_sweep  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def typical_rows(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("gmid"))
    spec = gmid_sweep.spice.corner("tt")
    return spec, gmid_sweep.sweep_gmid(spec, folder)


def pick(rows, card, length, vds, vgs):
    found = [row for row in rows if row["card"] == card and row["l_nm"] == length
             and math.isclose(row["vds"], vds) and math.isclose(row["vgs"], vgs)]
    assert len(found) == 1, (card, length, vds, vgs)
    return found[0]


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_weak_inversion_slope(typical_rows, card):
    spec, rows = typical_rows
    assert spec["temp"] == 25
    thermal = BOLTZMANN_OVER_Q * (273.15 + spec["temp"])
    row = pick(rows, card, 40, spec["vdd"] / 2, 0.1)

    # 1/(n kT/q) with n between 1 and 1.9 at 25 C
    assert 20 < row["gm_id"] < 40
    slope_factor = 1 / (row["gm_id"] * thermal)
    assert 0.98 < slope_factor < 1.9


def test_strong_inversion_is_lower(typical_rows):
    spec, rows = typical_rows
    weak = pick(rows, "nmos_rvt", 40, spec["vdd"] / 2, 0.1)
    strong = pick(rows, "nmos_rvt", 40, spec["vdd"] / 2, spec["vdd"])
    assert strong["gm_id"] < weak["gm_id"] / 4
    assert strong["id_per_fin"] > 1e4 * weak["id_per_fin"]
    assert 1e-6 < strong["id_per_fin"] < 1e-4


def test_table_has_every_device(typical_rows):
    spec, rows = typical_rows
    keys = {(row["card"], row["l_nm"], row["vds"]) for row in rows}
    assert len(keys) == len(gmid_sweep.CARDS) * len(gmid_sweep.LENGTHS_NM) * 2


NAMES = ["v(gate)", "@n0[ids]"]


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return str(path)


def test_reader_accepts_clean_file(tmp_path):
    path = write(tmp_path, " v-sweep v(gate) @n0[ids]\n 0 0 1e-9\n 0.1 0.1 2e-9\n")
    assert gmid_sweep.read_wrdata(path, NAMES) == [[0, 0, 1e-9], [0.1, 0.1, 2e-9]]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(gate) @n0[ids]\n",
    " v-sweep v(gate) @n1[ids]\n 0 0 1e-9\n",
    " v-sweep v(gate) @n0[ids]\n 0 0\n",
    " v-sweep v(gate) @n0[ids]\n 0 0 1e-9 4\n",
    " v-sweep v(gate) @n0[ids]\n 0 0 1e-9\n 0.1 0.1 garbled\n",
    " v-sweep v(gate) @n0[ids]\n 0 0 nan\n",
    "Error: no such vector @n0[ids]\n",
])
def test_reader_rejects_garbled_file(tmp_path, text):
    with pytest.raises(gmid_sweep.TableError):
        gmid_sweep.read_wrdata(write(tmp_path, text), NAMES)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(gmid_sweep.TableError):
        gmid_sweep.read_wrdata(str(tmp_path / "absent.txt"), NAMES)


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(gmid_sweep.TableError):
        gmid_sweep.write_csv(str(tmp_path / "gmid.csv"), gmid_sweep.GMID_COLUMNS, [])


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid_sweep, "CARDS", ["nmos_rvt", "nmos_unknown"])
    assert gmid_sweep.main(["--corner", "tt", "--out", str(tmp_path)]) != 0
    assert not (tmp_path / "gmid.csv").exists()
