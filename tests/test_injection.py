import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import injection  # noqa: E402
import records  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import PARAMETERS  # noqa: E402


def channel(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(PARAMETERS))
    return records.channel("tt", path)


def test_a_collected_share_reads_as_photocurrent(tmp_path):
    # 1e-6 of 50 nA for 0.1 s on 400 fF is 12.5 mV at the node, 11.25 mV at the column with a
    # follower of 0.9, 111.4 mV at OUT with a gain of 9.9. Dark drift at 85 C adds 0.2 mV at the node
    # and pixel 5's offset -0.1 mV at the column.
    unclipped, clipped, swing = injection.neighbour_read(channel(tmp_path), 1e-6, frame=0.1)
    assert swing == pytest.approx(12.7e-3, rel=1e-6)
    assert unclipped == pytest.approx(9.9 * (0.9 * 12.7e-3 - 0.1e-3), rel=1e-6)
    assert clipped == pytest.approx(unclipped)


def test_a_large_share_clips_at_full_scale(tmp_path):
    unclipped, clipped, _ = injection.neighbour_read(channel(tmp_path), 1e-4)
    assert unclipped > 10
    assert clipped == 1.0


@pytest.mark.parametrize("share", [-1e-6, 1.5])
def test_a_share_outside_zero_to_one_fails(tmp_path, share):
    with pytest.raises(records.RecordError):
        injection.neighbour_read(channel(tmp_path), share)


def test_the_record_fails_without_parameters(tmp_path, capsys):
    assert injection.main(["--parameters", str(tmp_path / "tt.json")]) == 1
    assert "error" in capsys.readouterr().err
