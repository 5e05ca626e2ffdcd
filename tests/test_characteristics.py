import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, body):
    path.write_text(HEADER + body)
    return path


def test_corners_land_in_their_columns(tmp_path):
    values = characteristics.read_values(write(tmp_path / "v.csv", "gain_10x,tt,9.93,V/V,schematic\n"
                                                "gain_10x,slow,9.94,V/V,schematic\ngain_10x,fast,9.92,V/V,schematic\n"))
    found, unit = characteristics.cells(values, "gain_10x", "{:.2f}")
    assert found == {"tt": "9.93", "slow": "9.94", "fast": "9.92"}
    assert unit == "V/V"


def test_temperature_suffix_keeps_the_corner(tmp_path):
    values = characteristics.read_values(write(tmp_path / "v.csv", "dark_drift,slow temp=85,1.886,mV/s,layout\n"))
    found, _ = characteristics.cells(values, "dark_drift", "{:.3f}")
    assert found == {"slow": "1.886"}


@pytest.mark.parametrize("first, second, worst", [("0.25", "0.31", "0.310 (pixel 1)"), ("0.31", "0.25", "0.310 (pixel 0)")])
def test_worst_pixel_in_both_orders(tmp_path, first, second, worst):
    body = f'offset_p0,"tt, sigma of 30 samples",{first},mV,schematic\noffset_p1,"tt, sigma of 30 samples",{second},mV,schematic\n'
    values = characteristics.read_values(write(tmp_path / "v.csv", body))
    found, _ = characteristics.cells(values, "offset_p*", "worst")
    assert found == {"tt": worst}


@pytest.mark.parametrize("first, second", [("55.1", "56.6"), ("56.6", "55.1")])
def test_least_sample_in_both_orders(tmp_path, first, second):
    body = f"rejection_mismatch,tt sample 1,{first},dB,schematic\nrejection_mismatch,tt sample 2,{second},dB,schematic\n"
    found, _ = characteristics.cells(characteristics.read_values(write(tmp_path / "v.csv", body)), "rejection_mismatch", "least")
    assert found == {"tt": "55.10 (of 2)"}


def test_missing_row_fails(tmp_path):
    values = characteristics.read_values(write(tmp_path / "v.csv", "gain_10x,tt,9.93,V/V,schematic\n"))
    with pytest.raises(characteristics.TableError):
        characteristics.cells(values, "model", "{:.3f}")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(write(tmp_path / "v.csv", "gain_10x,tt,nine,V/V,schematic\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "absent.csv")


def test_limit_texts(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 9.7\nmax = 10.3\nunit = "V/V"\n'
                    '[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 4\nunit = "mV"\nstatistic = "sigma"\n')
    assert characteristics.limits([path]) == {"a": "9.7 to 10.3 V/V", "b": "sigma at most 4 mV"}
