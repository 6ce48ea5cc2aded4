import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from route_resistance import RouteError, read_routes  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "cell.routes"
    path.write_text(text)
    return path


def test_segments_and_cuts(tmp_path):
    # 10 squares of metal 3 and four via3 cuts in parallel
    routes = read_routes(write(tmp_path, "segment rfp.stage1 m3 2 20\nvias rfp.stage1 via3 4\n"))
    assert routes["rfp.stage1"] == pytest.approx(0.47 + 3.41 / 4)


def test_shared_segment_counts_for_each_route(tmp_path):
    routes = read_routes(write(tmp_path, "segment rfp.a m4 1 100\nsegment rfp.b m4 1 100\n"
                                         "segment rfp.b li 0.5 1\n"))
    assert routes["rfp.a"] == pytest.approx(4.7)
    assert routes["rfp.b"] == pytest.approx(4.7 + 25.6)


@pytest.mark.parametrize("text", ["segment rfp.a m9 1 10\n", "segment rfp.a m3 0 10\n",
                                  "segment rfp.a m3 one 10\n", "vias rfp.a via3 1.5\n",
                                  "vias rfp.a via7 2\n", "wire rfp.a m3 1 10\n",
                                  "segment rfp.a m3 1\n", ""])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(RouteError):
        read_routes(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RouteError):
        read_routes(tmp_path / "none.routes")
