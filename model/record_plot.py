import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

source, target = sys.argv[1], sys.argv[2]
with open(source) as handle:
    rows = list(csv.DictReader(handle))
if len(rows) == 0:
    sys.exit(f"no mismatch sets in {source}")

figure, axes = plt.subplots(1, 2, figsize=(7, 2.6), dpi=100)
for axis, column, label in zip(axes, ("dnl_lsb", "inl_lsb"), ("largest |DNL| (LSB)", "largest |INL| (LSB)")):
    values = [abs(float(row[column])) for row in rows]
    axis.hist(values, bins=40, color="0.35")
    axis.axvline(0.25, color="tab:orange", linewidth=1)
    axis.axvline(0.5, color="tab:red", linewidth=1)
    axis.set_xlim(0, max(0.55, max(values) * 1.05))
    axis.set_xlabel(label)
    axis.set_ylabel("sets")
figure.tight_layout()
figure.savefig(target)
