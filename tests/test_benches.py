from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def device_sizes(text, names):
    """Model name and size parameters of each named instance line, in order."""
    found = {}
    for line in text.splitlines():
        fields = line.lower().split()
        if fields and fields[0] in names:
            found[fields[0]] = [field for field in fields[1:] if "=" in field or field.startswith(("sg13_", "rppd"))]
    return [found.get(name) for name in names]


def test_trim_ref_bench_copies_the_block():
    block = (ROOT / "spice" / "trim_ref.spice").read_text()
    bench = (ROOT / "benches" / "trim_ref.sp").read_text()
    block_replica, = device_sizes(block, ["xmplus"])
    bench_replica, = device_sizes(bench, ["xrep"])
    assert block_replica and bench_replica == block_replica

    block_step = device_sizes(block, [f"xrstep{piece}" for piece in range(1, 5)])
    bench_step = device_sizes(bench, [f"xstep{piece}" for piece in range(1, 5)])
    assert all(block_step) and bench_step == block_step


def test_bias_tree_bench_copies_the_block():
    block = (ROOT / "spice" / "bias_tree.spice").read_text()
    bench = (ROOT / "benches" / "bias_tree.sp").read_text()
    block_devices = device_sizes(block, ["xptail", "xpload", "xppcas", "xnncas"])
    bench_devices = device_sizes(bench, ["xtail", "xload", "xpcas", "xncas"])
    assert all(block_devices) and bench_devices == block_devices


def test_cmfb_amp_bench_loads_the_core_sinks():
    core = (ROOT / "spice" / "preamp_core.spice").read_text()
    bench = (ROOT / "benches" / "cmfb_amp.sp").read_text()
    core_sinks = device_sizes(core, ["xms_p", "xms_n"])
    bench_sinks = device_sizes(bench, ["xsink_p", "xsink_n"])
    assert all(core_sinks) and bench_sinks == core_sinks
