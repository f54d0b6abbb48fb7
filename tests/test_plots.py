from pathlib import Path

import numpy as np
import pytest

from palisade import plots

ROOT = Path(__file__).resolve().parents[1]


def run_folder(tmp_path, name, temp=27, extracted=True):
    folder = tmp_path / name
    folder.mkdir()
    origin = "* preamp_core, extracted by Magic\n" if extracted else "* preamp_core\n"
    (folder / "cells.spice").write_text(origin + ".subckt preamp_core vdd vss\n.ends\n")
    (folder / "run.sp").write_text(f"* run at tt, 1.2 V, {temp} C\n.param vcm=0.3\n.end\n")
    return folder


def write_wrdata(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def gain_run(tmp_path):
    folder = run_folder(tmp_path, "typ_vcm_0.3")
    frequency = np.logspace(0, 9, 181)
    write_wrdata(folder / "gain.txt", frequency, 45 - 10 * np.log10(1 + (frequency / 3e6) ** 2))
    return folder


def cmfb_run(tmp_path):
    folder = run_folder(tmp_path, "typ_vcm_0.3")
    frequency = np.logspace(1, 10, 361)
    loop = 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 4e7))
    write_wrdata(folder / "cmfb_loop.txt", frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))
    return folder


def startup_run(tmp_path, temp, tau):
    folder = run_folder(tmp_path, f"typ_temp_{temp}", temp=temp)
    time = np.linspace(0, 5e-6, 501)
    supply = np.minimum(time / 1e-6, 1) * 1.2
    reference = supply / 2
    common_mode = reference + 0.1 * np.exp(-time / tau)
    write_wrdata(folder / "startup_cm.txt", time, common_mode, reference, supply)
    return folder


def trip_code_run(tmp_path, corner, step):
    folder = run_folder(tmp_path, f"{corner}_vcm_0.3")
    code = np.arange(64, dtype=float)
    trip = (code - 31.5) * step
    write_wrdata(folder / "trip_code.txt", code, trip, trip - step / 2)
    return folder


def test_gain_plots(tmp_path):
    png = tmp_path / "gain.png"
    plots.gain(gain_run(tmp_path), png)
    assert png.stat().st_size > 1000


def test_cmfb_plots_and_finds_the_crossover(tmp_path):
    folder = cmfb_run(tmp_path)
    frequency, (magnitude, phase) = plots.read_wrdata(folder / "cmfb_loop.txt", 2)
    crossover = plots.last_crossing(frequency, 20 * np.log10(magnitude), 0.0, logarithmic=True)
    assert crossover == pytest.approx(9.72e6, rel=0.01)
    png = tmp_path / "cmfb.png"
    plots.cmfb(folder, png)
    assert png.stat().st_size > 1000


def test_startup_plots_and_settles(tmp_path):
    cold = startup_run(tmp_path, -40, 0.3e-6)
    hot = startup_run(tmp_path, 125, 0.5e-6)
    time, (common_mode, reference, _) = plots.read_wrdata(hot / "startup_cm.txt", 3)
    assert plots.settle_time(time, common_mode, reference) == pytest.approx(0.5e-6 * np.log(10), rel=0.02)
    png = tmp_path / "startup.png"
    plots.startup([cold, hot], png)
    assert png.stat().st_size > 1000


def test_trip_code_plots(tmp_path):
    folders = [trip_code_run(tmp_path, corner, step) for corner, step in (("typ", 1.3), ("slow", 1.45), ("fast", 1.16))]
    png = tmp_path / "trip_code.png"
    plots.trip_code(folders, png)
    assert png.stat().st_size > 1000


def test_run_names_its_corner_and_netlist(tmp_path):
    run = plots.read_run(run_folder(tmp_path, "slow_vcm_0.05", temp=125, extracted=False))
    assert run.title() == "slow (tt, 1.2 V, 125 C), vcm 0.05 V, schematic"


def test_missing_data_file_raises(tmp_path):
    folder = run_folder(tmp_path, "typ_vcm_0.3")
    with pytest.raises(plots.PlotDataError, match="no data file"):
        plots.cmfb(folder, tmp_path / "cmfb.png")
    assert not (tmp_path / "cmfb.png").exists()


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(plots.PlotDataError, match="no run folder"):
        plots.gain(tmp_path / "absent", tmp_path / "gain.png")


def test_run_without_its_netlist_raises(tmp_path):
    folder = gain_run(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(plots.PlotDataError, match="netlist"):
        plots.gain(folder, tmp_path / "gain.png")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("e+0", "x+0", 1), "not a number"),
    (lambda text: text.rsplit(" ", 3)[0], "columns"),
    (lambda text: "\n".join(text.splitlines()[:1]), "rows"),
    (lambda text: text.replace("1.000000000e+01", "nan", 1), "not finite"),
])
def test_garbled_data_file_raises(tmp_path, garble, message):
    folder = cmfb_run(tmp_path)
    path = folder / "cmfb_loop.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(plots.PlotDataError, match=message):
        plots.cmfb(folder, tmp_path / "cmfb.png")


def test_trip_code_with_missing_codes_raises(tmp_path):
    folder = trip_code_run(tmp_path, "typ", 1.3)
    path = folder / "trip_code.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:40]) + "\n")
    with pytest.raises(plots.PlotDataError, match="rows"):
        plots.trip_code([folder], tmp_path / "trip_code.png")


def modes_run(tmp_path, stop):
    folder = run_folder(tmp_path, "typ")
    time = np.arange(0, stop, 1e-9)
    clock = np.where(np.mod(time, 100e-9) < 50e-9, 1.2, 0.0)
    write_wrdata(folder / "decisions.txt", time, np.full_like(time, -1e-3), np.zeros_like(time), clock)
    write_wrdata(folder / "modes.txt", time, np.zeros_like(time), np.full_like(time, 1.2), np.full_like(time, 1.2))
    return folder


def test_modes_plots(tmp_path):
    png = tmp_path / "modes.png"
    plots.modes(modes_run(tmp_path, 15e-6), png)
    assert png.stat().st_size > 1000


def test_modes_plot_refuses_a_run_cut_short(tmp_path):
    with pytest.raises(plots.PlotDataError):
        plots.modes(modes_run(tmp_path, 12e-6), tmp_path / "modes.png")


def test_cells_sheet(tmp_path):
    gds = ROOT / "build" / "strongarm.gds"
    assert gds.is_file(), f"{gds} is missing; make test draws it first"
    png = tmp_path / "cells.png"
    plots.cells([gds, gds], png)
    assert png.stat().st_size > 1000


def test_cells_sheet_needs_its_files(tmp_path):
    with pytest.raises(plots.PlotDataError):
        plots.cells([tmp_path / "none.gds"], tmp_path / "cells.png")
