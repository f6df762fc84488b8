import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import clock_tracks  # noqa: E402
import clocks  # noqa: E402
import clocks_pd  # noqa: E402


def test_clock_track_table_is_what_its_generator_prints():
    assert clock_tracks.tracks() == clocks.CLOCK_TRACKS


def test_variant_clock_track_table_is_what_its_generator_prints():
    assert clock_tracks.tracks(clocks_pd.CLOCK_PD_SLOTS) == clocks_pd.CLOCK_PD_TRACKS
