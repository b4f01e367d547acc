import math
import os
import sys

from tone import TONE_HZ, WINDOW, ToneError, read_traces, tone_amplitude


def distortion_pct(times, values, frequency, start, stop):
    """Second and third harmonics against the fundamental, root-sum-square, in percent."""
    fundamental = tone_amplitude(times, values, frequency, start, stop)
    if fundamental <= 0:
        raise ToneError("no fundamental")
    second = tone_amplitude(times, values, 2 * frequency, start, stop)
    third = tone_amplitude(times, values, 3 * frequency, start, stop)
    return 100 * math.hypot(second, third) / fundamental


def peaks(times, values, start, stop):
    """Highest and lowest sample inside the window."""
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if not window:
        raise ToneError("no samples in the window")
    return max(window), min(window)


def main(folder):
    times, inputs, outputs = read_traces(os.path.join(folder, "echo_tone.txt"))
    high, low = peaks(times, inputs, *WINDOW)
    amplitude_out = tone_amplitude(times, outputs, TONE_HZ, *WINDOW)

    # The smaller half, so a clamp on either polarity shows
    print(f"pin_v = {min(high, -low):.5f}")
    print(f"pin_high_v = {high:.5f}")
    print(f"pin_low_v = {low:.5f}")
    print(f"out_mv = {amplitude_out * 1e3:.4f}")
    print(f"distortion_pct = {distortion_pct(times, outputs, TONE_HZ, *WINDOW):.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ToneError as error:
        print(f"distortion: {error}", file=sys.stderr)
        sys.exit(1)
