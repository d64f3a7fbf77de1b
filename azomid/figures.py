"""Plots of the device tables for the reports."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import tables  # noqa: E402

FIGURES = Path(__file__).resolve().parents[1] / "doc/figures"
VDS_PLOTTED = 0.5  # V, half the supply


def plot(device, corner_name, table_folder=tables.TABLES, folder=FIGURES):
    """gm/ID against ID/W and gm/gds against gm/ID at |VDS| = 0.5 V, one curve for each L."""
    table = tables.load(device, corner_name, table_folder)
    column = list(tables.VDS).index(VDS_PLOTTED)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=80)
    for row, length in enumerate(tables.LENGTHS):
        current = table.grid["id_ua_um"][row, column]
        gm_id = table.grid["gm_id_v"][row, column]
        gain = table.grid["gm_gds"][row, column]
        left.semilogx(current, gm_id, label=f"L = {length:g} um")
        right.plot(gm_id, gain)

    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.legend(fontsize=7)
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=7)
    figure.suptitle(f"{device} at {corner_name}, |VDS| = {VDS_PLOTTED:g} V", fontsize=9)
    figure.text(0.01, 0.01, f"made by azomid figures from {table.path.name}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{device}_{corner_name}.png"
    # fixed metadata keeps the bytes the same from run to run
    figure.savefig(path, metadata={"Software": "azomid figures", "Source": table.path.name})
    plt.close(figure)
    return path


def plot_all(table_folder=tables.TABLES, folder=FIGURES):
    return [plot(device, corner_name, table_folder, folder) for device in tables.DEVICES for corner_name in tables.CORNERS]
