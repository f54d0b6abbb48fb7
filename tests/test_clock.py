import re

from palisade import clock, spice


def corners(text):
    values = re.findall(r"([\d.]+)n (0|\{vdd\})", text)
    return [(float(time) * 1e-9, level) for time, level in values]


def test_committed_clock_is_the_generator_output():
    assert (spice.ROOT / "benches/clock.spice").read_text() == clock.harness_clock()


def test_edges_and_levels():
    points = corners(clock.source(20e-9, 3))
    assert len(points) == 12
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    assert [round(time * 1e9, 4) for time in rises] == [20.2, 120.2, 220.2]
    for (start, low), (end, high) in zip(points[0::4], points[1::4]):
        assert (low, high) == ("0", "{vdd}")
        assert abs(end - start - 0.2e-9) < 1e-15
    assert abs(points[2][0] - points[0][0] - 50e-9) < 1e-15


def test_times_rise_strictly():
    times = [time for time, _ in corners(clock.harness_clock())]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert abs(times[-1] - (clock.HARNESS_FIRST + clock.HARNESS_PERIODS * clock.PERIOD - clock.PERIOD / 2 + clock.EDGE)) < 1e-12
