# Generates the datasheet's model plots from the records of one model bench run:
#   python doc/plots.py SPEC_DIR doc
# SPEC_DIR is a sign-off run's spec folder (build/signoff/ligaro/spec, or the --out of signoff sim),
# which holds model/tt for the spectrum and the ramp and model/tt_sample_N for the weights.
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

spec, target = sys.argv[1:3]
typical = os.path.join(spec, "model", "tt")


def codes(path):
    values = np.loadtxt(path, dtype=int)
    if values.size == 0:
        sys.exit(f"plots: {path} holds no code")
    return values


def pairs(path):
    result = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if len(fields) == 2:
                result[fields[0]] = float(fields[1])
    return result


def figure(name):
    plt.tight_layout()
    plt.savefig(os.path.join(target, name), dpi=90)
    plt.close()


# spectrum of the 8,192-point tone, Hann window against leakage of the 1 bit skirt
tone = codes(os.path.join(typical, "tone.txt")) - 511.5
count = len(tone)
window = np.hanning(count)
spectrum = np.abs(np.fft.rfft(tone * window)) ** 2
spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
frequency_mhz = np.arange(len(spectrum)) * 10.0 / count
plt.figure(figsize=(6, 3.2))
plt.plot(frequency_mhz, spectrum_db, linewidth=0.6)
plt.ylim(-130, 5)
plt.xlabel("frequency (MHz)")
plt.ylabel("dB to the tone")
plt.title("Model at tt after calibration, 4.9 MHz at -1 dBFS, 8,192 points")
figure("model_spectrum.png")

# DNL and INL from the ramp's code density, end codes left out
ramp = codes(os.path.join(typical, "ramp.txt"))
hits = np.bincount(ramp, minlength=1024)[1:1023].astype(float)
dnl = hits / hits.mean() - 1
inl = np.cumsum(dnl)
inl -= np.polyval(np.polyfit(np.arange(len(inl)), inl, 1), np.arange(len(inl)))
plt.figure(figsize=(6, 4))
plt.subplot(2, 1, 1)
plt.plot(np.arange(1, 1023), dnl, linewidth=0.5)
plt.ylabel("DNL (LSB)")
plt.title("Model at tt after calibration, ramp with noise off")
plt.subplot(2, 1, 2)
plt.plot(np.arange(1, 1023), inl, linewidth=0.5)
plt.ylabel("INL (LSB, end-fit)")
plt.xlabel("code")
figure("model_dnl_inl.png")

# stored minus true weights of C2 to C12 over the mismatch seeds
errors = []
for folder in sorted(glob.glob(os.path.join(spec, "model", "tt_sample_*"))):
    true = pairs(os.path.join(folder, "afe.txt"))
    stored = {}
    with open(os.path.join(folder, "model.log")) as handle:
        for line in handle:
            match = re.match(r"stored_w(\d+) (\S+)$", line.strip())
            if match:
                stored[int(match.group(1))] = float(match.group(2))
    # the calibration stores the mean of the two sides' weights, so that mean is the true one
    mean = {k: (true[f"wp{k}"] + true[f"wn{k}"]) / 2 for k in range(2, 13)}
    total = sum(mean.values())
    errors.append([stored[k] - mean[k] * 511.5 / total for k in range(2, 13)])
if not errors:
    sys.exit(f"plots: no mismatch samples under {spec}/model")
errors = np.array(errors)
plt.figure(figsize=(6, 3.2))
for row in errors:
    plt.plot(range(2, 13), row, "o", markersize=3)
plt.axhline(0, color="grey", linewidth=0.5)
plt.xticks(range(2, 13), [f"C{k}" for k in range(2, 13)])
plt.ylabel("stored - true (LSB)")
plt.title(f"Calibrated weights at tt over {len(errors)} mismatch seeds (model)")
figure("model_weights.png")
