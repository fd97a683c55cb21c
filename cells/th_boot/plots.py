"""th_boot's datasheet plots (scrim.summary calls plots() after the spec check): Ron vs vin,
the worst settling waveform, the worst hold-mode feedthrough waveform, the FFT spectrum of the
held samples at the worst SFDR and the Monte Carlo pedestal histogram, from the .json the
post-processing wrote beside each run."""
from pathlib import Path

import numpy as np


def plots(entries, st, folder):
    """Ron vs vin, settling waveform, FFT spectrum, MC histogram as PNG into folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = []

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(folder / name, dpi=90)
        plt.close(fig)
        made.append(folder / name)

    ron = [(p, c, d["ron_curve"]) for p, _, c, _, d in entries if "ron_curve" in d]
    if ron:
        fig, ax = plt.subplots(figsize=(6, 3.6))
        hi = max(ron, key=lambda r: max(r[2]["ron"]))
        lo = min(ron, key=lambda r: min(r[2]["ron"]))
        for p, c, cur in ron:
            extreme = (p, c) in ((hi[0], hi[1]), (lo[0], lo[1]))
            ax.plot(cur["vin"], np.array(cur["ron"]) / 1e3, lw=1.5 if extreme else 0.5,
                    color=None if extreme else "0.6",
                    label=f"{c.get('corner')} {c.get('vdd')} V {c.get('temperature')} C" if extreme else None)
        ax.set(xlabel="vin (V)", ylabel="Ron (kohm)",
               title=f"Switch on-resistance in track, {len(ron)} PVT points (extremes labelled)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        save(fig, "ron_vs_vin.png")

    stl = [(vals["settling"], c, d) for p, _, c, vals, d in entries if "settling" in vals
           and vals["settling"] is not None and "waves" in d]
    if stl:
        v, c, d = max(stl, key=lambda x: x[0])
        w = d["waves"]
        t = np.array(w["t"]) * 1e9
        f = 1.0 / float(c.get("f_sample", 3e6))
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
        a1.plot(t, w["vin"], label="vin")
        a1.plot(t, w["vhold"], label="vhold")
        a1.plot(t, np.array(w["trk"]) / max(w["trk"]) * 0.2, label="trk (scaled)")
        a1.legend(fontsize=7)
        a1.set(ylabel="V", title=f"Settling, worst case {v * 1e3:.4f} mV ({c.get('corner')} "
                                  f"{c.get('vdd')} V {c.get('temperature')} C, {d.get('worst_at', '')})")
        a2.plot(t, (np.array(w["vhold"]) - np.array(w["vin"])) * 1e3)
        a2.set(ylim=(-5, 5), ylabel="vhold - vin (mV)", xlabel="time (ns)")
        a2.axhline(2, color="r", lw=0.5)
        a2.axhline(-2, color="r", lw=0.5)
        a1.set_xlim(100 + 2 * f * 1e9 - 20, 100 + 3 * f * 1e9 + 80)
        for a in (a1, a2):
            a.grid(alpha=0.3)
        save(fig, "settling.png")

    ft = [(vals["feedthrough"], c, d) for p, _, c, vals, d in entries if vals.get("feedthrough") is not None
          and "waves" in d and "per_step" in d]
    if ft:
        v, c, d = max(ft, key=lambda x: x[0])
        w, steps = d["waves"], d["per_step"]
        t = np.array(w["t"])
        t0 = steps[0]["t_step"]
        ref = float(np.interp(t0 - 1e-9, t, w["vhold"]))    # the plot's waves are resampled: off the edge
        sel = (t > t0 - 15e-9) & (t < steps[-1]["t_step"] + 40e-9)   # the hold, after the pedestal
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
        a1.plot(t[sel] * 1e9, np.array(w["vin"])[sel])
        a1.set(ylabel="vin (V), in hold")
        a1.set_title(f"Hold-mode feedthrough, worst {v:.3g} V/V\n({c.get('corner')} {c.get('vdd')} V "
                     f"{c.get('temperature')} C, vin_from {c.get('vin_from')}, {d.get('worst_at', '')})", fontsize=9)
        a2.plot(t[sel] * 1e9, (np.array(w["vhold"])[sel] - ref) * 1e6)
        a2.set(ylabel="vhold change (uV)", xlabel="time (ns)")
        for a in (a1, a2):
            a.grid(alpha=0.3)
        save(fig, "feedthrough.png")

    sf = [(vals["sfdr"], c, d) for p, _, c, vals, d in entries if vals.get("sfdr") is not None
          and "spectrum" in d]
    if sf:
        v, c, d = min(sf, key=lambda x: x[0])
        s = d["spectrum"]
        fig, ax = plt.subplots(figsize=(6, 3.6))
        ax.stem(s["bin"], np.maximum(s["dbc"], -140), bottom=-140)
        ax.set(xlabel="FFT bin (64 points, 3 MHz sampling)", ylabel="dBc",
               title=f"Held samples, worst SFDR {v:.1f} dB ({c.get('corner')} {c.get('vdd')} V "
                     f"{c.get('temperature')} C)")
        ax.grid(alpha=0.3)
        save(fig, "fft_spectrum.png")

    if st:
        fig, ax = plt.subplots(figsize=(6, 3.6))
        ax.hist(np.array(st["values"]) * 1e3, bins=min(15, max(5, st["n"] // 2)))
        ax.set(xlabel="pedestal (mV)", ylabel="runs")
        ax.set_title(f"Monte Carlo pedestal, {st['n']} fixed seeds (process + mismatch)\n"
                     f"mean {st['mean'] * 1e3:.3f} mV, sigma {st['sigma'] * 1e3:.4f} mV, worst "
                     f"{st['worst'] * 1e3:.3f} mV; limit +-{st['limit'] * 1e3:g} mV", fontsize=9)
        ax.grid(alpha=0.3)
        save(fig, "mc_pedestal.png")
    return made
