import math

import pytest

import distortion
import tone


def traces(second=0.0, third=0.0, clip=None, step=1e-9, stop=24e-6):
    count = int(round(stop / step))
    times = [k * step for k in range(count + 1)]
    inputs, outputs = [], []
    for t in times:
        phase = 2 * math.pi * 5e6 * t
        pin = 1.2 * math.sin(phase)
        if clip is not None:
            pin = max(pin, clip)
        inputs.append(pin)
        outputs.append(0.9 + 0.3 * math.sin(phase) + second * math.sin(2 * phase + 0.3) + third * math.sin(3 * phase - 0.7))
    return times, inputs, outputs


def write(path, times, inputs, outputs):
    with open(path, "w") as handle:
        for t, a, b in zip(times, inputs, outputs):
            handle.write(f" {t:.9e} {a:.9e} {t:.9e} {b:.9e}\n")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_harmonics():
    times, _, outputs = traces(second=3e-3, third=4e-3)
    assert distortion.distortion_pct(times, outputs, 5e6, *tone.WINDOW) == pytest.approx(100 * 5e-3 / 0.3, rel=1e-3)


def test_each_harmonic_alone():
    times, _, outputs = traces(second=6e-3)
    assert distortion.distortion_pct(times, outputs, 5e6, *tone.WINDOW) == pytest.approx(2.0, rel=1e-3)
    times, _, outputs = traces(third=1.5e-3)
    assert distortion.distortion_pct(times, outputs, 5e6, *tone.WINDOW) == pytest.approx(0.5, rel=1e-3)


def test_clean_tone_reads_near_zero():
    times, _, outputs = traces()
    assert distortion.distortion_pct(times, outputs, 5e6, *tone.WINDOW) < 1e-3


def test_figures_printed(tmp_path, capsys):
    write(tmp_path / "echo_tone.txt", *traces(second=1.5e-3))
    distortion.main(str(tmp_path))
    figures = printed(capsys)
    assert figures["pin_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["distortion_pct"] == pytest.approx(0.5, rel=1e-3)


def test_clamped_negative_half_sets_pin():
    times, inputs, outputs = traces(clip=-0.7)
    high, low = distortion.peaks(times, inputs, *tone.WINDOW)
    assert high == pytest.approx(1.2, rel=1e-3)
    assert low == pytest.approx(-0.7, rel=1e-6)


def test_clamped_half_is_the_printed_pin(tmp_path, capsys):
    write(tmp_path / "echo_tone.txt", *traces(clip=-0.7))
    distortion.main(str(tmp_path))
    assert printed(capsys)["pin_v"] == pytest.approx(0.7, rel=1e-6)


def test_positive_clamp_sets_pin_too(tmp_path, capsys):
    times, inputs, outputs = traces()
    inputs = [min(value, 0.8) for value in inputs]
    write(tmp_path / "echo_tone.txt", times, inputs, outputs)
    distortion.main(str(tmp_path))
    assert printed(capsys)["pin_v"] == pytest.approx(0.8, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.ToneError):
        distortion.main(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "echo_tone.txt").write_text(" 0.0 1.0 0.0 x\n")
    with pytest.raises(tone.ToneError):
        distortion.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write(tmp_path / "echo_tone.txt", *traces(stop=20e-6))
    with pytest.raises(tone.ToneError):
        distortion.main(str(tmp_path))
