import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from olatap import rawfile  # noqa: E402


def waveform(folder, target, start=0.4e-6, stop=0.7e-6):
    data = rawfile.read(os.path.join(folder, "tap.raw"))
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    micro = 1e6 * time[inside]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(micro, data["v(inp)"][inside] - data["v(inn)"][inside], label="input (INP - INN)")
    axis.plot(micro, data["v(outp)"][inside] - data["v(outn)"][inside], label="output (OUTP - OUTN)")
    code = int(round(data["v(code)"][0]))
    axis.set_title(f"5 MHz tone, delay code {code}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 4 or argv[1] != "waveform":
        print("usage: python3 -m olatap.plot waveform RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        waveform(argv[2], argv[3])
    except (rawfile.RawError, KeyError) as error:
        print(f"olatap.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
