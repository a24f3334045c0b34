import numpy as np
import pytest

from rakebaseband.gmid import GmIdError, at_gm_id, extract, read_csv, write_csv


def square_law(threshold=0.5, k=2e-4, width=10.0):
    vgs = np.linspace(0.55, 1.8, 126)
    current = 0.5 * k * (vgs - threshold) ** 2
    gm = k * (vgs - threshold)
    gds = current * 0.1
    cgg = np.full_like(vgs, 20e-15)
    vdsat = vgs - threshold
    return vgs, current, gm, gds, cgg, width, vdsat


def test_square_law_gm_id():
    table = extract(*square_law())
    # gm/ID = 2 / (VGS - VT) in strong inversion
    np.testing.assert_allclose(table.gm_id, 2 / (table.vgs - 0.5), rtol=1e-12)
    np.testing.assert_allclose(table.gm_gds, 20 / (table.vgs - 0.5), rtol=1e-12)


def test_weak_inversion_gm_id():
    vgs = np.linspace(0.0, 0.3, 31)
    current = 1e-9 * np.exp(vgs / (1.3 * 0.02585))
    table = extract(vgs, current, current / (1.3 * 0.02585), current * 0.01,
                    np.full_like(vgs, 1e-15), 1.0, np.full_like(vgs, 0.05))
    np.testing.assert_allclose(table.gm_id, 1 / (1.3 * 0.02585), rtol=1e-12)


def test_pmos_magnitudes():
    vgs, current, gm, gds, cgg, width, vdsat = square_law()
    table = extract(-vgs, -current, gm, gds, cgg, width, -vdsat)
    assert np.all(table.vgs > 0) and np.all(table.id_per_um > 0)


def test_width_scales_current_density():
    narrow = extract(*square_law(width=5.0))
    wide = extract(*square_law(width=10.0))
    np.testing.assert_allclose(narrow.id_per_um, 2 * wide.id_per_um)


def test_lookup_at_gm_id():
    table = extract(*square_law())
    point = at_gm_id(table, 10.0)
    assert point["vgs"] == pytest.approx(0.7, abs=1e-3)
    assert point["id_per_um"] == pytest.approx(0.5 * 2e-4 * 0.04 / 10, rel=1e-2)


def test_lookup_outside_table():
    with pytest.raises(GmIdError, match="outside"):
        at_gm_id(extract(*square_law()), 100.0)


def test_csv_round_trip(tmp_path):
    table = extract(*square_law())
    write_csv(table, tmp_path / "t.csv")
    back = read_csv(tmp_path / "t.csv")
    np.testing.assert_allclose(back.gm_id, table.gm_id, rtol=1e-5)


def test_missing_and_garbled_csv(tmp_path):
    with pytest.raises(GmIdError):
        read_csv(tmp_path / "absent.csv")
    path = tmp_path / "bad.csv"
    path.write_text("vgs,id_per_um,gm_id,gm_gds,ft_ghz,vdsat\n1,2,three,4,5,6\n")
    with pytest.raises(GmIdError, match="garbled"):
        read_csv(path)


def test_unequal_vectors_are_refused():
    vgs, current, gm, gds, cgg, width, vdsat = square_law()
    with pytest.raises(GmIdError):
        extract(vgs, current[:-1], gm, gds, cgg, width, vdsat)
