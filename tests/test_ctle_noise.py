import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import ctle_noise as cn  # noqa: E402

FREQUENCIES = np.logspace(6, np.log10(18e9), 40)
BAND = 16e9 - 1e6


def write_raw(path, devices, plot="Noise Spectral Density Curves", garble=False):
    """An ngspice ASCII raw file of flat spectra, {device: V/rtHz}, with the total as their root sum of squares."""
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    vectors = [("frequency", "frequency grid=3", FREQUENCIES), ("inoise_spectrum", "voltage-density", FREQUENCIES * 0),
               ("onoise_spectrum", "voltage-density", FREQUENCIES * 0 + total)]
    for device, density in devices.items():
        vectors += [(f"onoise_{device}", "voltage-density", FREQUENCIES * 0 + density),
                    (f"onoise_{device}_thermal", "voltage-density", FREQUENCIES * 0 + density)]
    lines = ["Title: flat sources", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(FREQUENCIES)):
        values = [f"{vector[point]:.15e}" for _, _, vector in vectors]
        if garble and point == 5:
            values[2] = "x1.0e-9"
        lines.append(f" {point}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_both(folder, devices):
    for setting in cn.SETTINGS:
        write_raw(folder / f"ctle_noise_{setting}.raw", devices)


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if " = " in line)}


def test_white_noise_of_known_density(tmp_path):
    write_both(tmp_path, {"r.x1.r1vp": 6e-9, "n.xctle.nip": 8e-9})
    lines = cn.report(tmp_path)
    values = figures(lines)
    assert values["noise_short_uVrms"] == pytest.approx(10e-9 * np.sqrt(BAND) * 1e6, rel=1e-3)
    assert values["noise_long_uVrms"] == pytest.approx(10e-9 * np.sqrt(BAND) * 1e6, rel=1e-3)
    assert values["noise_short_ctle_share_pct"] == pytest.approx(64, abs=0.01)
    assert values["noise_short_hybrid_share_pct"] == pytest.approx(36, abs=0.01)


def test_ranking_in_both_orders(tmp_path):
    _, groups, devices = cn.setting_figures(write_raw(tmp_path / "a.raw", {"r.x1.r1vp": 6e-9, "n.xctle.nip": 8e-9}))
    assert [device for device, _ in devices] == ["n.xctle.nip", "r.x1.r1vp"]
    assert [group for group, _ in groups] == ["ctle first stage", "hybrid dividers"]
    assert groups[0][1] == pytest.approx(0.64) and groups[1][1] == pytest.approx(0.36)

    _, groups, devices = cn.setting_figures(write_raw(tmp_path / "b.raw", {"r.x1.r1vp": 8e-9, "n.xctle.nip": 6e-9}))
    assert [device for device, _ in devices] == ["r.x1.r1vp", "n.xctle.nip"]
    assert [group for group, _ in groups] == ["hybrid dividers", "ctle first stage"]


def test_groups_of_the_bench_names():
    assert cn.group_of("n.x1.nlp") == "hybrid load sources"
    assert cn.group_of("r.x1.r2sn") == "hybrid dividers"
    assert cn.group_of("n.x1.ntvbp") == "hybrid tails"
    assert cn.group_of("r.x1.rvb") == "hybrid degeneration"
    assert cn.group_of("n.xctle.ntp") == "ctle first stage"
    assert cn.group_of("r.xctle.rs") == "ctle first stage"
    assert cn.group_of("r.xctle.rs2") == "ctle gain stage"
    assert cn.group_of("n.xctle.nsw") == "ctle long peaking"
    assert cn.group_of("n.xs3.nx") == "slicers"
    assert cn.group_of("nothing") == "other"


def test_missing_raw_file_fails(tmp_path):
    write_raw(tmp_path / "ctle_noise_short.raw", {"n.xctle.nip": 8e-9})
    with pytest.raises(cn.NoiseError):
        cn.report(tmp_path)
    assert cn.main([str(tmp_path)]) == 1


def test_garbled_raw_file_fails(tmp_path):
    write_both(tmp_path, {"n.xctle.nip": 8e-9})
    write_raw(tmp_path / "ctle_noise_long.raw", {"n.xctle.nip": 8e-9}, garble=True)
    with pytest.raises(cn.NoiseError):
        cn.report(tmp_path)


def test_integrated_plot_in_place_of_the_spectra_fails(tmp_path):
    write_both(tmp_path, {"n.xctle.nip": 8e-9})
    write_raw(tmp_path / "ctle_noise_short.raw", {"n.xctle.nip": 8e-9}, plot="Integrated Noise")
    with pytest.raises(cn.NoiseError, match="not the noise spectra"):
        cn.report(tmp_path)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cn.main([]) == 1
