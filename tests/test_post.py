import numpy as np

from flaband import post


def write_wake(folder, time, vref, run, starts, stops):
    zeros = np.zeros_like(time)
    vdda = np.full_like(time, 3.3)
    kick = np.where(run > 0, 0.0, 3.3)
    columns = [time, vref, zeros + 1.0, zeros + 0.6, vdda, kick, zeros, run]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    (folder / "windows.txt").write_text("\n".join(f"{a} {b}" for a, b in zip(starts, stops)) + "\n")


def test_wake_window_starts_on_a_time_point_just_after_the_edge(tmp_path, capsys):
    # the EN edges at 10 and 30 us fall a hair before a time point, as ngspice's can
    time = np.concatenate([np.linspace(0, 10e-6, 101), 10e-6 * (1 + 1e-15) + np.linspace(0, 20e-6, 201)[1:],
                           np.linspace(30e-6 * (1 + 1e-15), 50e-6, 201)])
    time = np.unique(time)
    vref = np.where((time > 10e-6) & (time < 12e-6), 0.5, 1.2)
    vref = np.where((time > 30e-6) & (time < 31e-6), 0.5, vref)
    run = np.where(((time > 11e-6) & (time < 25e-6)) | (time > 30.5e-6), 3.3, 0.0)
    write_wake(tmp_path, time, vref, run, [10e-6, 30e-6], [25e-6, 50e-6])
    post.wake(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(figures["settle_long_us"]) - 2.0) < 0.15
    assert abs(float(figures["settle_short_us"]) - 1.0) < 0.15
